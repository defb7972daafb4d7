# Lock search slow and unsettled

## What failed

The first lock search took 112 CPU-seconds for one nominal sample of phase_spacing at tt and 167 at slow_cold, and at fast_hot it stopped without a zero after six Newton steps (phase_spacing --samples 0, extracted dll_core, 22 Dec 2026). At that rate a corner of 30 mismatch samples needed about an hour, which is why a clean-clone run of the project did not finish in 120 minutes.

Four causes were found.

- The coarse search ran four or more transients of 22 ns from power-up. The line had not settled in 22 ns, so the control it returned was still some 300 ps of tapn7 away from lock.
- The held line settles by a factor of about 0.46 a period after a control step (its bias pole, about 13 ns). Every Newton step was read after three periods and still carried 10 to 20 % of the step before, so the steps wandered.
- The pump's charge is not a straight function of tapn7's lateness. Near lock it gives about 9 aC per ps with tapn7 late and about 4 aC per ps with it early, more again beyond some 40 ps early, and while the line moves it lags the lateness by about a period. Newton and secant steps on the charge crawled from the early side.
- `alter @vclock[pulse]` with a vector that holds `{vdd}` is ignored by ngspice without a message. The duty ends of 49.8 % and 50.2 % were therefore never applied, and every phase_spacing figure before this fix is for a 50 % ref_clk.

## Fix

The search is one held run from power-up at a start control near the nominal lock of the corner (-0.07 V at tt, 0 V at slow_cold, -0.13 V at fast_hot, 0 V elsewhere). The run is read in windows of one period, each from 6 ns after a ref_clk rise to the next such point, so that the pump pulse lies inside it. Every window gives tapn7's rise against the ref rise, the pump charge, and the ref rise itself. The control source settles in 0.1 ns, and the charge is integrated from 2 ns past the window's start, because a control step puts about 1 fC per mV through the sense sources as the filter capacitors follow it.

- The settling ratio of a period is fixed for each known corner (0.47 at tt, 0.42 at slow_cold, 0.50 at fast_hot), from power-up windows 2 to 4 of the nominal sample. The settled lateness at power-up is then taken from windows 2 and 3. At any other corner the ratio is measured over windows 2 to 4 as before. The first window settles faster than the rest and is never used.
- Each new control is held for two windows, and the settled lateness is extrapolated from them with that ratio.
- The target is the lateness of zero charge, taken from the last window's lateness and charge with the late or early gain, or from a charge line through the last four windows near lock once they spread by 2 ps. Near lock means within 40 ps of ref, or within 40 ps of the last window when that lies farther out, and a line that rises by less than 1 aC per ps is not used. While a window is still more than 5 ps from its settled value, the target of the last quiet window is kept.
- Beyond 40 ps from ref a charge that points back to ref gives ref as the target, because the early gain is poor there. A charge that points away from ref is followed out to 300 ps, and beyond 300 ps the target is ref.
- The latest quiet windows with positive and with negative charge bracket the zero. A target outside the bracket is replaced by the zero of a straight line through its two ends. Until both sides are seen, a charge that stays on one side for three controls, and is worth more than 6 ps at the assumed gain, puts the target at least 10 ps past the settled lateness, doubling with each further control up to 80 ps.
- The control steps by the settled lateness against the target, using a slope of -13 ps per mV that a secant replaces once a step moves tapn7 by 20 ps or more.
- The search ends when the next step would move tapn7 by less than 3 ps and the last window is within 5 ps of its settled value and of ref by 300 ps or less. A duty that needs more than 40 windows, or a control beyond ±0.6 V, ends the bench with an error. The transient stops at 1 us, past the 83 windows of two full duties, so a missed stop cannot run on.
- The second duty starts with a control step that puts tapn7 back where the first duty left it. tapn7's rise follows the ref_clk fall through the line, so the change of high time (40 ps from 49.8 % to 50.2 %) moves it at once, and the step is that change over the lateness slope. The zero-charge lateness of the first duty is the starting target, and the first duty's windows stay in the charge line, since the pump does not see the duty.
- The duty goes into alter with the supply as a number and is read back with `print`. A pulse that did not change is an error.

The sixteen intervals are read from the ref rise of the last window but one, whose edges all fall within the last two windows at the final control, so no extra period is run.

The control pair is returned as the pump reference level (5/9 of the supply) plus and minus half the held difference. Another bench gets it at a 50 % ref_clk from `lock::locked_pair`, given a simulator running a deck from `lock::deck`, or from `lock::control`, which writes and runs that deck with the caller's loads. Both return vcp and vcn in volts and the lock offset in ps.

## Where the CPU goes

A window of one period at the 20 ps maximum step costs 2.8 CPU-seconds on a lightly loaded machine and 3.5 to 4.5 s under a load of about 8. Every timepoint is set by the maximum step (2880 points for 56 ns), and a point takes 3.2 Newton iterations, three quarters of the time in device evaluation. Reading the deck and the models costs 4.7 s a sample, of which 0.4 s is the standard cell library. These figures come from batch copies of the tt deck held at -0.071 V for 56 ns (22 Dec 2026, extracted dll_core, nominal sample). Each window line of the bench now ends with the simulator's CPU so far. In the tt run with `--samples 0 --out build/runs/ps.tt.cpu` the sample took 56.8 CPU-seconds: 7 s to read the deck and find the operating point, 9 s for the three power-up windows (the first reaches from 0 to 16 ns), 23 s for the eight windows of the steps at 49.8 %, and 18 s for the six windows at 50.2 %.

| change | CPU for 56 ns | effect on the figures |
|---|---|---|
| none (20 ps, reltol 1e-3) | 14.6 to 17.8 s | reference |
| KLU | 15.3 s | none |
| 50 ps maximum step | 9.0 to 11.8 s | lateness within 0.6 ps, window charge moved by 60 to 220 aC |
| 100 ps maximum step | 7.0 s | lateness 8 ps off |
| 50 ps, chgtol 1e-16 | 16.6 s | charge within 7 aC of a 10 ps run |
| reltol 1e-4 | 23.8 s | lateness within 0.2 ps, charge moved by up to 120 aC |
| bypass | 14.5 s | lateness 15 ps off |
| Gear integration | 17.9 s | charge moved by up to 60 aC |

In the window nearest lock (tapn7 6 ps early) the charge differs by 28 aC between 10 ps and 20 ps steps, which is 3 to 7 ps of zero-charge lateness, so the step cannot be raised without moving the lock offset by more than that. ngspice fixes the maximum step when the transient starts, and a held run cannot be read at a finer step in some windows than in others.

Fine steps can also be forced only where they matter, by a dummy PWL source (into 1 kΩ) whose corners lie every 20 ps from 1.0 to 2.6 ns after each period's start, around the ref rise (1.32 ns) and the tapn7 rise and pump pulse that follow it. This does not pay. With a 100 ps maximum step the same tt copy took 33.8 CPU-seconds against 28.6 s for the plain 20 ps run, both run side by side under a load of about 5 (22 Dec 2026), which is 6.0 s a window against 5.1 s. Its lateness was 9.1 to 9.6 ps late of the reference in windows 2 to 4 and its charge 27 to 49 aC off. A 50 ps maximum step with the same source took 19.7 s against 18.8 s for the 100 ps one in an earlier pair, with the lateness 2.3 to 3.7 ps off and the charge up to 95 aC off. ngspice restarts the integration at first order at every breakpoint and cuts the step after it, so the dense corners cost more points than the coarse step saves, and the coarse steps between them still move the delay of the line. The search keeps the plain 20 ps step.

## Figures

The runs below are `signoff sim signoff/haytap.toml phase_spacing` on 22 Dec 2026 with the extracted dll_core and the schematics of ref_buf, pfd and charge_pump, under a machine load of about 4 to 8. CPU is the simulator's own user and system time as the bench prints it, and the search before the fixed ratios is given for comparison (its CPU includes about 2 s of the sign-off command).

| corner, nominal sample | windows (49.8 % + 50.2 %) | simulator CPU | worst_error_ps | lock_offset_signed_ps |
|---|---|---|---|---|
| tt, before | 10 + 8 | 72 s | 97.2 | -12.3 |
| tt | 11 + 6 | 67 s | 100.5 | -9.9 |
| slow_cold, before | 12 + 14 | 87 s | 146.6 | -10.7 |
| slow_cold | 11 + 4 | 65 s | 147.0 | +14.7 |
| fast_hot, before | 22 + 6 | 94 s | 91.9 | -6.7 |
| fast_hot | 11 + 8 | 82 s | 100.5 | -5.2 |

The nominal runs used `--samples 0 --out build/runs/ps.CORNER`. At tt the worst interval moved by 3.3 ps and the lock offset by 2.4 ps. The worst interval is the wrap from tap7 to tapn0, and it follows any lateness that is still settling when the intervals are read (the last two tt windows at 49.8 % read -12.8 and -10.9 ps). At fast_hot the wrap came out 9 ps shorter than before for the same reason: the earlier search read it after 22 windows, and this one after 11 with the line still moving by 3 ps a window. At slow_cold the earlier search gave +10.4 ps at 49.8 % and -10.7 ps at 50.2 %, against +12.4 and +14.6 ps now, so the zero-charge lateness there is uncertain by about 10 ps with either search.

The 30 mismatch samples at tt (`--out build/runs/ps.tt30 -j 2`) took 2570 CPU-seconds in all (1316 s on two cores). Twenty-nine locked, in 13 to 29 windows and 57 to 146 CPU-seconds each (86 s on average). Their worst interval error is 164.6 ps (sample 3) and their largest lock offset is 39.5 ps early (sample 29). Sample 9 did not lock in 24 windows. Its search stepped tapn7 from -9 to -31 ps, 2 to 5 ps at a time, while the charge stayed at +60 to +115 aC, so its zero-charge lateness lies near or beyond 40 ps early, where the target rule no longer uses the charge. The last step, to the -74 ps of a charge line through the last windows, left tapn7 at -96 ps when the windows ran out.

Most of the windows of the slower samples go to a drift that the settling ratio does not describe. In samples 12 and 17, tapn7 kept moving by about 1 ps a window beyond what the control steps account for, for six windows and more after a large step, and the search followed it in steps of 2 to 5 ps.

The share of 20 CPU-seconds a sample (40 at most) is not reached. At 2.8 CPU-seconds a window and 4.7 s to read the deck, it allows about five windows for both duties, while the line needs three windows from power-up and two for every control it is read at.

## Zero charge far from ref

Sample 9 of the tt run above has its zero-charge lateness near 40 ps early, and its charge between 1 and 25 ps early is nearly flat (+70 to +115 aC), so neither the gain nor a charge line gave a useful step. The search now follows the charge out to 300 ps, brackets its zero between quiet windows of both signs and probes past a charge that stays on one side (see Fix). A lock offset beyond the 40 ps limit is therefore reported as a figure, and only a duty that exhausts its 40 windows, or a zero beyond 300 ps, stops the bench. With a stand-in loop whose zero charge lies 70 ps late or 70 ps early, also with a pump half as strong as the gains assume, the search returns the zero within 3 ps. With a pump four times weaker than assumed it ends about 12 ps short of a zero 70 ps away, because the remaining charge (12 aC) is worth less than the 3 ps resolution at the assumed gain and the windows then spread too little for a charge line.

A line through windows that rise by less than 1 aC per ps is no longer used. In sample 9 the four windows from 6 to 25 ps early gave such a line, with its zero at -526 ps.

The 30 mismatch samples at tt were run again with `signoff sim signoff/haytap.toml phase_spacing --corner tt --out build/runs/ps2.tt30 -j 2` (22 Dec 2026, extracted dll_core, schematics of ref_buf, pfd and charge_pump, machine load about 5). All 30 locked.

| figure | ps2.tt30 | ps.tt30 |
|---|---|---|
| samples locked | 30 | 29 |
| windows of a duty, largest | 22 (sample 9, 49.8 %) | 24, not locked (sample 9) |
| windows of a sample | 13 to 28 | 13 to 29 |
| simulator CPU, all samples | 2847 s | 2570 s |
| simulator CPU of a sample | 52 to 136 s, 95 s on average | 57 to 146 s, 86 s on average |
| worst_error_ps, largest | 164.6 (sample 3) | 164.6 (sample 3) |
| lock_offset_ps, largest | 41.55 (sample 9, early) | 39.5 (sample 29, early) |

The lock_offset row is missed at two samples, 9 (41.6 ps early at 50.2 %, 39.1 ps at 49.8 %) and 29 (40.9 ps early), and the phase_spacing row is met at all 30. Twenty-two samples take the same windows as before, sample 18 with a final target 0.7 ps away. Samples 7, 13, 17, 24, 29 and 30 take another path from their eleventh window or later, and their offsets moved by 0.1 to 4.4 ps (sample 24 from 19.6 to 24.0 ps early), which is the uncertainty of the search at those samples. The CPU moved with the machine's load: sample 16 took the same 21 windows in both runs and 92 s before against 132 s now.

The nominal samples gave the same figures as before at tt (100.5 ps, 9.95 ps early, `--out build/runs/ps2.tt`) and slow_cold (147.0 ps, 14.65 ps late, 11 + 4 windows, 83.5 s, `--out build/runs/ps2.slow_cold`). At fast_hot the second duty took the same 8 windows to another end, 6.07 ps early against 5.17 ps, with the worst interval at 100.5 ps (110.1 s, `--out build/runs/ps2.fast_hot`).
