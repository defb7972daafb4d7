# front_stop swept beside the races

The first front_stop plan stepped the stop source from -200 to +200 ps around the rising reference edge and from -100 to +100 ps around the falling edge. Every word in the falling-edge sweep had the same count, so the stop register's aperture was never crossed, and the tap7 capture turned before the start of the rising-edge sweep. The captures and the stop register see the stop about 0.25 ns after its source (buf_2 driver, a21o and and2_1 in column_front), and more at slow_cold.

The sweeps now run from -450 to +100 ps around the rising edge and from -450 to -100 ps around the falling edge, in 10 ps steps. In the 88-stop runs the tap7 capture turned at -230 ps at fast_hot and -290 ps at tt, bit0cap at +40 to +70 ps, and the stop register at -180 ps at fast_hot and -200 ps at tt. At slow_cold both turned before -300 ps. Every code stayed within 1 LSB of ideal at all three corners.
