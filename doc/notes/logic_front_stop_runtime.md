# front_stop ran too long

The first transistor run of front_stop simulated 78 conversions with free-running taps and `tran 20p`, and had not finished after more than ten minutes at tt. ngspice holds the largest step to the print step, so every 20 ps was a timepoint, and the sixteen tap edges in each period forced about 14 more timepoints apiece on top of that. A 200 ns slice took 51 s.

The print step is now 1 ns, which leaves the step to the truncation error and the source breakpoints. The tap sources move only from 2 ns before each stop to 1 ns after it and hold their level elsewhere (`logic::windowed_clock`), so the level at every capture is the one a free-running line would give. The reference keeps running throughout because it clocks the counter.
