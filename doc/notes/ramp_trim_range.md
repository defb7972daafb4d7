# Ramp trim range at slow_cold

The first trim bits were made of W=0.5 L=2 units, stacked in series for the lower bits (16 in series for bit 0). At slow_cold the trim current came out 16 % below its typical share while the base current moved by 2 %, because a stack does not track a single L=2 device over corners. The code that gives 312.5 mV/us was 58 at slow_cold, and an ibias 3 % low would have pushed it past 63.

The trim was then taken from two dividers of identical W=4 L=2 units. The first divided 2.5 uA over eight diode units and fed bits 5 and 4, the second divided one of those units over sixteen and fed bits 3 to 0. The code for 312.5 mV/us was 31 at typical, 55 at slow_cold and 11 at fast_hot, and 60 and 8 with ibias 3 % low and high at those corners. That bank was not monotonic and was replaced by equal units on one gate line (note on the ramp trim steps).
