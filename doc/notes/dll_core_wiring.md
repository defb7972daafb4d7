# Extracted delay line slower than its budget

The first extraction of the drawn dll_core gave, in `signoff sim signoff/dll_core.toml core_range --corner tt`, a fastest line of 3.94 ns and a slowest of 20.2 ns, against 1.96 and 9.28 ns for the schematic in the same deck. The schematic's estimated loads sat only on the taps, but the line's own nodes (out_p and out_n of each cell, line_p and line_n in the netlist) carry the most wire: each reaches across its own cell to the other half's latch gate and into the next cell's input pair, about 23 um of m3 track plus the gate and drain lines across the channel. That layout put 16.7 and 17.0 fF on them.

The cell was narrowed from 23.5 to 15.4 um (two-finger starving PMOS, 0.45 um between columns, the vbp and vbn straps laid over the starving gate contacts so that the channel holds only the four line tracks, and both rows aligned to the channel edge). The line nodes fell to 11.8 and 12.0 fF and the taps to 3.5 fF, but the same tt run still gave 3.48 ns fastest and 19.3 ns slowest (extracted). A schematic run with 12 fF to ground added on each line node gave a slowest line of 16.6 ns at tt, so the cell's own node capacitance is about 15 fF and the slow end scales with the total.

The equal-length routing of out_p and out_n was kept. Without it the two halves of every cell would carry loads some 4 um of track apart, a systematic version of the wrap-interval error in the note on the wrap interval under mismatch.

The range was recovered in the circuit with the extracted loads in view. In dll_bias the floor mirror was doubled (W 2 to 4 um, about 8 uA), which sets the slow end, and the pair tail went from 12 to 13 um (about 26 uA) for the fast end; the layout script draws the same sizes. `signoff run signoff/dll_core.toml` then gave these figures on the extraction (capacitance only), with DRC and LVS clean:

| Corner | core_fastest (ns, at most 3.6) | core_slowest (ns, 6.8 to 15) |
|---|---|---|
| tt | 2.77 | 8.98 |
| slow_cold | 3.36 | 10.52 |
| fast_hot | 2.44 | 7.82 |

`signoff sim signoff/haytap.toml dll_range --corner slow_cold`, on the same extraction with ref_buf driving the line, gave line_slowest 10.51 ns and a fastest line of 3.34 ns.

Before the bias change the slow extracted line also stopped `phase_spacing` at tt. Its search starts at the slow end of the control range, where tapn7's first edge then arrived after the 22 ns transient ended, and the measure fails. A copy of the bench with a 40 ns transient, run once at tt without mismatch, locked at a control of 0.033 V and gave a worst interval error of 105 ps on the extracted core (intervals from 552 to 730 ps) against 163 ps on the schematic (462 to 663 ps), which locked at -0.180 V.
