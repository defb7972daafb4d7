# Delay line too slow at the fast end (slow_cold)

The first cut of delay_cell had starving devices of W=4 L=1 (PMOS) and W=2 L=1 (NMOS), mirrored 2 to 1 from the replica diodes. dll_range at slow_cold gave fastest_ns = 4.22 against the 3.6 ns budget. At the full replica current the starving PMOS needed about 1 V of overdrive, so it sat in triode and no longer set the current. The starving devices were widened to W=8 L=0.5 and W=4 L=0.5, and the replica diodes to W=2 and W=1 at L=0.5, which keeps the 4 to 1 mirror ratio. The fastest line is now 2.10 ns at slow_cold.

A later change that widened the latch PMOS to W=1 (to even out the rise and fall of the internal nodes) made the floor delay 13.4 ns at tt, close to the 15 ns bound at slow_cold. It was taken back to W=0.42, and the input PMOS was widened to W=1.5 instead.
