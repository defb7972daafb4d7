# loads that column_front puts on ref and the comparator output, kept as
# transistors where the whole-column rows run its logic in Icarus; the
# capture flops on the taps are benches/capture_load.spice
logic: $(LOGIC)/column_front_load.spice

$(LOGIC)/column_front_load.spice: $(LOGIC)/column_front.spice scripts/front_load.tcl
	tclsh scripts/front_load.tcl $< $(KIT_SPICE) $@
