# Launch of the delay line at slow_cold

phase_spacing met its row at slow_cold on its own 30 draws by 3.5 ps (184.5 ps), but a second fixed set of 30 draws (seeds moved by 1000) read up to 207.25 ps, with 3 samples above 188 ps. With no mismatch the worst error was already 143 ps at slow_cold, against 102.8 and 103.1 ps at tt and fast_hot, and it was the interval from ref to tap0 (765 to 768 ps) that missed.

## Cause

The delay cell is pseudo-differential: out_n is driven by in_p and out_p by in_n, and the two sides meet only through a weak cross pair (0.42/2 um). A tap follows the rising edge of one line input, so tap0 follows ref_p's rise and tapn0 follows ref_n's rise, and from cell to cell the two sides swap. A skew between ref_p and ref_n at the line input therefore lands on the first interval and rings down the line as alternating intervals.

ref_buf built its two outputs from paths of different make. ref_p came from the shared input inverter, a pass gate and the driver M3, and ref_n from the shared input inverter, a second inverter and the driver M5, with M5p and M3n widened against their partners to balance the launches at tt. Held open loop at the control where the loop locks, with ref_clk at 50 %, the single-ended edges at the line input were (ps after the ref_clk edge that launches them):

| Corner | ref_p rise | ref_n fall | ref_p fall | ref_n rise | ref to ref_p rise |
|---|---|---|---|---|---|
| tt | 323 | 247 | 209 | 264 | 60 |
| slow_cold | 418 | 282 | 251 | 341 | 87 |
| fast_hot | 259 | 227 | 183 | 211 | 40 |

At slow_cold ref_p rose 136 ps after ref_n fell, and ref_n rose 90 ps after ref_p fell. The differential crossings alone were within 20 ps of ref and 42 ps apart between the two launches at every corner, so a bench that reads only the crossing does not see the fault. The first cell, fed by the late and slow rise of ref_p, took 76 ps longer than the cells after it, and ref led that rise by 87 ps, which together made the first interval 163 ps long.

## Fix

ref_buf now makes ref_p and ref_n with two identical drivers (M3 and M5, 1.8/1.2 um at L=0.2) fed by complementary nodes: a from an input inverter and b from a pass gate, joined by a small cross pair. A strong cross pair (M6, M7, 2.4/0.15 um) between ref_p and ref_n makes the two outputs switch together, so each launch is one rise and one fall of the same pair of drivers. ref is taken from a replica of both drivers and of the strong cross pair, loaded like the line input, through the two-inverter buffer, so it keeps time with the line input over the corners.

## Attempts

Each variant was run with `signoff sim signoff/haytap.toml phase_spacing --samples 0` at the corners named (23 Dec 2026, extracted dll_core), worst error of the two ref_clk duty limits in ps:

| Variant | tt | slow_cold | fast_hot |
|---|---|---|---|
| inverter and pass gate split, identical drivers 1.4/0.7 um, weak output pair | 66.7 | 162.5 | 74.0 |
| the same with drivers at L=0.15 (1.4/0.7 and 2/1 um) | | 109.8, 77.4 | |
| drivers 2/1 um at L=0.2 | | 101.9 | |
| output pair 0.42/0.5 um, 0.42/0.15 um and 0.84/0.15 um, drivers 2 to 2.4 um | 89.9 to 95.8 | 48.0 to 56.8 | 91.0 to 96.3 |
| output pair 1.2 and 1.8 um | 84.9, 68.3 | 46.3, 39.8 | 85.7, 79.6 |
| output pair 2.4 um, 3.2 um | 54.3, 122.3 | 91.4, 138.6 | 65.3, 128.8 |
| replica of the output pair in the ref path, replica drivers 2.6 to 4 um | 76.8 to 111.2 | 46.7 to 85.4 | 69.6 to 108.7 |
| the same with drivers 1.8 to 2.1 um and input inverter pfet 2.4 to 2.7 um | 44.4 to 56.1 | 51.1 to 68.8 | 57.6 to 63.5 |

The last line's variant with a 2.7 um input pfet, 1.8/1.2 um drivers and 3/2 um replica drivers (56.1, 51.1 and 60.5 ps) was kept. Drivers fast enough to flatten the first interval at slow_cold made the first cell fast and the second interval long at tt and fast_hot, and an output pair stronger than 2.4 um delayed the launch against ref.

## Results

The rows come from run G, `.ci/run` in a clean clone of 915530e (24 Dec 2026, extracted dll_core), and phase_nominal from `signoff sim signoff/haytap.toml phase_nominal` in that clone on the same day. The figures before the rebuild come from the clean-clone sign-off run F for the loop rows, from `signoff sim` of 23 Dec 2026 for phase_nominal and the second set, and from the cds runs in the note on the ramp trim steps:

| Row | tt | slow_cold | fast_hot | Before |
|---|---|---|---|---|
| phase_nominal, worst error (ps) | 61.8 | 45.6 | 59.0 | 102.8, 143.0, 103.1 |
| phase_spacing, worst of 30 samples (ps) | 135.6 | 126.8 | 144.1 | 165.91, 184.5, 159.7 |
| phase_spacing_second_set, worst of 30 samples (ps) | | 130.7 | | 207.25 |
| lock_offset, worst of 30 samples (ps) | 23.51 | 26.93 | 19.74 | 18.69, 29.13, 23.05 |
| lock_phase_error (ps) | 37 | 21 | 5 | 7, 18, 6 |
| relock_phase_error (ps) | 19 | 46 | 1 | 20, 47, 4 |
| line_slowest (ns) | 8.97 | 10.50 | 7.79 | 8.96, 10.51, 7.79 |
| line_stop_codes | 0 | 0 | 0 | 0, 0, 0 |
| cds_step (LSB) | 5.868 | 5.308 | 0.19 | 5.837, 4.857, 0.446 |
| transfer_typical (LSB), power (mW) | 5.484, 0.8905 | | | 5.407, 0.8537 |

An earlier `signoff sim` of the rebuilt cell on 23 Dec 2026 read the intervals within 6 ps of those below but lock_phase_error 12 ps at tt, and the difference was not traced. Run G and a repeat of dll_lock at tt in its clone read 37 ps, with tapn7 35 to 37 ps ahead of ref from 3.0 to 3.5 us, while phase_nominal puts the point of no net pump charge at tt 6.4 ps early (the worse of the two duty limits). Why the closed loop settles that far from it was not traced either.

With no mismatch the intervals from ref to tapn7 now read, at ref_clk duty 49.8 and 50.2 %:

| Corner | Intervals (ps) |
|---|---|
| tt | 627 669 610 652 609 624 600 606 563 613 598 637 628 650 650 657; 624 663 606 647 605 620 596 601 635 608 596 631 624 645 645 652 |
| slow_cold | 649 631 627 632 615 615 603 604 600 593 623 622 638 638 651 642; 647 625 624 627 612 611 599 598 671 588 621 616 634 633 647 636 |
| fast_hot | 629 684 607 649 611 620 599 599 566 621 587 634 628 649 653 664; 626 678 602 644 607 615 594 594 639 616 584 630 623 644 648 659 |

The rebuilt ref_buf draws about 37 uW more at tt, mostly in the strong cross pair and its replica. At the crossings, phase_nominal reads 56.6 to 95.4 ps, the worst at fast_hot_low (note on the crossings). The largest remaining systematic errors are the second interval at tt and fast_hot (up to 684 ps) and the wrap interval at the duty limits (563 to 671 ps), which moves by about twice the 40 ps step in high time between the two limits. relock_phase_error at slow_cold stays above its limit, 46 ps against 47 ps before, for the reason in the note on the common-mode return of the pump.
