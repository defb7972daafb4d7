# Comparator noise and its bench

With a 60 uA first tail, 15 kohm loads and a 0.45 V auto-zero level, the first comparator gave 114 uV at col against 100 uV. The first stage gain was only 6, so the second pair and the single-ended stage added about a quarter of the noise, and the bandwidth reached 21 MHz. The first tail now takes about 72 uA through a W=120 pair (0.53 mS), the loads drop 0.7 V (19 kohm, gain near 8), and the single-ended stage uses long devices. Its output node then sets the bandwidth near 0.5 MHz, and the estimate is 15 uV at typical and 21 uV at fast_hot.

The first noise deck gave the floating summing nodes their DC level through 1 Tohm. The junction leakage of the auto-zero switch pulled the summing node to 0.21 V through that resistance, so the pair sat far from its auto-zero point. The deck now uses 1 Gohm resistors with noisy=0, which hold the auto-zero level and act only below 60 Hz.
