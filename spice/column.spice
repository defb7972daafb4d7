* one column: calibration switches, comparator and counter front end

.subckt column col ramp az cal_hi cal_lo vcal_hi vcal_lo ref
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 clr arm
+ count0 count1 count2 count3 count4 count5 count6 count7 count8
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 bit0cap stopped ibias vdd vss
xcal col cal_hi cal_lo vcal_hi vcal_lo vdd vss cal_switch
xcomparator col ramp az stop ibias vdd vss comparator
xfront ref stop tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 clr arm
+ count0 count1 count2 count3 count4 count5 count6 count7 count8
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 bit0cap stopped vdd vss column_front
.ends
