LOGIC := $(BUILD)/logic
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic logic-smoke

logic: $(LOGIC)/column_front.spice $(LOGIC)/haytap_logic.vvp

$(LOGIC)/column_front.v: rtl/column_front.sv scripts/synth_column_front.tcl
	@mkdir -p $(@D)
	LOGIC_BUILD=$(@D) yosys -q -l $(@D)/synth.log -c scripts/synth_column_front.tcl

$(LOGIC)/column_front.spice: $(LOGIC)/column_front.v scripts/verilog_to_spice.tcl
	tclsh scripts/verilog_to_spice.tcl $< $(KIT_SPICE) $@ -rename "reference ref"

$(LOGIC)/haytap_logic.vvp: rtl/haytap_logic.sv rtl/haytap_ctrl.sv rtl/column_back.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s haytap_logic -o $@ $^

# co-simulation smoke run in build/work/logic
logic-smoke: logic
	tclsh scripts/logic_smoke.tcl $(BUILD)/work/logic
