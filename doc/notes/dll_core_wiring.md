# Extracted delay line slower than its budget

The first extraction of the drawn dll_core gave, in `signoff sim signoff/dll_core.toml core_range --corner tt`, a fastest line of 3.94 ns and a slowest of 20.2 ns, against 1.96 and 9.28 ns for the schematic in the same deck. The schematic's estimated loads sat only on the taps, but the line's own nodes (out_p and out_n of each cell, line_p and line_n in the netlist) carry the most wire: each reaches across its own cell to the other half's latch gate and into the next cell's input pair, about 23 um of m3 track plus the gate and drain lines across the channel. That layout put 16.7 and 17.0 fF on them.

The cell was narrowed from 23.5 to 15.4 um (two-finger starving PMOS, 0.45 um between columns, the vbp and vbn straps laid over the starving gate contacts so that the channel holds only the four line tracks, and both rows aligned to the channel edge). The line nodes fell to 11.8 and 12.0 fF and the taps to 3.5 fF, but the same tt run still gave 3.48 ns fastest and 19.3 ns slowest (extracted). A schematic run with 12 fF to ground added on each line node gave a slowest line of 16.6 ns at tt, so the cell's own node capacitance is about 15 fF and the slow end scales with the total.

The equal-length routing of out_p and out_n was kept. Without it the two halves of every cell would carry loads some 4 um of track apart, a systematic version of the wrap-interval error in the note on the wrap interval under mismatch.

This is not fixed in the layout. The line's range has to be recovered in the circuit with the extracted loads in view: a larger floor current in dll_bias for the slow end, and stronger starving devices or smaller line-node gate loads for the fast end. The core_range rows of the dll_core configuration hold the extracted line to the budget at every corner.

The slow extracted line also stops `phase_spacing` at tt. Its search starts at the slow end of the control range, where tapn7's first edge now arrives after the 22 ns transient ends, and the measure fails. A copy of the bench with a 40 ns transient, run once at tt without mismatch, locked at a control of 0.033 V and gave a worst interval error of 105 ps on the extracted core (intervals from 552 to 730 ps) against 163 ps on the schematic (462 to 663 ps), which locked at -0.180 V.
