# Right half of the delay cell shorted vdd to vss

The first extraction of dll_core failed LVS with the tapn ports shorted to each other and to the substrate. In the right half of the delay cell every device is the left half's device mirrored, so its drain is the rightmost contact column (index 1) and its source the leftmost (index 0). The script took column 1 as the source in both halves, so the latch and tap-driver drains of the right half (out_p and tapn) were run to the vdd and vss rails. The source column is now chosen per half, and the drains in the right half stay on their own m2 lines.
