# Reset crossing of the first row

## What failed

The whole-column row at slow_cold read code 4095 for a 150.9 mV step whose ideal code is 772.8, in three runs, while tt and fast_hot converted within 5.2 and 7.9 LSB. The row's deck from the clean-clone run under /tmp/UpCase2 (22 Dec 2026, extracted dll_core, trim 53, drop 0.517 V) was run again with the comparator's nodes, the ramp and the controller's strobes saved.

| Event | Time (ns) |
|---|---|
| first ramp (ramp_run high) | 216 to 376 |
| az low | 536 |
| ramp reset released, reset conversion starts | 596 |
| sp crosses sn | about 840 |
| reset window ends (ramp_run and arm low) | 896 |
| o3 reaches 85 mV | 890 |
| first stop | 1993 (in the signal conversion) |

The reset conversion had no stop, so column_back flagged the reset as missing and gave full scale.

## Cause

The auto-zero is taken with the ramp held at its pedestal, the level the first ramp of the row reaches in 16 counts, so that the reset crossing lands about 160 ns into the reset window. In the row the ramp stood at 78.2 mV at the auto-zero, where 160 ns at the settled slope (0.315 V/us) gives 50.4 mV, and the ramp went on rising after ramp_run fell.

The comparator's inputs had been left floating by the controller until the first row: before it, az was low, and sp stood at -0.49 V from the operating point at power-up. When the row's auto-zero closed, sp slewed up by about 1.2 V and was still settling (0.39 V at 350 ns, 0.70 V at 680 ns in a run without the loop). The ramp node is coupled to sp through Cr and is driven only by a current source, so sp's settling went into the ramp's level, during the first ramp and after it. The extra 28 mV delayed the reset crossing by about 85 ns, and with the comparator's 50 ns decision at slow_cold the stop fell after the window.

A first attempt lengthened the row's lock wait (8 to 40 cycles) in the belief that ramp_gen's current was still settling from the trim change. The controller applied the trim only one cycle before the row, so the row moved with it, and the row still read 4095 (`signoff sim signoff/haytap.toml cds --corner slow_cold --out build/runs/cds.slow_cold.w40`, 22 Dec 2026).

The span conversions of the trim search did not see it, because their auto-zero is closed from the operating point on. In the product the first conversion after power-up, a reset or an idle time would see it too.

## Fix

haytap_ctrl keeps az closed whenever it is not in a row (reset value 1), so the comparator's inputs are held at their auto-zero level before the first row and between rows. It also applies the trim at the start of the lock wait instead of at its end, so that ramp_gen's current settles during the wait. The row's logic image keeps a lock wait of 24 cycles, so the comparator settles from power-up before the row starts.

The same slow_cold deck without the loop (ref driven directly, taps low, 22 Dec 2026) then held the pedestal at 44.6 mV through the auto-zero, and the reset stop came 203 ns after the ramp start, against 214 ns in the span conversions.

The whole slow_cold row then read code 765 against an ideal of 770.98 (150.58 mV), 5.98 LSB, starting 10 ps and ending 30 ps from lock (`signoff sim signoff/haytap.toml cds --corner slow_cold --out build/runs/cds.slow_cold.az`, 23 Dec 2026, extracted dll_core).

The col step at the start of a row still disturbs sp during the auto-zero. A row that follows a bright one steps col by up to 0.8 V, so the pedestal and the reset crossing move with the previous row. At slow_cold the settled reset crossing and decision take about 210 ns of the 300 ns window.
