# Cost of the whole-column rows

The cds and transfer benches convert one row of the whole column (loop, ramp generator, comparator, calibration switches, pixel, column_front's loads on ref, stop and the taps as transistors, and the logic in Icarus). Before the row they search the trim on the calibration span, find the loop's control pair, and search the photodiode drop that gives the target step on the cheap pixel deck. Every stage prints its CPU seconds in the bench's command log.

| Stage | Runs | What it gives |
|---|---|---|
| trim_search | 6 or 7 span conversions, 3.95 us each | trim and span_code |
| lock | one open-loop search (`lock::control`) | vcp and vcn of zero net pump charge, tapn7 offset |
| drop_search | 3 or 4 pixel decks, 4.2 us each | photodiode drop |
| row | one whole-column run to 4.31 us (cds), two at once (transfer) | code, ideal code, offsets, supply current |

## Control pair

The control pair is taken from the open-loop search that phase_spacing uses. The search holds vcp and vcn apart by a source, at the common mode of the pump's reference, and finds the difference at which pfd and charge_pump put no net charge on the filter over a period at reltol 1e-4. column_front's loads are placed on ref and the taps (build/logic/column_front_load.spice and the capture flops' input stages), as in the row. A corner whose sensor current is not the nominal 10 uA adds the difference as a second source on ibias.

The lock from power-up (3 us at the default reltol) and the 0.2 us run held at reltol 1e-4 that followed it are no longer used. The row started 7.8 ps from ref (tapn7 against ref at the first edge after pix_rst) from the searched pair alone, so the held run was dropped.

## Filter held until start

The first tt row on the merged charge_pump (before the changes below) started 591 ps from ref and failed its start offset. The row starts from `.ic` values on vcp and vcn, but the controller keeps start low until the first reference edge after reset release (about 35 ns), and while start is low the pump's preset switches pull the filter towards the preset ladder. With the 17 kohm ladder units this is a large part of the distance to the presets, and the loop does not recover in the ten cycles before pix_rst. The row now holds vcp and vcn at the searched pair through a bench switch that opens when start rises. In a real sensor the loop locks during the controller's LOCK wait, which the row replaces by the searched pair.

## Where the row's CPU goes

A 150 ns stretch of the tt row was run with `rusage all` (scratch decks built from the tt run's netlist with the current charge_pump, 22 Dec 2026, extracted dll_core). It took 2936 accepted and 960 rejected timepoints, about 20 accepted timepoints a nanosecond, and 4.7 Newton iterations a timepoint. Device evaluation (matrix load) took 78 % of the analysis time, and the factor and solve 14 %. The step is set by the truncation error at the line's sixteen edges a period, not by the maximum step.

| Variant of the 150 ns stretch | Accepted | Rejected | CPU s | Used |
|---|---|---|---|---|
| as in the row (KLU, trapezoidal, default reltol) | 2936 | 960 | 73 | yes |
| maximum step 1 ns instead of 0.1 ns | 2924 | 1125 | 77 | no, no change |
| taps not passed to the logic | 2933 | 988 | 63 | no, measurement only |
| device bypass | 2934 | 999 | 47 | no, see below |
| device bypass and Gear integration | 4576 | 1932 | 73 | no |

CPU times on the shared host scatter by about 15 % between runs of the same deck. The taps' crossings into the co-simulation do not add timepoints, so the event bridges cost little. Device bypass saved a third at the same timepoints, but in the span conversions at slow_cold it skipped the comparator's reset crossing (the reset conversion stopped together with the signal one, at 3.74 us, and trim 16 had no reset stop at all), so it is not used in any deck of these benches.

The cuts kept are the lock (732 s and 126 s at tt replaced by one open-loop search of about 230 s with the column's loads) and the row's end, which was 4.15 us because code_valid rose 407 reference cycles after reset release, at 4.106 us. The row's lock wait was later raised from 8 to 24 cycles so that the comparator settles from power-up before the row (note on the reset crossing of the first row), and the row now ends at 4.31 us.

## Time-step control with the co-simulation

ngspice lowers trtol from 7 to 1 for the whole circuit when a deck holds XSPICE devices (its log says "Reducing trtol to 1 for xspice 'A' devices"), and the row holds the logic's bridges. The benches without the co-simulation (dll_lock, phase_spacing, the span conversions) run at 7. `set xtrtol=7` restores it.

| Run (22 Dec 2026, extracted dll_core) | Accepted | Rejected | CPU s |
|---|---|---|---|
| slow_cold row, first 100 ns, trtol 1 | 1900 | 607 | 58.8 |
| the same with xtrtol 3 | 1375 | 163 | 36.8 |
| the same with xtrtol 7 | 1226 | 71 | 33.1 |
| the same with chgtol 1e-13 and abstol 1e-10 | 1204 | 62 | 43.3 |

The whole tt row of /tmp/UpCase2 at xtrtol 7 took 1327 CPU s against 2261, and read the same code (768). But the step on col came out 0.47 mV larger (151.475 mV), which moves the ideal code by 2.4 LSB, and tapn7's last rise stood 490 ps after ref's against 20 ps before it at trtol 1. At the default reltol the loop's charge is not held at trtol 7, as the loop-alone runs at hand-over had already shown (103 and -122 ps at tt and slow_cold), so xtrtol is not used.

## Transistors in the row

Without device bypass every transistor is evaluated at every timepoint, so a row's CPU follows its transistor count at the timepoints the line sets. The tt row held about 920 transistors:

| Part | Transistors |
|---|---|
| loop (dll_core extracted, ref_buf, pfd, charge_pump) | 384 |
| ramp_gen, comparator, cal_switch, pixel | 125 |
| column_front's input cells (eight whole capture flops on the taps, the stop register, the clock gate, two gates on stop) | 286 |
| hd buffers between the logic and the analog blocks | 126 |

The eight capture flops were whole sky130_fd_sc_hd__dfrtp_1 cells, 224 transistors that only put their D input on the taps. Each is now the D input stage of the cell (its X3 and X23, 0.42/0.15 um, with 1 fF behind it) in benches/capture_load.spice, as phase_spacing and dll_lock already load the taps. The cells on ref and stop stay whole. The trim and start lines are static through the row, so the bridge drives them through 100 ohm instead of an hd buffer, and rst_n, row_start and trim_load reach only the logic and lose their buffers. The row now holds about 650 transistors. The lock search of the rows and the span conversions use the same loads.

Scratch copies of the tt row deck of `signoff sim signoff/haytap.toml cds --corner tt --out build/runs/cds.tt.base` (23 Dec 2026, extracted dll_core, trim 28, drop 0.3888 V) were run to the row's end, four side by side with four other simulations on 8 cores:

| Row variant | code | step (mV) | start / end offset (ps) | CPU s |
|---|---|---|---|---|
| whole capture flops and buffers, trtol 1 (the bench before) | 766 | 151.125 | -11 / -20 | 2648 |
| capture input stages, static lines unbuffered, trtol 1 | 766 | 151.108 | -9 / -20 | 2007 |
| whole capture flops and buffers, xtrtol 3 | 766 | 151.301 | -7 / -20 | 2025 |
| capture input stages, static lines unbuffered, xtrtol 3 | 766 | 151.358 | -9 / -20 | 1350 |

The smaller loads read the same code, the step within 0.02 mV and the same offsets in 0.76 of the CPU, so the rows use them. xtrtol 3 held the loop, but it moved the step on col by 0.18 to 0.25 mV, which moves the ideal code by 1.0 to 1.3 LSB while the code stays, so it is not used, as xtrtol 7 was not.

The benches on these loads (`signoff sim signoff/haytap.toml cds --corner CORNER --out build/runs/cds.CORNER.red` and `transfer --corner tt --out build/runs/transfer.tt.red`, 23 Dec 2026, extracted dll_core, each beside three to seven other simulations) read:

| Run | code / ideal | error (LSB) | start / end offset (ps) | CPU s: trim, lock, drop, row |
|---|---|---|---|---|
| cds slow_cold | 765 / 770.94 | 5.944 | -10 / -30 | 174, 59, 126, 1820 |
| cds fast_hot | 765 / 774.66 | 9.656 | -2 / 20 | 121, 65, 91, 1949 |
| transfer tt, dark and bright | -44 / -41.52, 781 / 789.14 | 8.135 | -10 / -20 | 127, 93, 93, 1993 and 1983 |

transfer gives 0.8475 mW. A row still takes about 30 CPU-minutes on a loaded host, twice the 15 it may take.

In run G (`.ci/run` in a clean clone of 915530e, 24 Dec 2026, extracted dll_core), with no other work on the 8-core host, the analysis times that ngspice reports for the five rows (cds at three corners, the two rows of transfer) were 852 to 882 CPU-seconds, within 1 % of their logs' file times. In run H (a clean clone of d6e783f, the same netlists) they were 725 to 757 CPU-seconds, so the same deck's CPU moves by about 15 % between runs on this host.

## Results

All runs are from 22 Dec 2026 on the extracted dll_core. The tt row before these changes was `signoff sim signoff/haytap.toml cds --corner tt --out build/runs/cds.tt`, with the lock from power-up and the held lock, and with charge_pump before the preset ladder change. The slow_cold and fast_hot rows are `signoff sim signoff/haytap.toml cds --corner CORNER --out build/runs/cds.CORNER` on the benches described here.

| Figure | tt, before | slow_cold | fast_hot |
|---|---|---|---|
| trim | 28 | 53 | 8 |
| span_code | 3066.34 | 3071.66 | 3057.80 |
| step_drop (V) | 0.3888 | 0.5170 | 0.3783 |
| lock offset from the search (ps) | | 17.6 | no result |
| step_mv | 150.982 | 150.904 | not finished |
| code | 768 | 4095 | not finished |
| ideal_code | 773.03 | 772.63 | not finished |
| code_error_lsb | 5.028 | 3322.372 | not finished |
| row_start_offset_ps | -591.0 | 11.0 | not finished |
| row_end_offset_ps | 0.0 | -30.0 | not finished |

| Stage (CPU s) | tt, before | slow_cold | fast_hot |
|---|---|---|---|
| trim_search | 6 conversions of about 60 | 583 | 452 |
| lock | 732 and 126 | 233 | failed after about 280 |
| drop_search | 51 | 105 | 93 |
| row | 2450 | 2658 | not finished |

At fast_hot the open-loop search did not finish. Its Newton steps on the pump charge overshot in turn (tapn7 435, 80, -93, -30, 32, 14 and 3.4 ps from ref) and the search stopped at its limit of six steps, 1.8e-17 C from zero at a control difference of -0.12880 V, so the bench failed before its row. The fast_hot row in the table was run by hand from that last pair (vcp 0.9856 V, vcn 1.1144 V at the pump's common mode of 1.05 V), with the bench's own drop search and row (build/runs/manual.fast_hot).

The slow_cold row fails cds_step. It started 11.0 ps from ref and ended 30.0 ps from it, but its code is 4095, the top of the range, against an ideal code of 772.63 from a settled step of 150.904 mV, so the column gave no valid conversion of the step at slow_cold (see the note on the reset crossing of the first row). The fast_hot row had not finished when this note was written.

A row costs 41 CPU-minutes at tt and 44 at slow_cold, well above the 15 CPU-minutes a row may take, and the four rows of cds and transfer alone are above the rows' 60 CPU-minute share of CI. The row's cost is device evaluation at the line's edge rate over 4.1 us, which the settings above do not reduce without losing the comparator's crossings.

## Rows with the searched pair

`signoff sim signoff/haytap.toml cds --corner CORNER` and `transfer --corner tt` from a clean clone under /tmp/UpCase2 (22 Dec 2026, extracted dll_core, four rows side by side on 8 cores):

| Run | trim | step_mv | code | ideal_code | error (LSB) | start / end offset (ps) | CPU s: trim, lock, drop, row |
|---|---|---|---|---|---|---|---|
| cds tt | 28 | 151.005 | 768 | 773.15 | 5.15 | -9 / -20 | 581, about 130, 59, 2261 |
| cds slow_cold | 53 | 150.930 | 4095 | 772.76 | 3322 (fails) | 11 / -30 | 690, 81, 77, 2286 |
| cds fast_hot | 8 | 150.950 | 765 | 772.86 | 7.86 | 4 / 10 | 561, about 280, 58, 2297 |
| transfer tt, dark | 28 | -8.22 | -43 | -42.09 | 0.91 | -11 / | 2211 (row) |
| transfer tt, bright | 28 | 154.02 | 784 | 788.58 | 4.58 | / -20 | 2277 (row) |

The transfer rows give 0.831 mW for the loop and one column. The slow_cold row saturated in both runs of it. The cause was a reset conversion without a stop in the first row after power-up, and it is fixed in the controller (note on the reset crossing of the first row).
