Design review
=============

The plan was reviewed twice before circuit work, by reviewers who had only the
specification and the plan. Each finding below is a failing case worked by hand.
The table gives its severity, what was changed, and the test or run that covers
it now. A finding marked open has no covering test yet and stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A stop just after a rising reference edge was counted one period late
       by the half-period copy of the first counter bit, 16 LSB high. Steps on
       the 16-LSB grid hide it.
     - The raw stop captures counter bit 0 (``bit0cap``). The back end takes
       the parity from that capture for fine codes 4 to 11 and from the
       falling-edge decision near the period ends.
     - Icarus stop sweep over one period in 1-LSB steps, both conversions
       (``tests/logic_test.tcl``); ``transfer`` with its 153 mV row.
   * - R2
     - serious
     - A stop inside the clock gate's aperture passed a runt clock, so a
       ripple bit toggled twice (127 read as 129).
     - The stop is registered on the falling reference edge ahead of the
       glitch-free gate, which then changes only in the low phase.
     - Icarus stop sweep; transistor run ``front_stop`` (row
       ``front_stop_codes``) stepping the stop across a rising edge.
   * - R3
     - serious
     - Steps of 800 mV and more wrapped to negative codes, and a pixel below
       0.4 V gave no stop and random fine bits.
     - Nine counter bits, S − R saturated at +4095, a missing stop read as
       full scale, captures closed at the end of the window.
     - Icarus column_back cases at 800, 850 and 950 mV and with no stop.
   * - R4
     - serious
     - Half a trim step of gain (0.31 %) is 12.5 LSB at 780 mV, so a 10 LSB
       row there cannot be met by design.
     - The typical transfer row uses a dark and a 153 mV row. Full scale is
       judged on the model's INL and gain and on the logic cases.
     - ``transfer``; model rows (open, the model is not built).
   * - R5
     - serious
     - A stopped reference drives the line to its slowest end. Beyond 15 ns
       the loop relocks at 1.5 periods and every fine code is wrong.
     - A floor current in dll_bias bounds the slowest line.
     - ``dll_range`` (row ``line_slowest``) and ``relock`` (row
       ``relock_phase_error``: the reference stops for 400 ns, the pump
       drives the filter to the slow end, and the loop must relock at half a
       period) at every corner.
   * - R6
     - serious
     - With the first stage's pole near 540 MHz the comparator's noise to
       1 GHz was about 390 uV at col.
     - A pole near 20 MHz at the first preamplifier's outputs, noise
       bandwidth at most 30 MHz.
     - ``comparator_noise``; ``az_loop`` with the added pole.
   * - R7
     - serious
     - The worst of 480 intervals exceeded the mismatch share one time in
       three, and the lock error had no share.
     - Budget re-split (mismatch 100 ps, duty and end loading 50 ps, lock
       error 35 ps); the bench drives the line through ref_buf.
     - ``phase_spacing``, 30 samples a corner. Still missed at every corner
       (the wrap interval, see the note on phase spacing) and listed.
   * - R8
     - serious
     - With the filter held at a rail the slow_cold loop needed about 5.4 us
       to lock.
     - The filter is held at the minimum-delay edge of the replica pair's
       linear range; loop gain 0.08 to 0.5 a cycle.
     - ``dll_lock`` at every corner (lock 0.22 to 0.27 us after start, loop
       gain 0.30 to 0.37 a cycle), with the control pair plotted in
       ``doc/plots/dll_lock_tt.png``.
   * - R9
     - serious
     - Three whole rows of about 800 transistors in one run take about 47
       minutes of CPU.
     - Benches lock the loop alone, start the column from the locked control
       pair and end a row at code_valid; transfer runs its two rows side by
       side.
     - The bench times that CI prints.
   * - R10
     - minor
     - An ibias set by a poly resistor (±15 %) needs trim codes beyond 63 at
       slow_cold.
     - ibias is specified at 10 uA ± 3 %; the trim budget is MIM 11.5 %,
       ibias 3 %, mirror 3 %, margin 2.5 %.
     - ``make trim_crossings`` (note on the crossings, 23 Dec 2026,
       schematic): trim 58 at slow_cold with ibias 3 % low and trim 4 at
       fast_hot with it 3 % high, both inside the 6-bit range.
   * - R11
     - serious
     - A transmission gate in series with col has an on-resistance near 1 Mohm
       at slow_cold, so the signal level does not settle.
     - No switch in series between col and the comparator; every switch sized
       for at most 20 kohm over its own levels at slow_cold.
     - ``switches`` (row ``switch_on_resistance``) at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - During calibration the column load current flows through the closed
       calibration switch, so the span shrinks (525 mV for 600 mV with 5 uA
       and 20 kohm) and the search trims the ramp 12.5 % slow. A bench that
       searches on ramp_gen and the comparator alone cannot see it.
     - The controller's ``load_en`` turns the column load off outside rows,
       and the search in ``cds`` and ``transfer`` converts the span through
       cal_switch with the column line and its load attached.
     - ``cds``, ``transfer``.
   * - S2
     - serious
     - Stuck tap captures give an 8-bit converter that still passes the dark,
       150 mV and 153 mV rows, because those steps lie on or near the 16-LSB
       grid.
     - A transistor sweep of the stop over one period in 1-LSB steps, with
       every decoded code within 2 LSB.
     - ``front_stop`` (row ``front_stop_codes``) with bench taps at the 16
       phases, and ``line_stop`` (row ``line_stop_codes``) fed by the line
       locked at that corner, at every corner, within 1 LSB.
   * - S3
     - serious
     - ref_buf's allowed ±0.5 % duty error moves the wrap interval by about
       94 ps, which with mismatch and lock error exceeds 188 ps. ref_clk had
       no duty tolerance.
     - The case holds: at tt with no mismatch, 49.5 % and 50.5 % gave wrap
       intervals of 512 and 713 ps (worst error 112.5 ps). ref_clk is
       specified at 50 ± 0.2 % (573 and 653 ps, worst 52.4 ps) and
       ``phase_spacing`` runs at both ends. No duty corrector is built.
     - ``phase_spacing`` at both duty ends.
   * - S4
     - serious
     - A bright pixel that misses its reset stop reads full scale twice, so
       S − R is 0 and it comes out black.
     - A reset conversion with no stop forces the result to +4095.
     - Icarus column_back cases with and without a signal stop.

Review of the landed first cut
------------------------------

The whole column at typical was read as at a design review: netlists, bench
decks and the logs of a clean-clone sign-off run, with short trial runs where
a case needed one.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - phase_spacing missed at every corner (355, 250 and 388 ps worst of 30
       samples at tt, slow_cold and fast_hot). Every miss was the wrap
       interval, tap7 to tapn0, whose sigma of about 100 ps sums the
       difference between the two halves of eight cells built from
       minimum devices.
     - A contribution table at tt showed the input nfets (0.5/0.15 um, 44 mV
       sigma) moving their own interval by 28 ps and the wrap interval by
       25 ps a sigma. They are now 2/0.15 um, and ref_buf's line drivers
       were widened for the heavier line input. The table and the attempts
       are in the note on the delay line.
     - ``phase_spacing``, 30 samples at both ref_clk duty limits, every
       corner. On the extracted line the worst of 30 is 164.6, 188.75 and
       158.7 ps at tt, slow_cold and fast_hot. With the 15 uA dummy follower
       of charge_pump (L2) and the lock search of L15 it is 163.9, 186.78
       and 151.5 ps (23 Dec 2026). With the charge reading and the pfd
       flops of L2 it is 165.91, 184.5 and 159.7 ps (23 Dec 2026), so the
       row is met at every corner, slow_cold by 3.5 ps.
   * - L2
     - serious
     - The pump's tails and sources stayed on and were only steered between
       vcp and vcn, so a 1 % difference between its sides (125 nA sunk from
       vcp, dll_lock at tt) moved the lock point from 23 ps early to 58 ps
       late. One sigma is near 2 %, and no row held mismatch in the loop.
     - Every source and tail is steered to its output only during its
       pulse, and to a dummy node held at vref otherwise. phase_spacing
       takes the control pair at which pfd and charge_pump put no net charge
       on the filter, with ref_buf, pfd, charge_pump and dll_core in the
       mismatch sample. A contribution table at tt puts pfd's dynamic flops
       and output inverters first and the pump's p sources next. At
       slow_cold the held pump's sources fell 2 uA short of its tails, the
       5 uA dummy follower ran out and the dummy node fell to 0.25 V, which
       flattened the early side of the pump's transfer. The follower now
       has 15 uA. The lock search read the window charge with Simpson's
       rule over sense currents that ring at the time step, which bent the
       tt transfer flat on the early side. It now reads the charge from an
       integrating capacitor in its deck, and the flops' nfets are
       1.68/0.15 um (27.7 mV sigma). The table and the sweeps are in the
       note on the lock offset.
     - ``phase_spacing`` (row ``lock_offset``, 30 samples at every corner);
       ``cp_loop`` in each pulse state. The worst offsets of 30 samples were
       41.6, 67.7 and 42.2 ps at tt, slow_cold and fast_hot with the 5 uA
       follower. With 15 uA and the lock search of L15 they are 41.7,
       35.99 and 41.93 ps (23 Dec 2026). With the new charge reading and
       the resized flops they are 18.69, 29.13 and 23.05 ps (23 Dec 2026), so
       the row is met at every corner.
   * - L3
     - serious
     - comparator_noise integrated at o3, whose 0.5 MHz pole belongs to a
       node that slews from a rail in a conversion. Referred at o2, the same
       .noise run gave 78.6, 61.1 and 110.0 uV at tt, slow_cold and
       fast_hot (noise bandwidth 16 to 22 MHz), so the row could not fail if
       the front end's noise doubled.
     - The figure is referred at o2, the last stage that stays linear
       through the decision; the bandwidth that the measured delay implies
       (3.3 to 3.4 MHz) gives a smaller figure. Two 7 by 7 um MIM capacitors
       across o2 put the band-limiting pole in the linear second stage.
     - ``comparator_noise``, ``comparator_delay`` and ``az_loop`` at every
       corner.
   * - L4
     - moderate
     - The loop-alone decks of cds and transfer ran at the default reltol
       and handed over a loop whose tapn7 edge stood 103, -122 and -6 ps
       from the reference at tt, slow_cold and fast_hot.
     - The rows take the control pair from the open-loop search that
       phase_spacing uses (no net pump charge at reltol 1e-4, column_front's
       loads on the taps), and hold the filter at that pair until start
       rises, because the pump's presets otherwise pull it off lock during
       reset. The row then runs at the default reltol.
     - ``cds`` and ``transfer`` print the start offset and fail above 40 ps.
   * - L5
     - serious
     - A whole-column row cost about 45 CPU-minutes, and the clean-clone CI
       run about 390 CPU-minutes and 71 minutes on 8 cores, three quarters
       of a row in column_front's hd transistors.
     - column_front's logic runs in the Icarus co-simulation with its input
       cells kept as transistor loads on ref, the taps and stop, and its
       transistor timing is held by ``front_stop`` and ``line_stop`` at every
       corner. The lock from power-up in the rows became the open-loop search.
       The capture flops on the taps are their D input stages and the static
       lines leave their hd buffers, which cut a row to 0.76 of its CPU with
       the same codes. A row still costs about 30 CPU-minutes, mostly device
       evaluation at the line's edge rate, so the budget stays open
       (``ci_budget`` in ``signoff/pending``; note on the cost of the
       whole-column rows).
     - The CPU-minutes of each bench in the README's bench table.
   * - L6
     - moderate
     - The cds bench fixed the photodiode's charge, so the slow_cold row
       applied a 95.7 mV step instead of 150 mV.
     - The bench searches the photodiode drop on a deck of the pixel and column
       line alone until the step on col is within 3 mV of 150 mV, and fails
       a row whose step is further off.
     - ``cds`` prints ``step_mv`` at every corner.
   * - L7
     - serious
     - No transistor row drove column_front from the locked line, so a
       stuck or reversed tap capture could pass every row.
     - ``line_stop`` holds the line at the control where the loop locks at
       that corner and steps the stop over a period in 1-LSB steps and
       across both reference edges into the transistor column_front.
     - ``line_stop`` (row ``line_stop_codes``) at every corner.
   * - L8
     - serious (readability)
     - The leaf schematics were grids of devices joined only by labels.
     - Every leaf cell is drawn with wires, supplies at the top and bottom,
       the delay cell and the tap load as symbols placed in a row, and the
       reason for each size beside each device. The pfd flops stay flat,
       because a subcircuit would rename their devices and redraw the
       mismatch samples.
     - ``make netlists``. The drawings of cal_switch, charge_pump,
       comparator and pfd give netlists byte-identical to the grids they
       replaced.
   * - L9
     - serious
     - Trim steps fell to -2.51 % at the carries into bits 4 and 5
       (fast_hot).
     - Every current is equal W=0.5 L=8 units on one gate line, all at one
       drain voltage.
     - ``ramp`` rows ``ramp_trim_monotonic`` and ``ramp_trim_step``.
   * - L10
     - serious
     - The first extraction of the drawn dll_core gave a slowest line of
       19.3, 23.6 and 15.4 ns and a fastest of 3.48, 4.23 and 2.99 ns at tt,
       slow_cold and fast_hot, against the budget's 15 and 3.6 ns: the line
       nodes carry about 12 fF of wire that the schematic's tap estimates
       left out.
     - The cell was narrowed to 15.4 um, and dll_bias's floor mirror was
       doubled and its pair tail widened from 12 to 13 um, in the schematic
       and the layout script alike. The extraction now gives 7.8 to 10.5 ns
       and 2.4 to 3.4 ns.
     - ``core_range`` in signoff/dll_core.toml (rows ``core_fastest`` and
       ``core_slowest``) and ``dll_range`` on the extraction, every corner.
   * - L11
     - serious
     - dll_lock at slow_cold on the extracted line never locked (6002 ps).
       The filter presets, set through about 100 kohm into 2 pF, had not
       settled when start rose, so the line started near its slow end and
       the PFD paired tapn7 with the following reference edge.
     - The preset ladder units were shortened from 55 to 18 um (17 kohm),
       so the presets settle well before start.
     - ``dll_lock`` at every corner (note on the loop lock).
   * - L12
     - serious
     - After a stopped reference at slow_cold the loop trails the slow
       return of the pump's common mode: relock_phase_error is 59 ps at
       slow_cold (extracted line), and dll_lock at slow_cold stands at
       40 ps with the common mode still 50 mV below its reference. With the
       15 uA dummy follower (L2) relock reads 49 ps at slow_cold and
       dll_lock stays at 40 ps.
     - Open: the common-mode loop of charge_pump acts only during the pump
       pulses. An always-on corrector brought relock to 14, 25 and 5 ps and
       dll_lock at slow_cold to 16 ps, but with the resized pfd flops of L2
       dll_lock at tt ran out to 78 ps with the common mode 0.19 V below its
       reference, so it was taken out (note on the common-mode return of
       the pump). The row is listed in ``signoff/pending``.
     - ``relock`` and ``dll_lock`` at every corner; the crossings in the
       note on the crossings.
   * - L13
     - serious
     - A clean clone under a path with capitals voided dll_lock, relock,
       cp_loop, the comparator benches, ramp and switches (ngspice lowers
       the case of a ``set`` value, which held the library path) and every
       whole-column row (the co-simulation image in d_cosim's sim_args was
       lowered too, and ngspice went on without the logic).
     - The decks keep the library path with ``setcs``. ngspice runs in its
       deck's folder and names the image relative to it, and a log that
       says an input file did not open fails the run.
     - ``tests/ngspice_test.tcl`` (a log with an image that did not open);
       the benches run from a clone under /tmp/UpCase2.
   * - L14
     - serious
     - The whole-column row at slow_cold reads code 4095 (saturated) for a
       150.9 mV step whose ideal code is 772.8, in three runs, while the loop
       stays within 30 ps of lock and the tt and fast_hot rows read within
       5.2 and 7.9 LSB.
     - The reset conversion had no stop. The controller left az open before
       the first row, sp floated at -0.49 V from power-up, and its settling
       during the row's auto-zero went into the ramp through Cr, so the
       pedestal stood 28 mV high and the reset crossing fell after the
       window. haytap_ctrl keeps az closed between rows and applies the trim
       at the start of the lock wait (note on the reset crossing of the first
       row).
     - ``cds`` at slow_cold; ``tests/logic_test.tcl`` (column sweep).
   * - L15
     - moderate
     - The lock search of phase_spacing and of the rows read the intervals
       while the line still moved and could end on one side of the zero:
       held runs put tt sample 1's worst interval 7 ps lower and the
       slow_cold lock offset (no mismatch) 12 ps early where the search read
       14.65 ps late.
     - The search leads large steps by an overshooting window, ends only
       with quiet windows on both sides of the zero and reads the intervals
       once the line is within 2 ps of settled (note on the lock search).
     - ``tests/lock_test.tcl``; ``phase_spacing`` at every corner.
   * - L16
     - serious
     - At slow_cold ref_p and ref_n reached the line 136 ps apart, and a
       second draw set read 207 ps.
     - Identical drivers joined by a strong cross pair; ref from their
       replica.
     - ``phase_spacing_second_set``; ``phase_nominal`` at every corner.
   * - L17
     - moderate
     - rst_n released soon after the supply missed the 3 us lock at
       slow_cold.
     - The README holds rst_n low until 0.25 us after vdd reaches 1.71 V.
     - ``dll_lock`` (start from 0.5 us).
   * - L18
     - moderate
     - An hd inv_2 driving ref_clk missed phase_spacing at slow_cold in a
       trial deck, with the duty at the pin inside its tolerance.
     - The README names the drive the rows hold with.
     - ``phase_spacing`` (100 ps edges through 50 Ω).

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - cds and transfer read the ideal code from col where arm falls, the
       edge on which haytap_ctrl raises ramp_rst, so the ramp reset's kick
       through the comparator lowers the signal level read by 4.4 LSB at tt
       and 7.3 LSB at slow_cold.
     - Open, with the calibration logic: read col at each crossing and
       raise ramp_rst one cycle after arm falls.
     - Listed in ``signoff/pending`` (``ideal_code_at_crossing``).
   * - D2
     - serious
     - The trim step was 1.03 % between codes 7 and 8 at fast_hot.
     - Equal unit sources on one gate line (L9).
     - ``ramp`` rows ``ramp_trim_monotonic`` and ``ramp_trim_step``.
   * - D3
     - serious
     - The pump's common mode is held only during pulses, so after a
       stopped reference the loop trails it.
     - Open (L12). Three attempts are recorded in the note on the
       common-mode return of the pump.
     - ``relock`` (row ``relock_phase_error``, listed in
       ``signoff/pending``).
   * - D4
     - moderate
     - phase_spacing at slow_cold passed by the draw (184.5 ps, and 192.2 ps
       with the devices in another order).
     - ref_buf rebuilt (L16). The wrap interval's sigma itself was not cut.
     - ``phase_spacing`` and ``phase_spacing_second_set``: 126.8 and
       130.7 ps at slow_cold in run G (clean clone of 915530e, 24 Dec 2026,
       extracted dll_core).
   * - D5
     - moderate
     - The rows start from the control pair of the open-loop search at the
       pump's reference common mode, which the closed loop does not hold at
       slow_cold.
     - Open: start the rows from the closed loop's common mode and print it
       at each row's start and end.
     - Listed in ``signoff/pending`` (``row_common_mode``).
