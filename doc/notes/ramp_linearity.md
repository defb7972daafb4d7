# Ramp slope change over the swing

The first ramp generator changed its slope by 0.58 % between 0.05 and 0.95 V at typical, against 0.2 %. Its cascode gate was set so the mirror sources had only 0.3 V across them, close to their 0.21 V saturation voltage, and the cascode node moved by 10 mV over the swing. A weaker bias diode (Mcb4, W=1 L=6) now leaves about 0.5 V across the sources, and a long cascode (W=16 L=2) keeps the error of the source alone near 0.06 %.

The next limit was the steering switch. A transmission gate between the cascode and the ramp had a high-resistance crossover near 0.8 V at slow_cold, and the charge taken by its drain node showed as a 0.2 % dip in one window. Widening it with low-threshold devices removed the dip, but the PMOS channel then formed along the swing and added about 24 fF to the ramp, a 0.36 % change. The steering now sits ahead of the cascode (Mrun, Mdmp), and a copy of the cascode (Mcasd) holds the source node at its running level while the current is dumped. Only the cascode drain and the reset switch remain on the ramp.

The remaining change, 0.15 % at slow_cold, comes mostly from the comparator load: its summing node rises about 0.45 V over the swing and the input pair's gate capacitance falls as it turns off.

The first ramp deck also measured its 0.15 V crossing on the falling edge of the reset at 12 ns, because the ramp starts from an undefined level. Every crossing is now taken after 250 ns, once the ramp runs.
