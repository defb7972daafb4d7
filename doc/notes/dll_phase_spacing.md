# Uneven first intervals of the delay line

With ref_buf driving the line through strong inverters (edges of about 50 ps), phase_spacing at tt gave intervals of 562, 684, 590 and 656 ps for the first four phases. A delay cell fed by a sharp edge is faster than one fed by the slow, starved edge of its neighbour, and the error rings down the line. The ref_p and ref_n drivers in ref_buf now use L=0.2, so their edges resemble a cell output at lock, and ref is taken from a replica of that driver through a two-inverter buffer. Driver lengths of 0.3, 0.4 and 0.5 um were also run and gave worse first intervals.

The inverted last tap also drives the PFD input, which made the last interval about 30 ps long. Every other tap now carries a dummy gate load of the same size inside dll_core.

The real sky130_fd_sc_hd__dfrtp_1 loads made one tt sample take about 60 s, most of it in the flops. phase_spacing loads each tap with the two transistors of the flop's D input stage instead. dll_lock and dll_range keep the whole flops.

# Wrap interval under mismatch

phase_spacing at tt with its 30 mismatch samples gave worst errors from 72 to 355 ps, and 6 samples missed 188 ps. Every miss was the wrap interval (tap7 to tapn0), which came out as short as 270 ps, while the other fifteen intervals stayed within about 110 ps of 625 ps. The wrap interval is the only one that compares an edge launched by the rising reference with one launched by the falling reference, so it carries the difference between the two polarities summed over all eight cells. In each cell the two polarities pass through different halves (M3 and M4 against M5 and M6, M7 and M8 against M9 and M10, M11 and M12 against M13 and M14), and these are minimum-length devices. Over the 30 samples the wrap interval had a standard deviation of about 100 ps against about 35 ps for the others. The loop aligns only tapn7, so nothing corrects it.

This is not fixed yet. Larger input, latch and tap-driver devices in delay_cell would lower the per-cell mismatch (four times the gate area halves it), but the line range must then be checked again at every corner.
