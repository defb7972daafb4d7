yosys -import

set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output [expr {[info exists ::env(LOGIC_BUILD)] ? $::env(LOGIC_BUILD) : "build/logic"}]

read_liberty -lib $library
read_slang rtl/column_front.sv --top column_front
hierarchy -check -top column_front

# Power-switch cells and the weak _0 sizes stay out of a column that runs
# as transistors on the plain vdd rail.
set avoid {-dont_use *lpflow* -dont_use *_0 -dont_use *probe*}

synth -top column_front -flatten
dfflibmap -liberty $library {*}$avoid
opt -purge
abc -liberty $library {*}$avoid
opt -purge

# no assigns left for the netlist converter
splitnets -ports -format _
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert
stat -liberty $library
write_verilog -noattr -noexpr $output/column_front.v
