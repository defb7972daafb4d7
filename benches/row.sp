whole column, one row from the locked control pair

* the bench sets these
.param trim=32
.param vcp_start=0.79
.param vcn_start=0.94
.param pd_drop=0.38
.param ibias_scale=1
.param stop_time=4.2u

.include $ROOT/spice/dll.spice
.include $ROOT/benches/pixel.spice
.include $ROOT/build/logic/column_front_load.spice
.include $ROOT/benches/capture_load.spice

vsupply vdd 0 dc {vdd}
vground vss 0 0
vpixel vpix 0 dc {vpix}
.option klu

* sensor bias: 10 uA drawn from the IP's diode
isensor ibias vss {10u * ibias_scale}
rsensor ibias vss 100meg

* 100 MHz reference, 100 ps edges, through 50 ohm
vref_src ref_src vss pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rref_src ref_src ref_clk 50

* calibration references from the sensor
vcal_high high_src vss dc 1.2
rcal_high high_src vcal_hi 100
vcal_low low_src vss dc 0.6
rcal_low low_src vcal_lo 100

* trim offered to the controller, bit k of trim
vtrim_in0 trim_in0_src vss dc {vdd * (floor(trim / 1) - 2 * floor(trim / 2))}
rtrim_in0 trim_in0_src trim_in0 1k
vtrim_in1 trim_in1_src vss dc {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
rtrim_in1 trim_in1_src trim_in1 1k
vtrim_in2 trim_in2_src vss dc {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
rtrim_in2 trim_in2_src trim_in2 1k
vtrim_in3 trim_in3_src vss dc {vdd * (floor(trim / 8) - 2 * floor(trim / 16))}
rtrim_in3 trim_in3_src trim_in3 1k
vtrim_in4 trim_in4_src vss dc {vdd * (floor(trim / 16) - 2 * floor(trim / 32))}
rtrim_in4 trim_in4_src trim_in4 1k
vtrim_in5 trim_in5_src vss dc {vdd * (floor(trim / 32) - 2 * floor(trim / 64))}
rtrim_in5 trim_in5_src trim_in5 1k

* strobes from the sensor; only sel reaches a transistor, the others feed the logic alone
vtrim_load_src trim_load_src vss pwl(0 {vdd} 0.001 {vdd} 0.0010000001 0)
rtrim_load_src trim_load_src trim_load 1k
vrst_n_src rst_n_src vss pwl(0 0 3e-08 0 3.01e-08 {vdd} 0.001 {vdd} 0.0010000001 0)
rrst_n_src rst_n_src rst_n 1k
vrow_start_src row_start_src vss pwl(0 {vdd} 0.001 {vdd} 0.0010000001 0)
rrow_start_src row_start_src row_start 1k
vsel_src sel_src vss pwl(0 {vdd} 0.001 {vdd} 0.0010000001 0)
rsel_src sel_src sel_in 1k
xsel_drive sel_in vss vss vdd vdd sel sky130_fd_sc_hd__buf_2

* loop, ramp generator and the column's analog blocks
xdll ref_clk start ibias ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tapn0 tapn1 tapn2 tapn3 tapn4 tapn5 tapn6 tapn7 vcp vcn vdd vss dll
xramp trim0 trim1 trim2 trim3 trim4 trim5 ramp_rst ramp_run ramp ibias vdd vss ramp_gen
xcal col cal_hi cal_lo vcal_hi vcal_lo vdd vss cal_switch
xcomparator col ramp az stop ibias vdd vss comparator
xpixel col pix_rst pix_tx sel load_en vpix vdd vss pixel

* column_front runs in the logic image; its cells on ref and stop and its
* capture flops' input stages on the taps stay as transistors
xfront_load ref stop arm vdd vss column_front_load
xcapture0 tap0 vdd vss capture_load
xcapture1 tap1 vdd vss capture_load
xcapture2 tap2 vdd vss capture_load
xcapture3 tap3 vdd vss capture_load
xcapture4 tap4 vdd vss capture_load
xcapture5 tap5 vdd vss capture_load
xcapture6 tap6 vdd vss capture_load
xcapture7 tap7 vdd vss capture_load
xlogic ref rst_n row_start trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load stop
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ start trim0 trim1 trim2 trim3 trim4 trim5 ramp_rst ramp_run az cal_hi cal_lo pix_rst pix_tx load_en clr arm
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code_valid ready vdd vss column_logic

* haytap_ctrl, column_front and column_back in Icarus; d_cosim maps the first
* node of a vector to its most significant bit, and the bridges work against
* node 0, so vss is ground
.subckt column_logic ref rst_n row_start trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load stop tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 start trim0 trim1 trim2 trim3 trim4 trim5 ramp_rst ramp_run az cal_hi cal_lo pix_rst pix_tx load_en clr arm code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code_valid ready vdd vss
ainputs [ref rst_n row_start trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load stop tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7] [d_ref d_rst_n d_row_start d_trim_in0 d_trim_in1 d_trim_in2 d_trim_in3 d_trim_in4 d_trim_in5 d_trim_load d_stop d_tap0 d_tap1 d_tap2 d_tap3 d_tap4 d_tap5 d_tap6 d_tap7] column_logic_sense
.model column_logic_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0 d_stop d_trim_load d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_row_start d_rst_n d_ref] [q_ready q_code_valid q_code12 q_code11 q_code10 q_code9 q_code8 q_code7 q_code6 q_code5 q_code4 q_code3 q_code2 q_code1 q_code0 q_arm q_clr q_load_en q_pix_tx q_pix_rst q_cal_lo q_cal_hi q_az q_ramp_run q_ramp_rst q_trim5 q_trim4 q_trim3 q_trim2 q_trim1 q_trim0 q_start] column_logic_icarus
.model column_logic_icarus d_cosim simulation="ivlng" sim_args=["column_logic.vvp"] delay=300p
aoutputs [q_start q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5 q_ramp_rst q_ramp_run q_az q_cal_hi q_cal_lo q_pix_rst q_pix_tx q_load_en q_clr q_arm q_code0 q_code1 q_code2 q_code3 q_code4 q_code5 q_code6 q_code7 q_code8 q_code9 q_code10 q_code11 q_code12 q_code_valid q_ready] [drive_start drive_trim0 drive_trim1 drive_trim2 drive_trim3 drive_trim4 drive_trim5 drive_ramp_rst drive_ramp_run drive_az drive_cal_hi drive_cal_lo drive_pix_rst drive_pix_tx drive_load_en drive_clr drive_arm code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code_valid ready] column_logic_drive
.model column_logic_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
* start and the trim are static through the row, so the bridge drives them
* straight; the switching controls go through hd buffers
rdrive_start drive_start start 100
rdrive_trim0 drive_trim0 trim0 100
rdrive_trim1 drive_trim1 trim1 100
rdrive_trim2 drive_trim2 trim2 100
rdrive_trim3 drive_trim3 trim3 100
rdrive_trim4 drive_trim4 trim4 100
rdrive_trim5 drive_trim5 trim5 100
Xbuffer_ramp_rst drive_ramp_rst vss vss vdd vdd ramp_rst sky130_fd_sc_hd__buf_2
Xbuffer_ramp_run drive_ramp_run vss vss vdd vdd ramp_run sky130_fd_sc_hd__buf_2
Xbuffer_az drive_az vss vss vdd vdd az sky130_fd_sc_hd__buf_2
Xbuffer_cal_hi drive_cal_hi vss vss vdd vdd cal_hi sky130_fd_sc_hd__buf_2
Xbuffer_cal_lo drive_cal_lo vss vss vdd vdd cal_lo sky130_fd_sc_hd__buf_2
Xbuffer_pix_rst drive_pix_rst vss vss vdd vdd pix_rst sky130_fd_sc_hd__buf_2
Xbuffer_pix_tx drive_pix_tx vss vss vdd vdd pix_tx sky130_fd_sc_hd__buf_2
Xbuffer_load_en drive_load_en vss vss vdd vdd load_en sky130_fd_sc_hd__buf_2
Xbuffer_clr drive_clr vss vss vdd vdd clr sky130_fd_sc_hd__buf_2
Xbuffer_arm drive_arm vss vss vdd vdd arm sky130_fd_sc_hd__buf_2
.ends column_logic

* The filter is held at the searched pair until start. Through reset the
* pump's presets would otherwise pull it away from lock for 35 ns, which the
* loop does not recover in the few cycles before the row.
shold_p vcp hold_p vss start hold_switch
vhold_p hold_p vss {vcp_start}
shold_n vcn hold_n vss start hold_switch
vhold_n hold_n vss {vcn_start}
.model hold_switch sw vt={-vdd / 2} vh=0 ron=10 roff=1e12

.ic v(vcp)={vcp_start} v(vcn)={vcn_start} v(xpixel.pd)={vpix * 2 / 3 - pd_drop}
.csparam half={vdd / 2}
.csparam stop_time={stop_time}

.control
set num_threads=1
save v(col) v(arm) v(pix_rst) v(code_valid) v(ref) v(tapn7) i(vsupply)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)

* The row runs at the default reltol, which costs half the CPU of 1e-4. The
* control pair comes from the open-loop search at 1e-4, and the offset is read
* at the first and the last edges of the row to show how far the loop drifts.
tran 0.1n $&stop_time

meas tran valid_time when v(code_valid)=$&half rise=1
meas tran row_begin when v(pix_rst)=$&half rise=1
meas tran reset_level find v(col) when v(arm)=$&half fall=1
meas tran signal_level find v(col) when v(arm)=$&half fall=2
meas tran supply_current avg i(vsupply) from=$&row_begin to=$&valid_time

* first ref and tapn7 rises of the row
meas tran start_ref when v(ref)=$&half rise=1 td=$&row_begin
let tap_from = start_ref - 5n
meas tran start_tapn7 when v(tapn7)=$&half rise=1 td=$&tap_from

* last ref and tapn7 rises
meas tran end_ref when v(ref)=$&half rise=last
meas tran end_tapn7 when v(tapn7)=$&half rise=last

let sample_time = valid_time + 1n
meas tran code_bit0 find v(code0) at=$&sample_time
meas tran code_bit1 find v(code1) at=$&sample_time
meas tran code_bit2 find v(code2) at=$&sample_time
meas tran code_bit3 find v(code3) at=$&sample_time
meas tran code_bit4 find v(code4) at=$&sample_time
meas tran code_bit5 find v(code5) at=$&sample_time
meas tran code_bit6 find v(code6) at=$&sample_time
meas tran code_bit7 find v(code7) at=$&sample_time
meas tran code_bit8 find v(code8) at=$&sample_time
meas tran code_bit9 find v(code9) at=$&sample_time
meas tran code_bit10 find v(code10) at=$&sample_time
meas tran code_bit11 find v(code11) at=$&sample_time
meas tran code_bit12 find v(code12) at=$&sample_time
echo "code_level0 = $&code_bit0"
echo "code_level1 = $&code_bit1"
echo "code_level2 = $&code_bit2"
echo "code_level3 = $&code_bit3"
echo "code_level4 = $&code_bit4"
echo "code_level5 = $&code_bit5"
echo "code_level6 = $&code_bit6"
echo "code_level7 = $&code_bit7"
echo "code_level8 = $&code_bit8"
echo "code_level9 = $&code_bit9"
echo "code_level10 = $&code_bit10"
echo "code_level11 = $&code_bit11"
echo "code_level12 = $&code_bit12"
echo "valid_time_s = $&valid_time"
echo "row_begin_s = $&row_begin"
echo "reset_level_v = $&reset_level"
echo "signal_level_v = $&signal_level"
echo "supply_current_a = $&supply_current"
echo "start_ref_s = $&start_ref"
echo "start_tapn7_s = $&start_tapn7"
echo "end_ref_s = $&end_ref"
echo "end_tapn7_s = $&end_tapn7"
rusage time
.endc
.end
