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

- The settling ratio comes from power-up windows 2 to 4. The first window settles faster than the rest and is left out.
- Each new control is held for two windows, and the settled lateness is extrapolated from them with that ratio.
- The target is the lateness of zero charge, taken from the last window's lateness and charge with the late or early gain. Beyond 40 ps from ref the target is ref itself. While a window is still more than 5 ps from its settled value, the target of the last quiet window is kept. A new duty starts from the target of the one before, since the pump does not see the duty.
- The control steps by the settled lateness against the target, using a slope of -13 ps per mV that a secant replaces once a step moves tapn7 by 20 ps or more.
- The search ends when the next step would move tapn7 by less than 2 ps and the last window is within 5 ps of its settled value. A duty that needs more than 16 windows, or a control beyond ±0.6 V, ends the bench with an error. The transient stops at 1 us, so a missed stop cannot run on.
- The duty goes into alter with the supply as a number and is read back with `print`. A pulse that did not change is an error.

The sixteen intervals are read from the ref rise of the last window but one, whose edges all fall within the last two windows at the final control, so no extra period is run.

## Figures

phase_spacing --samples 0 at tt (extracted dll_core, 22 Dec 2026) locked in 10 windows at 49.8 % and 8 at 50.2 %, with lock offsets of -12.3 and -8.5 ps. Held for 15 periods at -0.07 V from power-up, the same deck settles to a tapn7 lateness of -5.6 ps and a charge of +67 aC a period, which puts zero charge at about -13 ps with the late gain. With the duty applied, the wrap interval is 528 ps at 49.8 % and 602 ps at 50.2 %, and the worst error at tt without mismatch is 97.2 ps, at 49.8 %.

Under a machine load of about 8 a window costs 3.5 to 4.5 CPU-seconds (about 2.7 s with the machine lightly loaded), and a sample takes 14 to 18 windows for the two duties. The 25 CPU-seconds a sample that a 40-minute budget for 90 samples needs is not reached.
