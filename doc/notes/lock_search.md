# Lock search slow and unsettled

## What failed

The first lock search took 112 CPU-seconds for one nominal sample of phase_spacing at tt and 167 at slow_cold, and at fast_hot it stopped without a zero after six Newton steps (phase_spacing --samples 0, extracted dll_core, 22 Dec 2026). At that rate a corner of 30 mismatch samples needed about an hour, which is why a clean-clone run of the project did not finish in 120 minutes.

Four causes were found.

- The coarse search ran four or more transients of 22 ns from power-up. The line had not settled in 22 ns, so the control it returned was still some 300 ps of tapn7 away from lock.
- The held line settles by a factor of about 0.46 a period after a control step (its bias pole, about 13 ns). Every Newton step was read after three periods and still carried 10 to 20 % of the step before, so the steps wandered.
- The pump's charge is not a straight function of tapn7's lateness. Near lock it gives about 9 aC per ps with tapn7 late and about 4 aC per ps with it early, more again beyond some 40 ps early, and while the line moves it lags the lateness by about a period. Newton and secant steps on the charge crawled from the early side.
- `alter @vclock[pulse]` with a vector that holds `{vdd}` is ignored by ngspice without a message. The duty ends of 49.8 % and 50.2 % were therefore never applied, and every phase_spacing figure before this fix is for a 50 % ref_clk.

## Fix

The search is one held run from power-up at a start control near the nominal lock of the corner (-0.07 V at tt, 0 V at slow_cold, -0.13 V at fast_hot, 0 V elsewhere). The run is read in windows of one period, each from 6 ns after a ref_clk rise to the next such point, so that the pump pulse lies inside it. Every window gives tapn7's rise against the ref rise, the pump charge, and the ref rise itself. The control source settles in 0.1 ns, and the charge is taken from 2 ns past the window's start, because a control step puts about 1 fC per mV through the sense sources as the filter capacitors follow it. The charge is read from a 100 fF capacitor in the deck that integrates the mean of the two sense currents (see Window charge by Simpson's rule).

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

## Lead windows and a bracketed zero

The search now leads large steps by an overshooting window, ends only with quiet windows on both sides of the zero, and reads the intervals on a settled line. It was first tried to make the search cheaper, and it is not: it reads about as many windows as the search before it. It is kept because it is more accurate. Runs held at one control (below) show that the earlier search read the intervals before the line had settled and could end on one side of the zero, by up to 7 ps in the worst interval at tt sample 1 and with the wrong sign of the offset at slow_cold without mismatch. The figures moved by more than 2 ps at about half the tt samples. This section gives what was changed, what the held runs showed, and the runs.

### Where the windows go

The earlier search took 573 windows and 2389 CPU-seconds for the 30 tt samples, 19.1 windows and 80 s a sample on average (13 to 28 windows), in `signoff sim signoff/haytap.toml phase_spacing --corner tt --out build/runs/base.tt30 -j 2` (22 Dec 2026, extracted dll_core, machine load about 4 to 5). Its figures equal those of ps2.tt30. Three things spend the windows.

- The first step after power-up moves tapn7 by 100 to 380 ps in most samples. Its first window sees only about 14 % of the step. In sample 3 the estimate from the two windows after it was about 30 ps off, and the secant slope taken from it (-21 ps per mV against about -12.6) made the next three steps fall short, at 15 to 22 ps each.
- The second duty took 6 windows in 24 of the 30 samples. In the first four samples the estimate from the two windows after the duty step was 4 to 10 ps late of the later settled value.
- Power-up takes three windows.

### What was tried

- Power-up from windows 1 and 2. The change from window 2 to 3 is a nearly fixed share of the change from window 1 to 2 (0.48 to 0.51 in five tt samples, 0.45 at slow_cold and 0.54 at fast_hot in the nominal runs). With shares of 0.49, 0.45 and 0.54 the settled lateness from windows 1 and 2 came within 6 ps of the one from windows 2 and 3.
- A lead window ahead of every step of 10 ps or more, at an overshooting control. For a one-pole line whose last window lies d from its settled value, a lead window that moves the settled lateness by (c - r² d / 0.86) / (1 - r), with c the step and r the settling ratio, puts the line on its new settled value one window later. The first step of sample 2 (about 360 ps) landed 12 % short. The duty step, led in the same way, took 3 windows in most samples instead of 6.
- A third window at the same control when the second after a step is still 5 ps or more from its settled value.
- An end only with quiet windows of both charge signs within 30 ps, the zero being taken between the latest two by their charges over the gain of each side, and a probe 8 ps past the settled lateness while one side is missing.
- The intervals read only once the last window lies within 2 ps of its settled value, or after two more windows at the final control.

The lead window and the third window alone, with three power-up windows, cut the windows from 17.9 to 14.2 a sample over samples 1 to 8 (`--out build/runs/ps.lead.tt`). They moved the lock offset of sample 1 from -10.2 to -2.0 ps and of sample 7 from -24.5 to -18.3 ps, because the line landed on one side of the zero and the search ended on that side's gain alone. In sample 1 the charge stays between +22 and +37 aC from +1 to -7 ps of tapn7 and falls to -40 aC at -14 ps. The last two rules were added for this, and with them the windows came back to the count of the earlier search.

All five together, at tt, 30 samples (`signoff sim signoff/haytap.toml phase_spacing --corner tt --out build/runs/ps.tt -j 2`, 22 Dec 2026, extracted dll_core, load about 4), and the nominal samples at the extreme corners (`--samples 0 --out build/runs/ps.CORNER`):

| run | windows | simulator CPU | worst_error_ps, largest | lock_offset_ps, largest |
|---|---|---|---|---|
| tt, 30 samples, earlier | 573 | 2389 s | 164.6 (sample 3) | 41.55 (sample 9) |
| tt, 30 samples, new | 555 | 2422 s | 163.9 (sample 3) | 40.03 (sample 9) |
| slow_cold nominal, earlier | 15 | 62.8 s | 147.0 | +14.65 |
| slow_cold nominal, new | 16 | 83.7 s | 143.3 | -11.87 |
| fast_hot nominal, earlier | 19 | 75.3 s | 100.5 | -6.07 |
| fast_hot nominal, new | 16 | 87.2 s | 92.2 | -4.86 |

CPU a window rose with the machine's load from about 4.2 s to about 4.4 s between the two tt runs, so the windows are the fairer measure. The per-sample figures are given below (values at 49.8 % / 50.2 %). The worst interval differs by more than 2 ps at 14 samples (up to 8.0 ps, sample 4) and the lock offset at 11 samples (up to 7.6 ps, sample 24).

| sample | windows | windows, new | CPU s | CPU s, new | worst_error_ps | worst_error_ps, new | offset ps | offset ps, new |
|---|---|---|---|---|---|---|---|---|
| 1 | 15 | 18 | 62 | 77 | 141.6 / 124.9 | 134.3 / 124.2 | -10.2 / -7.6 | -10.0 / -9.6 |
| 2 | 23 | 17 | 89 | 69 | 133.3 / 123.2 | 135.6 / 123.6 | 1.8 / 1.2 | 1.1 / 2.1 |
| 3 | 20 | 18 | 93 | 76 | 164.6 / 87.2 | 163.9 / 87.5 | -10.1 / -9.7 | -9.3 / -9.4 |
| 4 | 16 | 20 | 74 | 73 | 95.6 / 80.0 | 103.6 / 80.8 | -13.1 / -11.9 | -10.2 / -10.1 |
| 5 | 15 | 17 | 60 | 67 | 126.2 / 75.3 | 129.1 / 76.5 | -9.1 / -9.1 | -8.2 / -6.0 |
| 6 | 14 | 16 | 55 | 64 | 79.4 / 63.7 | 79.5 / 64.5 | 3.8 / 3.6 | 3.6 / 4.4 |
| 7 | 23 | 19 | 86 | 82 | 75.3 / 69.5 | 75.2 / 69.8 | -24.5 / -24.5 | -24.4 / -23.8 |
| 8 | 17 | 20 | 63 | 76 | 130.2 / 71.3 | 132.4 / 70.7 | -38.1 / -38.6 | -38.0 / -37.7 |
| 9 | 28 | 19 | 88 | 80 | 82.2 / 79.1 | 82.4 / 80.2 | -39.1 / -41.6 | -40.0 / -37.0 |
| 10 | 15 | 16 | 48 | 74 | 73.9 / 70.9 | 75.3 / 71.8 | -9.3 / -5.1 | -2.7 / -2.2 |
| 11 | 14 | 13 | 46 | 58 | 98.2 / 94.9 | 98.5 / 94.6 | 4.5 / 2.6 | 3.5 / 3.2 |
| 12 | 27 | 19 | 97 | 81 | 131.1 / 115.0 | 131.8 / 113.9 | -11.4 / -8.7 | -12.1 / -11.7 |
| 13 | 23 | 19 | 84 | 77 | 121.6 / 110.6 | 124.2 / 110.4 | 12.1 / 12.6 | 12.7 / 13.4 |
| 14 | 16 | 23 | 62 | 91 | 59.1 / 45.2 | 62.3 / 44.5 | 16.8 / 16.0 | 16.0 / 18.2 |
| 15 | 22 | 18 | 88 | 85 | 110.0 / 88.4 | 108.8 / 89.1 | 13.1 / 13.4 | 13.9 / 14.1 |
| 16 | 21 | 16 | 90 | 73 | 100.9 / 72.8 | 104.2 / 72.3 | -14.1 / -14.3 | -13.8 / -13.5 |
| 17 | 21 | 13 | 90 | 65 | 71.2 / 68.9 | 71.5 / 68.2 | -2.2 / 2.2 | -1.3 / 1.7 |
| 18 | 21 | 22 | 86 | 116 | 80.4 / 73.7 | 81.4 / 74.7 | 2.2 / 2.2 | 3.4 / 4.9 |
| 19 | 17 | 27 | 73 | 123 | 104.2 / 68.2 | 105.9 / 68.5 | 8.2 / 8.5 | 10.0 / 10.2 |
| 20 | 21 | 15 | 93 | 66 | 138.0 / 61.3 | 141.1 / 64.7 | 14.6 / 15.5 | 16.6 / 16.5 |
| 21 | 13 | 17 | 64 | 67 | 147.7 / 66.8 | 142.1 / 67.8 | -11.1 / -11.0 | -10.0 / -10.0 |
| 22 | 21 | 23 | 92 | 86 | 74.4 / 70.5 | 76.1 / 71.1 | -12.9 / -12.6 | -12.3 / -12.4 |
| 23 | 20 | 19 | 87 | 72 | 146.9 / 104.2 | 148.6 / 104.8 | -11.7 / -10.5 | -9.6 / -9.5 |
| 24 | 25 | 21 | 105 | 87 | 150.0 / 83.1 | 143.6 / 83.2 | -19.6 / -24.0 | -27.2 / -27.2 |
| 25 | 17 | 22 | 76 | 92 | 100.7 / 69.3 | 99.2 / 68.6 | -19.6 / -16.0 | -15.8 / -15.6 |
| 26 | 15 | 17 | 71 | 76 | 119.4 / 50.1 | 116.7 / 51.1 | -8.9 / -8.2 | -7.3 / -7.1 |
| 27 | 16 | 13 | 76 | 67 | 97.4 / 59.0 | 99.0 / 58.8 | -13.7 / -13.2 | -11.8 / -11.3 |
| 28 | 15 | 22 | 75 | 110 | 125.0 / 61.0 | 129.3 / 61.7 | -18.6 / -18.2 | -17.6 / -17.1 |
| 29 | 17 | 20 | 86 | 107 | 67.7 / 64.6 | 66.9 / 63.8 | -40.9 / -35.0 | -39.9 / -38.3 |
| 30 | 25 | 16 | 131 | 83 | 136.7 / 55.0 | 131.8 / 57.4 | -2.7 / -3.2 | -2.6 / -2.6 |

### What the held runs show

Runs held at one control for 10 to 12 windows from power-up, built from the bench's deck and loads (22 Dec 2026, extracted dll_core), show that the figures of the earlier search can be off by more than the differences above.

| sample, duty | control held | settled tapn7 | charge a period, last window | worst interval held | earlier search | new search |
|---|---|---|---|---|---|---|
| tt 1, 49.8 % | -0.07809 V (new) | -11.1 ps, still moving by 0.4 ps a window | -5 aC | 134.8 ps | 141.6 ps, offset -10.2 ps | 134.3 ps, offset -10.0 ps |
| tt 10, 49.8 % | -0.06123 V (earlier) | -8.6 ps | -67 aC | 74.8 ps | 73.9 ps, offset -9.3 ps | 75.3 ps, offset -2.7 ps |
| slow_cold nominal, 49.8 % | -0.00615 V (earlier) | +15.4 ps | +168 aC | 145.6 ps | 147.0 ps, offset +12.4 ps | 143.3 ps, offset -11.9 ps |

- In sample 1 the earlier search read the intervals with tapn7 5 ps from its settled value, and the wrap interval from tap7 to tapn0 follows tapn7's lateness about one to one, so its worst interval is 7 ps high.
- In sample 10 the earlier search ended at a control where the settled charge is -67 aC a period, so the zero lies later than its -9.3 ps. The new search's windows at -4.9 ps (-27 aC) and -2.5 ps (+14 aC) put it near -3.3 ps.
- At slow_cold the earlier search ended at a control where the settled charge is +168 aC a period, about 19 ps of tapn7 at the late gain. The new search found the charge changing sign between -11.8 ps (+4 aC) and -14.1 ps (-45 aC). The lock offset at slow_cold is therefore near 12 ps early, not 14.65 ps late.

The earlier search accepts a window within 5 ps of its settled value as quiet, and reads the charge while the line still moves by a few ps a window. The charge lags the lateness by about a window and is flat over 5 to 10 ps in some samples, so the zero it returns can be 5 to 25 ps off, and the worst interval follows the lateness at which it is read.

### Cost

The new search costs what the earlier one did, and the loop benches keep their share of CI.

| Bench | CPU before | CPU after |
|---|---|---|
| phase_spacing | 80 s a tt sample (base.tt30) | unchanged (the new search took 81 s) |
| line_stop | about 12 minutes a corner | unchanged, not run |
| dll_lock | about 10 minutes a corner | unchanged, not run |
| relock | about 8.5 minutes a corner | unchanged, not run |

The lock stage of line_stop, cds and transfer calls the same search through `lock::control`, so the new search is used there too.

## Window charge by Simpson's rule

### What failed

The window charge was read with `meas tran ... integ i(vsense_p)` and the same for vsense_n. During a pump pulse the sense currents ring from one timepoint to the next by about 2 uA at the 20 ps step, and ngspice's integ applies Simpson's rules wherever three or four steps are equal, which weights alternate points by 4 and 2. The result depended on where the ringing fell against the rule's groups. In held tt runs on the nominal sample (scripts/lock_sweep.tcl with the waveforms written out, extracted dll_core, 23 Dec 2026) the window charges read by integ lay 80 to 100 aC above the trapezoidal sum of the same stored points with tapn7 18 to 32 ps late and 30 ps early, and within 25 aC of it between 3 and 7 ps early. The transfer that the note on the lock offset gives as shallow on the early side came from this reading, not from the pump.

### Fix

The deck integrates the mean sense current on a 100 fF capacitor (two current-controlled sources into pump_charge, held at 0 V through the operating point and returned to ground through 1e13 ohm), so the charge uses the simulator's own trapezoidal rule, as the filter capacitors do. A window reads the capacitor's voltage at its two ends with `meas ... find ... at=` and takes their difference times 100 fF. The held sweep with this reading and the runs after it are in the note on the lock offset. The first window of a held tt run took 12.6 CPU-seconds against 8.4 s before, and every later window about 3 s as before.
