# Comparator gain at fast_hot

With both preamplifier loads dropping 0.55 V, the gain from the summing node to the single-ended output was 59.5 dB at fast_hot against 60 dB. The low poly resistance and the lower gm over current at 85 C each took about 1.5 dB. The loads now drop 0.7 V (R1 19 kohm, R2 93 kohm) and the second pair is twice as wide, which gives 63 dB at fast_hot and 71 dB at typical. The first tail keeps about 0.48 V across it at slow_cold with the higher input level.
