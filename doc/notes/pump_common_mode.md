# Common-mode return of the pump

The common mode of vcp and vcn is held at the pump's reference (vref, 5/9 of vdd) by the pulse loop. The pulse loop senses both outputs against vref in the pairs MC3 to MC6, and the diode MC7 sets the gates of the sources MP1 and MP2 through cmfb. Its correction reaches the filter only while up or dn is high, because every source and tail is parked on the dummy node between pulses (note on the pump idle current). A corrector (cell pump_corrector, MR1 to MR19) was built to sense the same common mode and connect to both filter nodes all the time. It took nbias and vref from charge_pump, which had them as ports. The corrector was taken out again, because with the resized pfd dll_lock at tt did not settle (last section), so the pulse loop alone holds the common mode in the design.

## Slow return after a stopped reference

relock_phase_error was 59 ps at slow_cold before the 15 uA dummy follower and 49 ps after it (note on the lock offset). The relock deck was run at slow_cold with vcp, vcn, up, dn, cmfb, the dummy node and vref saved (`signoff sim` of benches/relock.sp with those saves added, 23 Dec 2026, extracted dll_core, run build/runs/probe0.slow_cold). It gave the same 49 ps. Each value below is the mean over the 10 ns before the time given.

| Time (us) | 0.45 | 0.60 | 0.70 | 0.80 | 1.00 | 1.20 | 1.45 | 1.70 |
|---|---|---|---|---|---|---|---|---|
| Common mode (V) | 0.854 | 0.802 | 0.768 | 0.786 | 0.800 | 0.812 | 0.826 | 0.838 |
| vcp - vcn (mV) | -1708 | -968 | -387 | 48 | 50 | 42 | 32 | 25 |
| Dummy node (V) | 0.913 | 0.893 | 0.941 | 0.981 | 0.976 | 0.972 | 0.966 | 0.962 |

vref stays at 0.95 V. During the stop dn is high throughout, vcp is at 0 V and vcn at 1.71 V, so the common mode is set by the rails. From the return to 0.75 us up is high for 62 % of each period, and cmfb does not move (0.885 V). The sense pairs cannot follow outputs that far from vref (MC3 is off and MC5 takes its whole tail, which leaves the current in MC7 unchanged). The common mode falls by a further 85 mV in that time because the sources deliver less than the tails. Once the pair is back near lock, up and dn are both high for 6 % of the period (the reset pulse), and the common mode rises with a time constant of about 2.4 us. The difference of the pair falls as the common mode rises, and the loop trails that change through the window.

The sources deliver less than the tails at slow_cold (9.95 against 12.0 uA with the common mode held at vref, note on the lock offset), so the pulse loop settles below vref. This is also the 50 mV low common mode at the end of dll_lock at slow_cold (note on the loop lock). A low common mode makes it worse, because the common-mode tails MC1 and MC2 then leave saturation. With the common mode at 0.82 V (cp_loop with no pulse, `--schematic`, slow_cold) the sense devices need 0.82 V of gate-source voltage, which leaves 0.13 V on the tails against a saturation voltage of 0.17 V, and each tail carries 3.76 uA of its 5 uA.

## Correction rate needed

An ideal corrector was added to the same deck, with the current G (vref - (vcp + vcn)/2), limited to a maximum current, injected into each filter node. With G = 8 uA/V and 1 uA, relock gave 16 ps, and the common mode reached 0.942 V at 1.45 us (run build/runs/ideal_a.slow_cold). With G = 3 uA/V and 0.5 uA it gave 34 ps and 0.908 V (build/runs/ideal_b.slow_cold). The pulse loop alone gives about 2 uA/V averaged over a period (6 % of about 37 uA/V). A corrector therefore needs several uA/V and close to 1 uA in each direction. A slower correction is worse than none, because it moves the common mode through the window (second attempt below).

## Attempts

| Attempt | Change | relock, slow_cold | Run |
|---|---|---|---|
| 1 | dummy follower tail from 5 to 15 uA | 59 to 49 ps | note on the lock offset |
| 2 | corrector with fixed 0.37 uA sources, about 7 uA/V | 74 ps (24 ps at tt) | build/runs/probe1.slow_cold, build/runs/relock1.tt |
| 3 | corrector with fixed 1.08 uA sources, about 8 uA/V, faster diode | 25 ps | build/runs/probe2.slow_cold |

In the second attempt the corrector could source only 0.37 uA, and it pulled the common mode up at its slew rate of about 0.17 V/us through the whole window (0.797 V at 0.9 us, 0.893 V at 1.45 us, 0.927 V at 1.7 us). The loop trailed a faster drift than before and the error grew. In the third attempt the common mode is 0.847 V at 1.0 us, 0.911 V at 1.2 us and 0.933 V from 1.45 us on, and it has settled before the window.

## Corrector

Two NMOS pairs (MR3 to MR6, each on a 4.6 uA tail) compare vcp and vcn with vref. The current of the input sides is folded by MR7 and MR8 into the diode MR9, which drives the two sinks MR10 to MR13, one from each filter node. Two fixed PMOS sources MR16 to MR19, biased from nbias through MR14 and MR15, feed the nodes. At balance each sink and each source carries about 1.08 uA at slow_cold, and a common mode above vref raises the sinks. The corrector gives about 8 uA/V into each node at slow_cold and can source or sink about 1 uA.

Its mismatch acts for the whole period, like the standing current of the first cascoded pump (note on the pump idle current), where 125 nA into vcp moved the lock by about 80 ps. Only the two sinks and the two sources decide the difference between the nodes. The pairs, the fold and the diode are shared, so their errors move the common mode only. Each sink and source is therefore two long devices in series. The table gives one sigma from the kit's matching constants (benches/lib/mismatch.tcl), with gm/Id from the operating point at slow_cold.

| Devices | Size (um) | Threshold sigma (mV) | gm/Id (1/V) | Current sigma at 1.08 uA (nA) |
|---|---|---|---|---|
| sink MR10 and MR11 (vcp), MR12 and MR13 (vcn) | nfet 2.4/20, two in series | 0.36 | about 6 | 2.4 |
| source MR16 and MR17 (vcp), MR18 and MR19 (vcn) | pfet 16/20, two in series | 0.23 | about 10 | 2.3 |

One sigma of the difference between the currents into vcp and vcn is about 4.7 nA, which is worth about 3 ps of lock offset. MR9 is a single device (L=10), because its gate capacitance and that of the sinks set the corrector's second pole, and its error is common to both nodes.

pump_corrector is a cell of its own, and every deck places it after dll_core. ngspice draws the mismatch of each device in the order of the flattened deck, so devices added inside charge_pump move the draws of every dll_core device in each sample. With the corrector inside charge_pump, the first slow_cold sample of phase_spacing read worst_error_ps = 192.2 (row limit 188 ps), a new line rather than a change of the design.

The corrector's loop is closed all the time, so cp_loop now also breaks it at Vcorrector, in every pulse state and with no pulse (state 0), and reports the worst margin of both loops. The margin of the corrector falls as its gain rises. The first corrector with 4 um inputs and a stacked diode gave 44 to 54 degrees with no pulse, and the final W=1 inputs and single diode give 69.5 degrees at slow_cold and 62.9 degrees at fast_hot. With a pulse high the pulse loop dominates and the corrector's loop stays below 0 dB.

## Figures

The runs below are `signoff sim signoff/haytap.toml BENCH --corner CORNER --out build/runs/FOLDER` on 23 Dec 2026, with the extracted dll_core and the schematics of the other blocks. relock at slow_cold comes from the relock deck with the saves added (scratch configuration, same corners and cells). The relock, cp_loop at slow_cold and fast_hot and dll_lock at slow_cold runs were made with the corrector still inside charge_pump (commit b50a2e9). The circuit is the same, and only the order of the devices in the deck differs.

| Bench, corner | Figure | Before | With the corrector | Run folder |
|---|---|---|---|---|
| relock, tt | phase_error_ps | 20 | 14 | relock3.tt |
| relock, slow_cold | phase_error_ps | 49 | 25 | probe2.slow_cold |
| relock, fast_hot | phase_error_ps | 2 | 5 | relock2.fast_hot |
| cp_loop, tt | phase_margin_deg | 75.0 | 66.5 (corrector, no pulse) | cp5.tt |
| cp_loop, slow_cold | phase_margin_deg | 79.4 | 69.5 (corrector, no pulse) | cp4.slow_cold |
| cp_loop, fast_hot | phase_margin_deg | 71.3 | 62.9 (corrector, no pulse) | cp4.fast_hot |
| dll_lock, slow_cold | phase_error_ps | 40 | 16 | dll_lock.slow_cold |
| dll_lock, slow_cold | lock_time_us | 2.87 | 0.48 | dll_lock.slow_cold |
| dll_lock, slow_cold | dll_power_uw | 555 | 561 | dll_lock.slow_cold |
| dll_lock, tt | phase_error_ps | 5 | 16 | dll_lock.tt |
| phase_spacing, slow_cold, 30 samples | lock_offset_ps, worst | 35.99 (sample 14) | 35.75 (sample 14, late) | ps.slow_cold |
| phase_spacing, slow_cold, 30 samples | lock_offset_signed_ps, sigma | 20.3 | 20.3 | ps.slow_cold |
| phase_spacing, slow_cold, 30 samples | worst_error_ps, worst | 186.78 (sample 11) | 186.70 (sample 11) | ps.slow_cold |

The pulse loop's own worst margin is 72.7, 78.6 and 67.8 degrees at tt, slow_cold and fast_hot, and the worst margin of cp_loop is now the corrector's with no pulse high. At fast_hot it is 2.9 degrees above the row's limit, so a faster corrector needs a smaller sink area or a higher diode current first. dll_lock at tt reads 16 ps against 5 ps before, which is the spread of this row between runs with different step histories (note on the loop lock). In phase_spacing at slow_cold (`-j 1`) each sample's lock offset moved by 4.3 ps or less against the run before the corrector, and its worst_error_ps by 1.5 ps or less. The crossings have not been run with the corrector.

## Taken out with the resized pfd

The corrector was merged together with the resized pfd flops and the new charge reading of the lock search (note on the lock offset), which no run had held together. In the clean-clone `.ci/run` of that merge (23 Dec 2026, extracted dll_core, stopped once dll_lock had finished), dll_lock at tt read 78 ps against its 40 ps limit, with 16 ps at slow_cold and 37 ps at fast_hot. At tt tapn7 stood at -7 ps from 2.0 to 2.7 us, and the common mode of vcp and vcn at 0.813 V, 0.19 V below the pump's 1.0 V reference. From 2.76 us the common mode moved by 25 mV within 0.3 us, and the error ran out to -78 ps by 3.48 us, the end of the run. So the two common-mode loops did not settle at tt. The corrector does not hold the common mode at vref there, and some internal node of the corrector or of the pulse loop is still moving at 3 us.

The corrector is taken out of the design, charge_pump returns to its ports without nbias and vref, and relock_phase_error stays in `signoff/pending` with the three attempts above. A corrector that comes back needs dll_lock at every corner run with the pfd it will meet, run to well past 3.5 us, and its own loop's slow nodes traced (the series sinks of 20 um length and the diode MR9 of 10 um).
