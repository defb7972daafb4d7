# Uneven first intervals of the delay line

With ref_buf driving the line through strong inverters (edges of about 50 ps), phase_spacing at tt gave intervals of 562, 684, 590 and 656 ps for the first four phases. A delay cell fed by a sharp edge is faster than one fed by the slow, starved edge of its neighbour, and the error rings down the line. The ref_p and ref_n drivers in ref_buf now use L=0.2, so their edges resemble a cell output at lock, and ref is taken from a replica of that driver through a two-inverter buffer. Driver lengths of 0.3, 0.4 and 0.5 um were also run and gave worse first intervals.

The inverted last tap also drives the PFD input, which made the last interval about 30 ps long. Every other tap now carries a dummy gate load of the same size inside dll_core.

The real sky130_fd_sc_hd__dfrtp_1 loads made one tt sample take about 60 s, most of it in the flops. phase_spacing loads each tap with the two transistors of the flop's D input stage instead. dll_lock and dll_range keep the whole flops.

# Wrap interval under mismatch

phase_spacing at tt with its 30 mismatch samples gave worst errors from 72 to 355 ps, and 6 samples missed 188 ps (the clean-clone sign-off run of 34b32c2 read 355, 250 and 388 ps at tt, slow_cold and fast_hot). Every miss was the wrap interval (tap7 to tapn0), with a standard deviation of about 100 ps over the samples against about 35 ps for the other fifteen intervals. The wrap interval is the only one that compares an edge launched by the rising reference with one launched by the falling reference. The loop aligns tapn7, so the delays of the falling-launched edge are held to half a period, while every error of the rising-launched edge in the eight cells piles up in the wrap interval.

The cell was sized again from a contribution table made by `make contributions` (scripts/line_contributions.tcl). At tt the line runs open loop at the control that locks it, and one transistor of the mid-line cell x4, or of ref_buf, is weakened by one sigma of its threshold, taken from the kit's matching constants. The table gives the change of the wrap interval, of the mid interval (tap3 to tap4) and the largest change of any interval, in ps.

First cut, NMOS inputs at W=0.5 (the kit's nfet_01v8 model scales its threshold draw by the same size factors as its corner shift, which makes a 0.5/0.15 device 44 mV):

| Device | Size (um) | Sigma (mV) | Wrap | Mid | Largest |
|---|---|---|---|---|---|
| x4 M1, shared pull-up source | pfet 8/0.5 | 2.9 | -7.8 | +12.5 | +12.5 |
| x4 M2, shared pull-down sink | nfet 4/0.5 | 2.8 | -4.6 | -4.9 | +8.5 |
| x4 M3, input pfet, out_n | pfet 1.5/0.15 | 12.3 | -2.4 | +1.5 | -2.4 |
| x4 M4, input nfet, out_n | nfet 0.5/0.15 | 44.2 | -24.5 | -6.3 | +27.7 |
| x4 M5, input pfet, out_p | pfet 1.5/0.15 | 12.3 | -2.7 | +1.8 | -2.7 |
| x4 M6, input nfet, out_p | nfet 0.5/0.15 | 44.2 | +2.2 | -1.1 | +28.0 |
| x4 M7 to M10, latch | 0.42/2 | 6.2 to 6.4 | under 1.5 | under 1.6 | under 1.6 |
| x4 M11, M13, tap driver pfets | pfet 1/0.15 | 15.1 | +0.1 | -5.9 | -6.0 |
| x4 M12, M14, tap driver nfets | nfet 0.5/0.15 | 44.2 | under 0.5 | under 1.4 | under 1.5 |
| ref_buf M3n, M5n, line drivers | nfet 0.5/0.2 | 31.6 | +5.8, -5.8 | 0.0, -0.7 | +5.8, -5.8 |
| ref_buf, every other device | | | under 0.8 | under 0.7 | under 2.9 |

The input nfets dominate: each sets its own interval by 28 ps and M4 moves the wrap interval by 25 ps a sigma. Summed over eight cells the table predicts a wrap sigma near 75 ps open loop. M4 and M6 now have W=2, which brings their sigma to 11.2 mV and each contribution to about 6 ps. ref_buf's line drivers M3 and M5 were widened to 1.4/0.7 for the heavier line input, and the table was run again on the new sizes:

| Device | Size (um) | Sigma (mV) | Wrap | Mid | Largest |
|---|---|---|---|---|---|
| x4 M1 | pfet 8/0.5 | 2.9 | -7.4 | +12.5 | +12.5 |
| x4 M2 | nfet 4/0.5 | 2.8 | -6.0 | -7.1 | +11.3 |
| x4 M3 | pfet 1.5/0.15 | 12.3 | -2.0 | +1.4 | +2.5 |
| x4 M4 | nfet 2/0.15 | 11.2 | -5.5 | -2.8 | +6.9 |
| x4 M5 | pfet 1.5/0.15 | 12.3 | -3.6 | +2.6 | -3.6 |
| x4 M6 | nfet 2/0.15 | 11.2 | +1.3 | -1.0 | +7.0 |
| x4 M7 to M10 | 0.42/2 | 6.2 to 6.4 | under 1.3 | under 1.6 | under 1.6 |
| x4 M11, M13 | pfet 1/0.15 | 15.1 | +0.1 | -7.4 | -7.5 |
| x4 M12, M14 | nfet 0.5/0.15 | 44.2 | under 0.4 | under 2.0 | under 2.1 |
| ref_buf M3p, M3n | 1.4/0.2, 0.7/0.2 | 11.1, 21.6 | -2.3, +2.1 | under 0.5 | under 2.7 |
| ref_buf M4n | nfet 0.5/0.15 | 44.2 | +1.1 | 0.0 | -2.4 |
| ref_buf M5p, M5n | 1.4/0.2, 0.7/0.2 | 11.1, 21.6 | +1.2, -0.4 | under 0.5 | under 2.1 |

The root sum of the rows predicts about 34 ps of wrap sigma for the line and about 21 ps for an interval of one cell. The shared starving devices M1 and M2 now lead. Giving them four times the area at L=1 (with the replica's diodes at L=1 too) was run and made the line worse: its larger gate couples each cell's switching onto vbp and vbn, and the intervals drifted by 60 ps along the line. They stay at L=0.5.

The wider inputs load the previous stage more, and the line rings at its start: with no mismatch the intervals at tt are 646, 650, 579, 642, 610, 633, 619 and 630 ps for the first eight, and the wrap interval is 666 ps. Line drivers of 1.0/0.5, 1.2/0.6 and 1.8/0.9 in ref_buf gave a worst systematic error of 72, 49 and 56 ps, and a stronger ref_n inverter (M4 at 0.7/1.4 and 1.0/2.0) left the wrap interval at 666 ps. 1.4/0.7 gave 46 ps and was kept. This systematic part sits in the budget's share for duty cycle and end loading (50 ps).

With the duty ends applied as the loop sees them, the wrap interval at tt with no mismatch came out at 667 and 741 ps for 49.8 % and 50.2 % (phase_spacing --samples 0, schematic), centred about 80 ps long. It is set by how much later the falling reference launches the line than the rising one. The launch by the falling reference is ref_n's rise (M5p) and ref_p's fall (M3n), so those two were widened against their partners: the open-loop table deck gave wrap intervals of 666, 606 and 573 ps with M5p and M3n at 1.4 and 0.7, 2.0 and 0.9, and 2.6 and 1.1 um. That balance was set at tt and did not hold at slow_cold, and ref_buf was rebuilt with identical drivers (note on the launch of the delay line at slow_cold). With 2.3 and 1.0 um, phase_spacing --samples 0 at tt reads:

| Duty | Intervals from ref to tapn7 (ps) | Worst error (ps) | Lock offset (ps) |
|---|---|---|---|
| 49.8 % | 653 659 576 646 609 635 619 629 589 647 584 642 613 633 620 631 | 49.3 | -14.2 |
| 50.2 % | 649 654 571 641 605 630 614 625 661 644 581 638 608 628 615 626 | 53.5 | -10.0 |

The worst systematic error is now the third interval, short by about 50 ps.

These are two recorded attempts at phase_spacing: the first cut and the resized cell. The figures of the resized cell with 30 samples at every corner are in the sign-off run that the README names.
