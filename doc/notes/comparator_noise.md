# Comparator noise and its bench

With a 60 uA first tail, 15 kohm loads and a 0.45 V auto-zero level, the first comparator gave 114 uV at col against 100 uV. The first stage gain was only 6, so the second pair and the single-ended stage added about a quarter of the noise, and the bandwidth reached 21 MHz. The first tail now takes about 72 uA through a W=120 pair (0.53 mS), the loads drop 0.7 V (19 kohm, gain near 8), and the single-ended stage uses long devices. Its output node then sets the bandwidth near 0.5 MHz, and the estimate is 15 uV at typical and 21 uV at fast_hot.

The first noise deck gave the floating summing nodes their DC level through 1 Tohm. The junction leakage of the auto-zero switch pulled the summing node to 0.21 V through that resistance, so the pair sat far from its auto-zero point. The deck now uses 1 Gohm resistors with noisy=0, which hold the auto-zero level and act only below 60 Hz.

## Referral at o2

The bench first integrated the output noise at o3 and divided it by the gain to o3. The single-ended stage puts a pole near 0.5 MHz at o3, so the figure read 15 to 21 uV, but in a conversion o3 slews from a rail and that pole does not filter the noise that reaches the decision. The estimate could not have failed if the front end's noise had doubled. Referred at o2 with the same .noise run, the comparator as it stood gave 78.6, 61.1 and 110.0 uV at tt, slow_cold and fast_hot (comparator_noise with the o2 referral on the earlier schematic), with a noise bandwidth of 16 to 22 MHz set by the 20 MHz pole at o1.

The bench now refers the figure to o2, the last stage that stays linear through the decision. In a transient of the comparator_delay deck at a 0.8 V pixel level with o2 saved (schematic, all three corners), o2's differential voltage at the stop edge is 0.13 to 0.19 V past its crossing against a swing of 0.74 to 1.35 V, and o1 is within 70 mV of its crossing. The bandwidth that the measured delay implies, 1/(4 × delay), is 3.3 to 3.4 MHz and is smaller than o2's, so o2 gives the larger figure.

Two MIM capacitors of 7 by 7 um, turned round against each other, now sit across o2 (about 0.2 pF). With the 93 kohm loads they set a band-limiting pole in the linear second stage, outside the auto-zero loop, so the auto-zero phase margin does not move. The first pair still makes about three quarters of the noise, and the second pair and the poly loads most of the rest. Current and input capacitance are unchanged.

| Figure (schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| comparator_noise at o2 (uV at col) | 44.0 | 34.0 | 61.4 |
| noise bandwidth at o2 (MHz) | 6.6 | 5.4 | 8.5 |
| gain from col to o2 | 20.4 | 26.6 | 12.6 |
| comparator delay (ns) | 73.4 to 73.5 | 76.4 to 76.5 | 73.3 to 73.4 |
| comparator_delay_spread (ps) | 63 | 99 | 99 |
| az_phase_margin (deg) | 101.2 | 98.9 | 103.6 |
| comparator power (uW) | 172 | 150 | 195 |

The delay grew by about 24, 30 and 18 ns at tt, slow_cold and fast_hot. The stop of the reset conversion therefore comes near count 24 of its 32-count window. The delay is common to both conversions and cancels in S − R.
