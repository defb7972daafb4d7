# Duty cycle of ref_clk and the wrap interval

The falling edge of the line input launches the edge that is compared with the next rising edge of ref, so a duty error at the line input lands twice on the interval from tap7 to tapn0. phase_spacing was run at tt with no mismatch and ref_clk at 49.5 % and 50.5 %. The wrap interval came out at 512 ps and 713 ps, and the worst error was 112.5 ps. That leaves 75 ps for mismatch and lock error against 188 ps, so a ±0.5 % duty tolerance does not fit the budget.

At 49.8 % and 50.2 % the same run gives a wrap of 573 ps and 653 ps and a worst error of 52.4 ps, which leaves 135 ps for mismatch and lock error. The two wrap intervals differ by 80 ps, twice the 40 ps step in high time, so ref_buf passes the duty error on without adding to it. ref_clk is therefore specified at 50 ± 0.2 % duty, and phase_spacing runs at both ends of that range. A duty corrector in ref_buf would allow a wider tolerance and has not been built.
