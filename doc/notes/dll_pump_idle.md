# Pump idle current and the locked control

## Standing current into the filter

In the first cascoded pump both NMOS tails and both PMOS sources were always connected to vcp or vcn and were only steered between them. Any difference between the two sides therefore flowed into the loop filter for the whole 10 ns period, and the loop answered with a standing phase offset. A dll_lock deck at tt with 125 nA (1 % of a branch) sunk from vcp ended with tapn7 58 ps late, against 23 ps early without it. A hand estimate from the kit's mismatch coefficients puts one sigma of the difference between the sides near 2 %, so the offset of a mismatch sample could reach well past 40 ps, and no row saw it: dll_lock has no mismatch, and phase_spacing searched the control until tapn7 met ref, which assumes the offset away.

Every current source of charge_pump is now steered between its output and a dummy node. The up tail goes to vcn while up is high and to the dummy otherwise, the dn tail to vcp or the dummy, the up source (MP1) to vcp or the dummy, and the dn source (MP2) to vcn or the dummy. Each dummy branch has a cascode equal to the output one, so the source and tail nodes stay at one level whichever way they are steered. The dummy node is held at vref by a five-transistor follower with 15 uA of tail current and a 10 x 10 um MIM capacitor. With the first 5 uA the follower ran out at slow_cold (note on the lock offset). Each pulse moves one source and one tail off the dummy together, so the follower only carries the imbalance between the sources and the tails.

Between pulses the filter now sees no pump current at all, and a difference between the sides acts only while up or dn is high, which at lock is the PFD's reset pulse of about 230 ps.

The common-mode loop is closed only while a pulse is high. cp_loop therefore holds up and dn in each of the three pulse states (up, dn, both) and reports the worst margin. The differential hold resistors were lowered from 100 kohm to 1 kohm so that they carry a whole pulse current when one pulse is high alone. The margin at tt is 75.0 degrees in the reset state (both high) and 82.4 degrees with one pulse high (cp_loop, schematic).

## The control pair at lock

phase_spacing now takes its control pair from the search in the lock library (benches/lib/lock.tcl). The pfd, charge_pump, ref_buf and dll_core are all in the deck and in the mismatch sample. A source holds vcp - vcn, and the common mode is tied through 1 kohm to the level of the pump's reference (5/9 of vdd), so the CMFB is never driven to a rail. The pump's differential charge in a period is the mean of the two sense currents, integrated from 8 ns after one ref_clk rise to 6 ns after the next, which holds one pump pulse. The integration is done in the deck on a capacitor (note on the lock search).

The search is one held run from power-up, read a period at a time. The held line settles by a factor of about 0.46 a period, so each control is held for two periods and its settled lateness is extrapolated from them. The control is stepped until tapn7 settles at the lateness where the last quiet period put no charge on the filter. The search, its limits and its figures are described in the note on the lock search.

In the first run at tt (no mismatch) the charge crossed zero with tapn7 about 11 ps early (lock_offset_signed_ps = -11.7, phase_spacing --samples 0). The pfd and charge_pump alone, driven by two equal edges through 100 ohm, deliver 0.012 fC a period at zero skew (about 1 ps) and 0.009 fC per ps of skew.
