# column_front mapped to power-switch and weak cells

The first Yosys mapping of column_front used sky130_fd_sc_hd__lpflow_isobufsrc_1 for the clock-gate enable, an and2_0 for the capture clock that drives nine flip-flops, and a separate clkinv_1 for the reset of every flip-flop (28 inverters in all). The lpflow cells belong to the power-gating set and are not meant for a plain vdd rail, and abc picked the _0 size because the Liberty load was unknown.

scripts/synth_column_front.tcl now passes `-dont_use` for `*lpflow*`, `*_0` and `*probe*` to dfflibmap and abc, and runs `opt -purge` between them so the reset inverters merge into one. The netlist has 33 cells, with nor2b_1 for the enable and and2_1 for the capture clock.
