source $::root/benches/lib/logic.tcl
source $::root/scripts/verilog_to_spice.tcl

set logic_build $::root/build/logic/tests
set kit_verilog $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

proc rtl {args} {lmap name $args {file join $::root rtl $name.sv}}
proc bench {name} {file join $::root tests logic $name.sv}

# icarus benches

test logic_tools {Icarus is installed} -body {
    logic::require_tools
} -result {}

test logic_column_sweep {stop over a period and across both edges, reset and signal, full scale and missing stops} -body {
    set image [logic::compile $logic_build/column_tb.vvp column_tb \
        [list $kit_verilog/primitives.v $kit_verilog/sky130_fd_sc_hd.v \
             {*}[rtl column_front column_back haytap_ctrl] [bench column_tb]] \
        {-DFUNCTIONAL -DUNIT_DELAY=}]
    set text [logic::simulate $image]
    list [logic::figure $text checks] [logic::figure $text failures]
} -result {122 0}

test logic_reset {no output of haytap_logic is unknown after reset} -body {
    set image [logic::compile $logic_build/reset_tb.vvp reset_tb \
        [list {*}[rtl haytap_logic haytap_ctrl column_back] [bench reset_tb]]]
    logic::figure [logic::simulate $image] unknown_outputs
} -result 0

test logic_decode_words {column_back decodes known captured words} -body {
    set image [logic::compile $logic_build/decode.vvp decode_tb \
        [list {*}[rtl column_back] [bench decode_tb]]]
    logic::decoded [logic::simulate $image +words=$::root/tests/cases/decode_words.txt +total=6] 6
} -result {4095 48 51 51 40 41}

# measurement procs

test logic_level {levels and the unresolved band} -body {
    list [logic::level 1.75 1.8] [logic::level 0.05 1.8] [logic::level 0.9 1.8] \
        [logic::level 1.3 1.8] [logic::level 0.5 1.8]
} -result {1 0 x 1 0}

test logic_level_garbled {a garbled sample fails} -body {
    logic::level 1.8V 1.8
} -returnCodes error -match glob -result {not a voltage*}

test logic_word {bits in decode order, stopped first and count0 last} -body {
    set values [dict create]
    foreach signal [list {*}[logic::bus count 9] {*}[logic::bus fine 8] bit0cap stopped] {
        dict set values w2_$signal 0.01
    }
    dict set values w2_stopped 1.79
    dict set values w2_count0 1.8
    dict set values w2_fine7 1.7
    dict set values w2_count8 0.95
    logic::word $values 2 1.8
} -result {1010000000x00000001}

test logic_word_missing {a missing sample fails} -body {
    logic::word [dict create w0_stopped 1.8] 0 1.8
} -returnCodes error -result {no sample w0_bit0cap}

test logic_ideal_code {whole LSB from the arming edge} -body {
    list [logic::ideal_code 120.3125e-9 100e-9] [logic::ideal_code 100.6e-9 100e-9] \
        [logic::ideal_code 129.99e-9 100e-9]
} -result {32 0 47}

test logic_ideal_code_order {a stop before its edge fails} -body {
    logic::ideal_code 100e-9 120.3125e-9
} -returnCodes error -match glob -result {stop at * comes before*}

test logic_ideal_code_garbled {a missing time fails} -body {
    logic::ideal_code {} 100e-9
} -returnCodes error -result {not a time: }

test logic_wrong_codes {off by more than the threshold, in either direction} -body {
    list [logic::wrong_codes {50 51 49 66 34} {50 50 50 50 50} 1] \
        [logic::wrong_codes {50 50 50 50 50} {50 51 49 66 34} 1] \
        [logic::wrong_codes {50 52} {50 50} 2]
} -result {2 2 0}

test logic_wrong_codes_unknown {an unknown code is wrong} -body {
    logic::wrong_codes {x 50} {50 50} 1
} -result 1

test logic_wrong_codes_count {codes and ideals must pair up} -body {
    logic::wrong_codes {50 50} {50} 1
} -returnCodes error -result {2 codes against 1 ideals}

test logic_wrong_codes_empty {no codes fails} -body {
    logic::wrong_codes {} {} 1
} -returnCodes error -result {no codes}

test logic_decoded_missing {a missing decoded code fails} -body {
    logic::decoded "code_0 = 12\ncode_2 = 13" 3
} -returnCodes error -result {no decoded code 1}

test logic_figure {a figure is read, a missing or garbled one fails} -body {
    set text "stops = 78\nwrong_codes = nan\nnoise"
    list [logic::figure $text stops] \
        [catch {logic::figure $text wrong_codes}] [catch {logic::figure $text failures}]
} -result {78 1 1}

# co-simulation wrapper

test logic_wrapper_ports {subckt ports in interface order} -body {
    set text [logic::wrapper 1.8 $::root/tests/cases/decode_words.txt]
    regexp {\.subckt haytap_logic ([^\n]*)} $text -> ports
    list [lrange $ports 0 3] [lrange $ports 28 30] [lrange $ports end-4 end] [llength $ports]
} -result {{ref rst_n row_start trim_in0} {stopped start trim0} {code12 code_valid ready vdd vss} 63}

test logic_wrapper_vectors {one vector each way, most significant first, analog outputs buffered} -body {
    set text [logic::wrapper 1.8 $::root/tests/cases/decode_words.txt]
    regexp {alogic \[([^\]]*)\] \[([^\]]*)\]} $text -> inputs outputs
    list [lindex $inputs 0] [lindex $inputs end] [lindex $outputs 0] [lindex $outputs end] \
        [regexp -all {sky130_fd_sc_hd__buf_2} $text]
} -result {d_stopped d_ref q_ready q_start 17}

test logic_wrapper_image {a missing Icarus image fails} -body {
    logic::wrapper 1.8 /nonexistent/haytap_logic.vvp
} -returnCodes error -result {no Icarus image at /nonexistent/haytap_logic.vvp}

# netlist conversion

test logic_netlist {kit pin order, power pins and bus names} -body {
    set output $logic_build/netlist_small.spice
    file mkdir $logic_build
    convert $::root/tests/cases/netlist_small.v $kit_spice $output {reference ref}
    set handle [open $output]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lrange $lines 1 3
} -result {{.subckt pair ref tap0 tap1 q0 vdd vss} {X_1_ tap0 tap1 vss vss vdd vdd _0_ sky130_fd_sc_hd__and2_1} {X_2_ ref _0_ vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1}}

test logic_netlist_pin {a pin the kit cell lacks fails} -body {
    convert $::root/tests/cases/netlist_bad_pin.v $kit_spice $logic_build/bad.spice {}
} -returnCodes error -result {_1_: pin B of sky130_fd_sc_hd__and2_1 is not connected}

test logic_netlist_assign {an assign left by synthesis fails} -body {
    convert $::root/tests/cases/netlist_assign.v $kit_spice $logic_build/bad.spice {}
} -returnCodes error -match glob -result {assign left in *}

# bench stimulus

test logic_windowed_clock {a delayed clock moves only in its windows and is right inside them} -body {
    logic::windowed_clock 625e-12 10e-9 {{20e-9 24e-9} {40e-9 41e-9}} 100e-12
} -result {0 0 2.0625e-8 0 2.0725000000000002e-8 1 3.5625e-8 1 3.5725000000000004e-8 0 4.0625e-8 0 4.0725e-8 1}

test logic_windowed_clock_close {windows closer than half a period fail} -body {
    logic::windowed_clock 625e-12 10e-9 {{20e-9 24e-9} {26e-9 28e-9}} 100e-12
} -returnCodes error -result {windows too close or empty: 26e-9 28e-9}

# column logic wrapper

test logic_column_wrapper {comparator and taps after the controller's inputs, same outputs} -body {
    set text [logic::column_wrapper 1.8 $::root/tests/cases/decode_words.txt]
    regexp {\.subckt column_logic ([^\n]*)} $text -> ports
    regexp {alogic \[([^\]]*)\] \[([^\]]*)\]} $text -> inputs outputs
    list [lrange $ports 9 11] [lindex $ports end-2] [llength $ports] [lindex $inputs 0] [lindex $inputs end] \
        [lindex $outputs 0] [regexp -all {sky130_fd_sc_hd__buf_2} $text]
} -result {{trim_load stop tap0} ready 53 d_tap7 d_ref q_ready 17}

test logic_column_wrapper_image {a missing Icarus image fails} -body {
    logic::column_wrapper 1.8 /nonexistent/column_logic.vvp
} -returnCodes error -result {no Icarus image at /nonexistent/column_logic.vvp}

test logic_column_vector {the image's input vector has one bit for each port, in order} -body {
    set handle [open $::root/rtl/column_logic.sv]
    set text [read $handle]
    close $handle
    regexp {input\s+logic \[(\d+):0\] in} $text -> top
    regexp {assign \{([^\}]*)\} = in;} $text -> fields
    list [expr {$top + 1}] [llength $logic::column_inputs] [string map {, {}} $fields]
} -result {19 19 {tap stop trim_load trim_in row_start rst_n clk}}

# column_front loads

source $::root/scripts/front_load.tcl

proc front_case {} {
    set handle [open $::root/tests/cases/front_small.spice]
    set text [read $handle]
    close $handle
    return $text
}

proc kit_text {} {
    set handle [open $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    set text [read $handle]
    close $handle
    return $text
}

test front_load_cells {cells on the loaded nets kept, their own nets inside, other inputs high} -body {
    split [front_load::subckt [front_case] [kit_text] front_load {ref stop tap0 tap1}] \n
} -result {{.subckt front_load ref stop tap0 tap1 arm vdd vss} {X_2_ stop arm vss vss vdd vdd capture sky130_fd_sc_hd__and2_1} {X_3_ capture tap0 vdd vss vss vdd vdd fine0 sky130_fd_sc_hd__dfrtp_1} {X_4_ capture tap1 vdd vss vss vdd vdd fine1 sky130_fd_sc_hd__dfrtp_1} {X_5_ ref stop vdd vss vss vdd vdd stopped sky130_fd_sc_hd__dfrtn_1} {.ends front_load}}

test front_load_unloaded {a loaded net that no cell reads fails} -body {
    front_load::subckt [front_case] [kit_text] front_load {ref stop tap0 tap1 tap2}
} -returnCodes error -result {no cell of column_front loads tap2}

test front_load_pins {a cell with its power pins out of place fails} -body {
    front_load::subckt [string map {{tap1 _9_ vss vss vdd vdd} {tap1 _9_ vdd vss vss vdd}} [front_case]] [kit_text] front_load {ref stop tap0 tap1}
} -returnCodes error -match glob -result {power pins out of place in: X_4_*}

test front_load_missing {a netlist without column_front fails} -body {
    front_load::subckt "* empty\n" [kit_text]
} -returnCodes error -result {no column_front subckt in the netlist}
