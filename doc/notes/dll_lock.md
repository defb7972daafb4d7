# Loop stuck at start-up

The first dll_lock run at tt never locked. tapn7 stayed 2.2 ns ahead of ref, and both up and dn were high all the time. The PFD reset path had three inverters after the OAI gate, whose output is already the active-high reset, so the flops were never reset. Two inverters are now used.

After that fix a shorter run showed vref at 0.08 V while start was low. The hold switches tied vcp and vcn to taps of the same ladder that gave vref, and the steering pairs sank 25 uA through them. vref fell, the common-mode loop turned the output sources off, and the pump held itself in that state. vref now comes from a divider of its own, so the presets carry only the pump's imbalance.

# Static lock offset

With the start-up fixed, dll_lock at tt locked in about 0.9 us but tapn7 then sat 170 ps ahead of ref (phase_error_ps = 178). A run of pfd and charge_pump alone, with equal-phase inputs and the control pair started at its lock point (vcp 0.79 V, vcn 0.94 V), showed the same offset as a drift of the pair towards zero difference, worth 184 ps of input skew. The drift vanished with vcp equal to vcn and fell to a quarter with the pulses stopped. Each steering pair switches its tail node between vcp and vcn, so the tail capacitance moves charge from the higher output to the lower one twice a cycle, and acts as a resistor across the loop filter. The rest came from the output conductance of the plain sources. Both scale with vcp - vcn, which is different at every corner.

charge_pump now has an NMOS cascode (MK1 to MK4) between each steering switch and its output, so the tail sits at one level whichever output it serves, and cascoded PMOS sources (MQ1, MQ2). The tails were widened to W=8 to keep them in saturation under the cascodes, and the common-mode pair was made W=1 L=4 to lower its gain, which raised the phase margin at vcp = vcn from 57 to 74 degrees at tt. The pump alone at the tt lock point now balances at a skew of about 6 ps.

The PFD input path added 24 ps more, because the sharp ref edge (130 ps) and the slow tapn7 edge (320 ps) pass the same input inverter at different speeds. The input inverters were changed from 0.84/0.42 to 0.42/1.68 um, which puts their threshold low enough that both edges switch alike. The added skew is now 7 ps at tt, 15 ps at slow_cold and -3 ps at fast_hot (pfd driven open loop by ref_buf and dll_core). The dummy gates on the other taps in dll_core and the load model in phase_spacing follow the new size.

The lock point also depends on the transient step. With a 100 ps maximum step and the default reltol, the pump pulses of about 250 ps were integrated with a charge error worth about 100 ps of skew, and a 25 ps or 50 ps step still gave a pump transfer that was not monotonic between 0 and 20 ps. A 2 ps or 5 ps step and reltol=1e-4 with a 100 ps step agree within about 3 ps, so dll_lock runs with reltol=1e-4. That run did not finish in 30 minutes with whole flops on the taps, so the taps now carry the D input stage of the capture flop, as in phase_spacing.

After these changes dll_lock at tt gives phase_error_ps = 24, with the loop locked 0.23 us after start and a loop gain of 0.34 per reference cycle. About 13 ps of this is accounted for by the pump and the PFD input path, and the rest has not been traced.

# Run time on the drawn line

With dll_core extracted, `signoff sim signoff/haytap.toml dll_lock --corner tt` took 1746 CPU-seconds at reltol=1e-4 over the whole 3.5 us and gave phase_error_ps = 20, lock in 1.33 us and a loop gain of 0.037 per reference cycle (the drawn line has a lower delay gain at its lock point than the schematic with estimated wires had). Three times the schematic's run, this did not fit the sign-off budget. A maximum step of 400 ps instead of 100 ps saved nothing, because the local truncation error sets the step around every tap edge.

The run now locks at the default reltol and tightens it to 1e-4 from 2 us, by a stop at 2 us and a resume. At a loop gain of 0.037 the 1 us before the 3.0 to 3.5 us window is about four time constants, so the charge error of the first part has settled out. The same tt run then took 680 CPU-seconds and gave phase_error_ps = 4 (lock in 0.70 us). The 16 ps between the two figures is the spread of the lock point at reltol=1e-4 between runs with different step histories, and is the uncertainty of this row. ngspice prints "Too many iterations without convergence" as it stops at 2 us, and the resumed run goes on to 3.5 us.

# Start from a preset that had not settled

dll_lock at slow_cold on the extracted line never locked (phase_error_ps = 6002). The filter presets charge the two 2 pF filter capacitors through the preset ladder, about 100 kohm at each tap with 55 um units, and at start (one reference clock after reset release, 500 to 600 ns) vcp had reached only 0.70 V and vcn 0.31 V of their presets. The line therefore started near its slow end (about 9.7 ns), the PFD paired tapn7 with the next reference edge, and the loop drove the control to the slow rail (vcp 0.03 V, vcn 1.645 V).

The ladder units are now 18 um (17 kohm each), which settles the presets within about a fifth of the time to start. With that change (`signoff sim signoff/haytap.toml dll_lock`, extracted dll_core, 22 Dec 2026) the loop locks at both extreme corners.

| Corner | phase_error_ps | lock_time_us | loop_gain | DLL power (uW) |
|---|---|---|---|---|
| slow_cold | 40 | 2.87 | 0.032 | 537 |
| fast_hot | 8 | 0.28 | 0.229 | 769 |

At slow_cold the error stands at 120 ps while the run is at the default reltol and at 39 to 40 ps over the whole window after it tightens, with the common mode of vcp and vcn at 0.90 V against the pump's 0.95 V reference and still rising by about 1 mV in 0.4 us. The row is met with no margin at that corner. The common-mode loop of charge_pump acts only during the pump pulses, and the same slow return of the common mode is behind the relock miss at slow_cold and at the slow crossings (note on the crossings).

## With the resized pfd flops

The pfd's flop devices were widened for the lock offset (note on the lock offset). In run F, the clean-clone `.ci/run` of commit 6c67904 (23 Dec 2026, extracted dll_core), dll_lock gave:

| Corner | phase_error_ps | lock_time_us | loop_gain | DLL power (uW) |
|---|---|---|---|---|
| tt | 7 | 0.46 | 0.143 | 643 |
| slow_cold | 18 | 1.60 | 0.057 | 561 |
| fast_hot | 6 | 0.30 | 0.191 | 799 |

The slow_cold row now has 22 ps of margin. The wider flops shorten the pulses near lock at tt from about 245 to 195 ps. Why the slow_cold figure fell from 40 to 18 ps has not been traced.
