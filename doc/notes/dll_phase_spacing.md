# Uneven first intervals of the delay line

With ref_buf driving the line through strong inverters (edges of about 50 ps), phase_spacing at tt gave intervals of 562, 684, 590 and 656 ps for the first four phases. A delay cell fed by a sharp edge is faster than one fed by the slow, starved edge of its neighbour, and the error rings down the line. The ref_p and ref_n drivers in ref_buf now use L=0.2, so their edges resemble a cell output at lock, and ref is taken from a replica of that driver through a two-inverter buffer. Driver lengths of 0.3, 0.4 and 0.5 um were also run and gave worse first intervals.

The inverted last tap also drives the PFD input, which made the last interval about 30 ps long. Every other tap now carries a dummy gate load of the same size inside dll_core.

The real sky130_fd_sc_hd__dfrtp_1 loads made one tt sample take about 60 s, most of it in the flops. phase_spacing loads each tap with the two transistors of the flop's D input stage instead. dll_lock and dll_range keep the whole flops.
