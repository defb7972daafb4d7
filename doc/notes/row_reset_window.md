# Reset crossing of the slow_cold row

## What failed

The whole-column row at slow_cold read code 4095 for a 150.9 mV step whose ideal code is 772.8, in two runs, while tt and fast_hot converted within 5.2 and 7.9 LSB. The row's deck from the clean-clone run under /tmp/UpCase2 (22 Dec 2026, extracted dll_core, trim 53, drop 0.517 V) was run again with the comparator's nodes, the ramp and the controller's strobes saved.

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

The auto-zero is taken with the ramp at the end of the first ramp, so that the reset crossing lands about 160 ns into the reset window. In the row the ramp stood at 78.2 mV at the auto-zero, where 160 ns at the settled slope (0.315 V/us) gives 50.4 mV. The ramp ran at 0.62 V/us at the start of the first ramp and fell to 0.35 V/us by its end: ramp_gen's current was still settling from the trim that the controller loads at reset release (30 ns), with a time constant of about 65 ns at slow_cold. The extra 28 mV delayed the reset crossing by about 85 ns, and with the comparator's 50 ns decision at slow_cold the stop fell after the window.

The span conversions of the trim search did not see it, because their trim is held from the operating point on. In the product the trim is loaded about 4 us (the controller's lock wait) before the calibration and the first row, so the ramp has long settled. The row's logic image shortens the lock wait to 8 cycles because the row starts from a locked loop, and that also cut the ramp's settling.

CDS cancels a shift of the auto-zero level only while both crossings stay inside their windows. At slow_cold the settled reset crossing and decision take about 214 ns of the 300 ns window (span conversions of the same run), which leaves about 85 ns for the ramp's level at the auto-zero.

## Fix

The row's logic image keeps a lock wait of 40 cycles instead of 8, so the first ramp starts 320 ns later, about 7 time constants after the trim load. The row ends 320 ns later too (4.47 us) and the pixel step deck runs to 4.5 us.

The settling of the ramp after a trim change matters again for the start-up calibration, which changes the trim between span conversions.
