* loop, ramp generator and one column

.subckt haytap ref_clk start ibias col vcal_hi vcal_lo
+ trim0 trim1 trim2 trim3 trim4 trim5 ramp_rst ramp_run az cal_hi cal_lo clr arm
+ count0 count1 count2 count3 count4 count5 count6 count7 count8
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 bit0cap stopped ref vcp vcn vdd vss
xdll ref_clk start ibias ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tapn0 tapn1 tapn2 tapn3 tapn4 tapn5 tapn6 tapn7 vcp vcn vdd vss dll
xramp trim0 trim1 trim2 trim3 trim4 trim5 ramp_rst ramp_run ramp ibias vdd vss ramp_gen
xcolumn col ramp az cal_hi cal_lo vcal_hi vcal_lo ref
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 clr arm
+ count0 count1 count2 count3 count4 count5 count6 count7 count8
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 bit0cap stopped ibias vdd vss column
.ends
