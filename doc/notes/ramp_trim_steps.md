# Ramp trim steps

The ramp trim was not monotonic. With the slope measured at every code over a 0.6 V span, the step between neighbouring codes ranged from -1.28 to 0.78 % at tt, -0.54 to 0.71 % at slow_cold and -2.51 to 0.89 % at fast_hot, against a nominal 0.625 %. The negative steps fell at the carries 15 to 16, 31 to 32 and 47 to 48, and the binary search could stop up to 0.9 % short of the nominal slope.

Bits 0 to 3 came from a second divider, one unit of the first divider shared over sixteen diode units of about 20 nA each, in weak inversion. Neither the feed mirror nor the bit copies ran at their references' drain voltages: the bit units drained at cs, the diodes at their own gates, and the nfet mirror's two sides at different levels. Each low bit weighed about 1.25 times its share, and the excess was lost at every carry into bit 4 or 5.

## Fix

Every current of the trim bank is now a copy of one pfet_01v8 unit, W=0.5 L=8, on a single gate line vg. The base is 128 units, bit k is 2^k units, and 132 reference units carry the 2.5 uA feed. The base drains at cs directly, and bit k through a switch of 2^k unit switches (W=0.42 L=0.5), so every bit's switch drops the same 1 mV or so at its unit current. The reference units drain through copies of Mrun and Mcas scaled to the reference current, and the copy of Mcas has its drain on vg. The reference units therefore run at the drain voltage of the output units (within 2 mV at every corner), and code 32 is 160/132 of the feed.

The regular-threshold pfet was chosen for the units because its gate-source voltage (0.87 to 1.06 V over the corners) leaves the cascode copy on vg in saturation, and because its threshold mismatch coefficient is about half that of the low-threshold device.

The first cut also gave the base and the reference closed switch copies of unit size, one switch unit per source unit. Their channels put about 0.3 pF on cs, and because cs moves by a few mV near the top of the swing, the slope change over the swing rose to 0.204 % at fast_hot_low and 0.197 % at slow_hot against 0.115 and 0.140 % before. Those copies were taken out. A single minimum switch for every bit was also tried; it dropped 40 mV at bit 5 at slow_cold and narrowed the step from 31 to 32 to 0.612 %, so each bit keeps one switch unit per source unit.

The reference count sets where the search lands. With 134 units the search stopped at 32, 56 and 10 at tt, slow_cold and fast_hot, and at 61 and 7 with ibias 3 % low at slow_cold and 3 % high at fast_hot. With 132 units it stops at 30, 53 and 8, and at 58 and 4 with ibias 3 % off, which leaves at least four codes at each end of the range.

## Matching

Unit size was chosen from a contribution table at tt. The gate of one group of units was moved by its own threshold sigma (5.856 mV um over the square root of its area), and the steps were read from operating points of the charging current into a node held at 0.5 V, at every code.

| Group | Units | Sigma (mV) | Smallest step (%) | Largest step (%) |
|---|---|---|---|---|
| none | | | 0.6239 | 0.6245 |
| reference | 132 | 0.26 | 0.6238 | 0.6244 |
| base | 128 | 0.26 | 0.6260 | 0.6267 |
| bit 5 | 32 | 0.52 | 0.4825 (31 to 32) | 0.6254 |
| bit 4 | 16 | 0.73 | 0.5245 | 0.7240 (31 to 32) |
| bit 3 | 8 | 1.04 | 0.5530 | 0.6954 |
| bit 2 | 4 | 1.46 | 0.5710 | 0.6775 |
| bit 1 | 2 | 2.07 | 0.5867 | 0.6614 |
| bit 0 | 1 | 2.93 | 0.5982 | 0.6499 |

The table was taken on the final netlist. Bits 5 and 4 contribute most, and because every bit must stay built of the same unit, the lever is the unit's area. Summed in quadrature, the step from 31 to 32 has a sigma of 0.20 % (0.32 LSB of trim). A unit of twice the area (W=1 L=8) gives 0.23 LSB, but in the first cut its gate line settled to 0.1 % of the final current only 4.2 us after the supply rose at slow_cold, against 2.3 us for W=0.5 L=8 and a 4 us lock wait ahead of the first conversion. On the final netlist the W=0.5 L=8 line settles to 0.1 % in 2.41, 2.44 and 2.18 us at tt, slow_cold and fast_hot (supply ramped from 50 to 250 ns, code 32 into a node held at 0.5 V). The smaller unit was kept.

## Results

`signoff sim signoff/haytap.toml ramp` at each corner (23 Dec 2026, schematic):

| Corner | Smallest step (%) | Largest step (%) | Code 0, code 63 (% of code 32) | Slope change (%) |
|---|---|---|---|---|
| tt | 0.6237 | 0.6243 | -20.0, +19.3 | 0.095 |
| slow_cold | 0.6235 | 0.6243 | -20.0, +19.3 | 0.122 |
| fast_hot | 0.6238 | 0.6243 | -20.0, +19.3 | 0.096 |

Code 63 sits 19.4 % above code 32 by construction (63 steps of 0.625 %). The slope change over the swing at code 32 was 0.094, 0.148 and 0.081 % with the old trim bank. The ramp generator draws 42.0, 39.5 and 44.8 uW, against 43.5 uW at tt before.

The whole-column rows with the plain binary search, `signoff sim` of cds at each corner and of transfer at tt (23 Dec 2026, extracted dll_core):

| Corner | Trim | Span code | Code, ideal | cds_step (LSB) | Before |
|---|---|---|---|---|---|
| tt | 30 | 3074.2 | 768, 773.84 | 5.837 | 8.011 |
| slow_cold | 53 | 3076.6 | 766, 770.86 | 4.857 | 5.949 |
| fast_hot | 8 | 3091.2 | 775, 774.55 | 0.446 | 8.861 |

transfer at tt reads 5.407 LSB worst (dark -44 against -41.27, bright 784 against 789.41) and 0.8537 mW. The "before" figures come from the old trim bank with the search that stepped to the nearer neighbour. The trim search with ibias 3 % low at slow_cold and 3 % high at fast_hot (`signoff sim benches/crossings.toml trim_search`) stops at 58 and 4 (note on the crossings).
