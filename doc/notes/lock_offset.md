# Lock offset under mismatch

The lock offset is tapn7's rise against the ref rise at the control where pfd and charge_pump put no net charge on the loop filter, found by the lock search (note on the lock search). With 30 mismatch samples on the extracted line, the worst offsets were 41.6, 67.7 and 42.2 ps at tt, slow_cold and fast_hot, all with tapn7 early, and the signed sigma was about 16, 29.5 and 17.6 ps. With the resized flops and the charge reading of the section Charge reading and flop sizes they are 18.69, 29.13 and 23.05 ps, and the sigma is 8.7, 7.9 and 10.3 ps. The row allows 40 ps.

## Contribution table

`make lock_contributions` runs phase_spacing once at tt without mismatch for its deck and extracted line, and then scripts/lock_contributions.tcl. Each transistor of pfd, charge_pump and ref_buf is weakened by one sigma of its threshold, taken from the kit's matching constants as in the delay line's table. The lock search then runs at a 50 % ref_clk, starting from the control that locks the unshifted loop (-0.0694 V), and the table gives the change of the zero-charge lateness against an unshifted search from the same start (16.6 ps early). Two searches run side by side, and each takes 20 to 71 CPU-seconds, about 35 minutes for the 125 searches.

The search ends on a step of less than 3 ps, so a shift that makes it take one more window moves its result by 1 to 2 ps. Devices with no path to the charge (the dummy gates MX1 and MX2, the ready flop, the hold switches) read between -1.7 and +1.6 ps or exactly 0, and rows below 2 ps are at that floor. A positive change moves tapn7 later.

The run below is `make lock_contributions` on 22 Dec 2026 at tt (schematics of pfd, charge_pump and ref_buf, extracted dll_core).

| Device | Size (um) | Sigma (mV) | Change (ps) |
|---|---|---|---|
| pfd MD4, dn flop second stage | pfet 0.84/0.15 | 16.5 | +12.3 |
| pfd MD3, dn flop reset | nfet 0.42/0.15 | 55.4 | +10.6 |
| pfd MU6, up flop clocked foot | nfet 0.42/0.15 | 55.4 | +10.3 |
| charge_pump MP1, up source | pfet_lvt 16/2 | 1.9 | +9.2 |
| pfd MU5, up flop second stage | nfet 0.42/0.15 | 55.4 | +8.8 |
| pfd MU3, up flop reset | nfet 0.42/0.15 | 55.4 | -8.3 |
| pfd MI12n, dn driver | nfet 0.84/0.15 | 24.3 | +8.0 |
| pfd MI10n, up driver | nfet 0.84/0.15 | 24.3 | -7.7 |
| charge_pump MP2, dn source | pfet_lvt 16/2 | 1.9 | -7.2 |
| pfd MD6, dn flop clocked foot | nfet 0.42/0.15 | 55.4 | -6.9 |
| pfd MI10p, up driver | pfet 1.68/0.15 | 11.7 | +6.9 |
| pfd MU4, up flop second stage | pfet 0.84/0.15 | 16.5 | -6.7 |
| pfd MI3n, fb input inverter | nfet 1.68/0.15 | 12.9 | -6.0 |
| pfd MD5, dn flop second stage | nfet 0.42/0.15 | 55.4 | -6.0 |
| ref_buf M11n, ref buffer | nfet 0.5/0.15 | 44.2 | +5.2 |
| charge_pump MS1, up tail steering | nfet 2/0.15 | 11.2 | +4.8 |
| charge_pump MQ2, dn source cascode | pfet_lvt 16/1 | 2.7 | -4.6 |
| charge_pump MQ3, up dummy cascode | pfet_lvt 16/1 | 2.7 | -4.2 |
| pfd MI11n, upb driver | nfet 0.84/0.15 | 24.3 | -4.1 |
| charge_pump MQ1, up source cascode | pfet_lvt 16/1 | 2.7 | +3.8 |
| charge_pump MB5, n cascode bias | pfet_lvt 4/2 | 3.9 | -3.8 |
| charge_pump MN2, dn tail | nfet 8/4 | 0.6 | -3.7 |
| pfd MI13n, dnb driver | nfet 0.84/0.15 | 24.3 | +3.7 |
| charge_pump MK2, up dummy cascode | nfet 8/1 | 1.3 | -3.6 |
| pfd MI1n, ref input inverter | nfet 1.68/0.15 | 12.9 | +3.5 |
| charge_pump MQ4, dn dummy cascode | pfet_lvt 16/1 | 2.7 | +3.5 |
| charge_pump MK3, MS3, MS4, MN1, MSP2, MK4, MS2; pfd MI11p, MO1, MO2, MI12p | | | 2.0 to 2.9 |
| every other device | | | under 2 |

The dynamic flops and the output inverters of pfd lead. The flops' 0.42 um nfets have 55 mV of threshold sigma, and each moves the lock by 6 to 11 ps. The pump's p sources come next, because the difference of their currents acts for the whole reset pulse, followed by the p cascodes, the steering switches and the tails at 3 to 5 ps each. ref_buf's line drivers do not enter, because the lateness is read at ref, the pfd input, and only the buffer that drives ref (M11n) shows above the floor. The first and last delay cells were not run. The extracted line is flat, and its devices reach the figure only through tapn7's edge.

## Transfer of the pump near lock

A held sweep shows why every worst offset lies on the early side. scripts/lock_sweep.tcl holds the line of the lock search's deck at one control after another, each for four windows, and reads the mean of the last two, on the nominal sample at a 50 % ref_clk (schematic pfd and charge_pump, extracted dll_core, 22 Dec 2026).

| tapn7 lateness at tt (ps) | -61 | -53 | -40 | -26 | -12 | +1 | +15 | +29 |
|---|---|---|---|---|---|---|---|---|
| charge of a period (aC) | -402 | -317 | -97 | -48 | +10 | +139 | +266 | +357 |

| tapn7 lateness at slow_cold (ps) | -51 | -42 | -33 | -25 | -17 | -9 | 0 |
|---|---|---|---|---|---|---|---|
| charge of a period (aC) | -204 | -204 | -236 | -152 | -107 | +33 | +85 |

On the late side the pump gives about 9 aC per ps. On the early side the charge is nearly flat for some 25 ps at tt (about 3.8 aC per ps from 40 to 12 ps early), and at slow_cold it does not rise at all from 51 to 33 ps early. A charge of 100 aC from mismatch therefore moves the zero by about 11 ps when it pushes tapn7 late and by 25 ps or more when it pushes it early, and at slow_cold a zero can land anywhere on the flat part. The flat part at slow_cold is traced below. The shallow early side at tt came from the reading of the window charge (section Charge reading and flop sizes).

## Dummy node at slow_cold

Between pulses every source and tail of charge_pump is parked on the dummy node, which a follower holds at vref. In the held deck the sources and tails do not match. Averaged over 1 ns between pulses on the nominal sample, the follower's output (MA5) and the parked branches carried:

| Corner | Each parked source (uA) | Each parked tail (uA) | Follower (uA) | Dummy node (V) | vref (V) |
|---|---|---|---|---|---|
| tt | 10.9 | 12.6 | 3.8 | 0.89 | 1.00 |
| slow_cold | 9.95 | 12.0 | 4.0 | 0.25 | 0.95 |

At slow_cold the follower runs out and the dummy node falls until the parked tails leave saturation, with their steering nodes at 0.23 V. Each pulse then moves the tail and source nodes by several hundred mV, and the pump's charge arrives as transients at the edges of up, upb, dn and dnb (+334 aC and -401 aC in two successive 50 ps steps with tapn7 41 ps early) rather than as a current times a time. This is the flat part of the slow_cold transfer, and it makes the zero depend on the timing of the pfd's output edges. The sources fall short because the held deck ties the common mode to the pump's reference, and the common-mode loop only balances them against the tails where the common mode is free to settle (in dll_lock at slow_cold it stands 50 mV low).

The follower's tail (MA1) is now 15 uA at W=9.6, with MA2 to MA5 at W=6. The same sweep (same runs and conditions as above) gives:

| tapn7 lateness at slow_cold (ps) | -51 | -42 | -33 | -25 | -17 | -9 | 0 |
|---|---|---|---|---|---|---|---|
| charge, 5 uA follower (aC) | -204 | -204 | -236 | -152 | -107 | +33 | +85 |
| charge, 15 uA follower (aC) | -368 | -315 | -256 | -172 | -64 | +10 | +70 |

The slow_cold transfer now rises through the whole range, at 6 to 13 aC per ps. The tt sweep is unchanged to within 2 aC, so the shallow early side at tt has another cause (section Charge reading and flop sizes). cmfb_phase_margin at tt is 75.0 degrees (`signoff sim signoff/haytap.toml cp_loop --corner tt --out build/runs/cp4.tt`).

## Figures with the 15 uA follower

The runs below are `signoff sim signoff/haytap.toml BENCH --corner CORNER` on 22 Dec 2026 with the extracted dll_core and the schematics of ref_buf, pfd and charge_pump.

| Bench, corner | Figure | Before | With the 15 uA follower | Run folder |
|---|---|---|---|---|
| phase_spacing, slow_cold, 30 samples | lock_offset_ps, worst | 67.7 | 35.09 (sample 14, late) | build/runs/ps.slow_cold |
| phase_spacing, slow_cold, 30 samples | lock_offset_signed_ps, sigma | 29.5 | 20.3 (-33.98 to +35.09) | build/runs/ps.slow_cold |
| phase_spacing, slow_cold, 30 samples | worst_error_ps, worst | 188.75 (sample 11) | 186.76 (sample 11) | build/runs/ps.slow_cold |
| phase_spacing, slow_cold | lock_offset_ps, worst | 35.99 | 29.13 (sample 29, early) | build/runs/ps.slow_cold |
| phase_spacing, slow_cold | lock_offset_signed_ps, sigma | 20.3 | 7.9 (-29.13 to +7.69) | build/runs/ps.slow_cold |
| phase_spacing, slow_cold | worst_error_ps, worst | 186.76 (sample 11) | 184.5 (sample 11) | build/runs/ps.slow_cold |
| cp_loop, tt | phase_margin_deg | 75.0 | 75.0 | build/runs/cp4.tt |
| dll_lock, tt | phase_error_ps | 4 | 5 | build/runs/dll_lock.tt |
| dll_lock, slow_cold | phase_error_ps | 40 | 40 | build/runs/dll_lock.slow_cold |
| dll_lock, slow_cold | dll_power_uw | 537 | 555 | build/runs/dll_lock.slow_cold |
| relock, slow_cold | phase_error_ps | 59 | 49 | build/runs/relock.slow_cold |
| relock, tt | phase_error_ps | 20 | 20 | build/runs/relock.tt |

The 30 slow_cold samples took 55 to 104 CPU-seconds each (78 s on average, 2348 s in all, one sample at a time beside one other simulation). Six samples lie between 29 and 34 ps early and three between 30 and 35 ps late, so the aim of 30 ps is not met. At tt the first 17 samples of the same run (`--corner tt --out build/runs/ps.tt30 -j 1`, not finished when this was written) read -41.46 to +16.78 ps, with sample 9 at 41.46 ps early against 41.55 ps before, as the tt transfer did not change. fast_hot has not been run with the follower change. relock at slow_cold still misses 40 ps, as the common mode still returns only during pulses (note on the crossings).

## Resizing that was run and taken back

The leading rows were resized together: the flops' MU3, MD3, MU5, MD5, MU6 and MD6 from 0.42 to 1.68 um (12.9 mV), MU4 and MD4 from 0.84 to 3.36 um (8.3 mV), the output inverters MI10 to MI13 to twice their width, and the steering switches MS1 to MS4 from 2 to 4 um. cp_loop at tt was unchanged at 75.0 degrees. With these pfd sizes and the longer sources described below, phase_spacing at tt without mismatch moved from 9.95 to 12.6 ps early (`--samples 0`, runs build/runs/ps0.tt and build/runs/ps1.tt).

At slow_cold the first seven of the 30 samples (`signoff sim signoff/haytap.toml phase_spacing --corner slow_cold -j 2`, 22 Dec 2026, a run folder since reused) read -79.2, -12.5, -14.8, -58.3, -59.0, -6.2 and -27.6 ps, with 69 to 191 CPU-seconds a sample, and the run was stopped. The same sweep with the resized flops alone shows the cause:

| tapn7 lateness at slow_cold (ps) | -79 | -67 | -51 | -35 | -18 | -1 | +15 |
|---|---|---|---|---|---|---|---|
| charge, sizes before (aC) | -654 | -441 | -225 | -242 | -125 | +83 | +134 |
| charge, resized flops (aC) | -457 | -310 | -58 | +80 | -27 | +56 | +318 |

The flat part now crosses zero, so the charge has three zeros (near 44, 22 and 12 ps early) and the search ends at whichever it meets. The nominal sample locked at 48.5 ps early from the corner's start control and at 14.0 ps early from -0.01 V, against 9.9 and 10.6 ps before. Taking MU6 and MD6 out of the change moved the nominal lock to 19.8 ps late, and the output inverters alone to 30.6 ps early, each from one search.

MP1 and MP2 at L=4, with the common-mode diode MC7 at L=4 to keep the 2.5 to 1 ratio, halve the sources' sigma but lowered cmfb_phase_margin at tt to 53.2 degrees in the reset state (cp_loop, schematic), because the gate capacitance on cmfb doubles while the diode's transconductance falls.

All of these sizes were taken back before the follower was changed. The flat part at slow_cold came from the dummy node (above), but the shallow early side at tt remains, so any new flop sizes have to be checked with the held sweep at slow_cold and tt before the 30-sample runs. Larger sources need a faster cmfb node, for example more current in the common-mode diode, to keep the margin.

## Charge reading and flop sizes

### What the trace showed

The held sweep was run again on the nominal tt sample with the pfd outputs, the pump's source, tail, steering, pass and park nodes and the dummy node written out in the last window at each control (same deck as scripts/lock_sweep.tcl, 50 % ref_clk, schematic pfd and charge_pump, extracted dll_core, 23 Dec 2026). Times are from the ref rise at the pfd input, at half the supply.

| tapn7 lateness (ps) | +16.5 | +9.7 | -3.8 | -17.3 | -30.9 | -44.5 |
|---|---|---|---|---|---|---|
| up rise, fall (ps) | 192, 450 | 191, 442 | 191, 434 | 191, 428 | 191, 423 | 191, 422 |
| dn rise, fall (ps) | 220, 448 | 208, 440 | 194, 432 | 182, 427 | 166, 423 | 151, 421 |
| up width less dn width (ps) | +30.4 | +18.3 | +4.6 | -8.0 | -25.2 | -39.9 |

The pfd is not the cause. Its pulse widths follow the lateness about one for one on both sides, the reset ends up and dn within 2 ps of each other, and upb and dnb follow up and dn by 39 to 41 ps at both edges.

The pump's charge does not arrive as a current times the width difference. While up and dn are both high the sense currents only ring about zero, by 1 to 2 uA from one timepoint to the next. The rising edges put charge of the opposite sign on the filter (-176 aC at 16.5 ps late, +77 aC at 44.5 ps early, between 0.1 and 0.3 ns after the ref rise), because up switches the tail to its output 39 ps before upb switches the source, and for those 39 ps both of the source's switches are off. The net charge arrives as the pulses end and in the nanoseconds after, as the pass nodes of the output cascodes (1.24 V between pulses, 1.41 V in a pulse) relax through MQ1 and MQ2.

The flat part came from the reading. During a pulse the sense currents ring from one timepoint to the next by about 2 uA, and the window charge was read with meas integ, which uses Simpson's rules over equal steps. Against the trapezoidal sum of the same stored points it read 80 to 100 aC high with tapn7 18 to 32 ps late and 30 ps early, and within 25 aC of it 3 to 7 ps early, which bent the transfer flat on the early side (note on the lock search, section Window charge by Simpson's rule). The lock search now reads the charge from an integrating capacitor in its deck.

### Transfer with the new reading

Same sweep and conditions, the first two rows at tt from one held run each, before and after the change of reading, with the sizes before.

| tapn7 lateness at tt (ps) | +9.7 | -3.8 | -17.3 | -30.9 | -44.5 | -57.8 |
|---|---|---|---|---|---|---|
| charge, meas integ (aC) | +178 | +75 | +18 | -75 | -197 | -359 |
| charge, integrating capacitor (aC) | +121 | +68 | -28 | -171 | -274 | -365 |
| charge, capacitor, resized flops (aC) | +100 | +39 | -91 | -176 | -247 | -406 |

| tapn7 lateness at slow_cold (ps) | +21.3 | +13.7 | +2.6 | -8.7 | -19.6 | -30.7 | -41.6 | -52.4 |
|---|---|---|---|---|---|---|---|---|
| charge, capacitor, resized flops (aC) | +256 | +210 | +119 | +42 | -46 | -125 | -211 | -297 |

Read with the capacitor, the early side at tt is as steep as the late side. With the sizes before, the charge rises by 7 to 11 aC per ps from 58 to 4 ps early and crosses zero once near 13 ps early, and from 4 ps early to 10 ps late it rises by 4 aC per ps. With the resized flops it rises by 4 to 12 aC per ps through the range and crosses zero once near 8 ps early. At slow_cold the resized flops give 6 to 9 aC per ps through the range and one zero near 14 ps early. Each point is the mean of two windows, which scatter by some 30 aC.

### Change

The flops' nfets MU3, MD3, MU5, MD5, MU6 and MD6 are 1.68/0.15 um instead of 0.42/0.15 um (threshold sigma 27.7 mV instead of 55.4 mV), and the pfets MU4 and MD4 are 3.36/0.15 um instead of 0.84/0.15 um, which keeps the 2 to 1 ratio of the second stage. The output inverters, the pump's sources and the steering switches keep their sizes. The sweeps above gave one zero and a rising transfer at tt and slow_cold before the 30-sample runs.

With these sizes up rises 141 ps after the ref rise instead of 191 ps, and near lock the pulses are about 195 ps wide instead of 245 ps, because the flops' wider nfets evaluate and reset faster. The nominal tt sample locks at 8.6 ps early at 49.8 % and 1.6 ps early at 50.2 %, with the worst interval at 102.8 ps (`signoff sim signoff/haytap.toml phase_spacing --corner tt --samples 0 --out build/runs/ps1.tt`, 18 windows, 106 CPU-seconds). The nominal slow_cold sample locks at 13.4 and 12.9 ps early, with the worst interval at 143.0 ps (`--corner slow_cold --samples 0 --out build/runs/ps1.slow_cold`, 15 windows, 89 CPU-seconds).

### Figures

The runs below are `signoff sim signoff/haytap.toml BENCH --corner CORNER --out FOLDER` on 23 Dec 2026, with the resized flops, the new charge reading, the extracted dll_core and the schematics of ref_buf, pfd and charge_pump. phase_spacing ran 30 mismatch samples with -j 2.

| Bench, corner | Figure | Before | Now | Run folder |
|---|---|---|---|---|
| phase_spacing, tt | lock_offset_ps, worst | 41.7 (sample 9, early) | 18.69 (sample 25, early) | build/runs/ps.tt |
| phase_spacing, tt | lock_offset_signed_ps, sigma | 16 | 8.7 (-18.69 to +15.14) | build/runs/ps.tt |
| phase_spacing, tt | worst_error_ps, worst | 163.9 (sample 3) | 165.91 (sample 3) | build/runs/ps.tt |
| phase_spacing, fast_hot | lock_offset_ps, worst | 41.93 (sample 14, late) | 23.05 (sample 13, late) | build/runs/ps.fast_hot |
| phase_spacing, fast_hot | lock_offset_signed_ps, sigma | 17.6 | 10.3 (-16.92 to +23.05) | build/runs/ps.fast_hot |
| phase_spacing, fast_hot | worst_error_ps, worst | 151.5 | 159.7 (sample 3) | build/runs/ps.fast_hot |
| cp_loop, tt | phase_margin_deg | 75.0 | 75.03 | build/runs/cp_loop.tt |
| cp_loop, slow_cold | phase_margin_deg | not run | 79.35 | build/runs/cp_loop.slow_cold |
| dll_lock, tt | phase_error_ps | 5 | 7 | build/runs/dll_lock.tt |
| dll_lock, tt | dll_power_uw | not run | 643.1 | build/runs/dll_lock.tt |
| dll_lock, slow_cold | phase_error_ps | 40 | 18 | build/runs/dll_lock.slow_cold |
| dll_lock, slow_cold | dll_power_uw | 555 | 561.4 | build/runs/dll_lock.slow_cold |
| relock, tt | phase_error_ps | 20 | 20 | build/runs/relock.tt |
| dll_lock, fast_hot | phase_error_ps | 9 | 6 | build/runs/dll_lock.fast_hot.rev |
| relock, slow_cold | phase_error_ps | 49 | 47 | build/runs/relock.slow_cold.rev |
| relock, fast_hot | phase_error_ps | 2 | 4 | build/runs/relock.fast_hot.rev |

The sigmas before at tt and fast_hot are those of the first runs with the 5 uA follower, and the other figures before are those of the runs with the 15 uA follower and the lock search of the note on the lock search. The lock_offset row is met at every corner, with 11 ps of margin at slow_cold, where the worst samples lie early. The 30 tt samples took 3044 CPU-seconds (70 to 149 s a sample, 17.5 windows on average) the 30 fast_hot samples 3153 s (105 s a sample, 20.5 windows) and the 30 slow_cold samples 2118 s (71 s a sample), against 2422 s for the tt samples before. dll_lock at slow_cold moved from 40 to 18 ps. The worst interval rose by 2 ps at tt and by 8 ps at fast_hot and fell by 2.3 ps at slow_cold, where the phase_spacing row keeps 3.5 ps of margin.

The two changes were run together, so their shares of the improvement are not known: no 30-sample run was made with the new reading and the sizes before. The whole-column rows that take their control pair from `lock::control` (line_stop, cds, transfer and the front stop) were not run again with the new reading. The step of the rising edges, where up turns the tail before upb turns the source, is left as it is.
