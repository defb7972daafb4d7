# Crossings of the specification's ranges

The three sign-off corners pair slow transistors with low supply and cold, and fast transistors with high supply and heat, with the passives set against them (high at slow_cold, low at fast_hot). The specification's ranges also allow the other pairings, in which a block can stop working even though it passes at all three corners. Each block's shortest bench is therefore run once at five crossings beyond the sign-off corners, outside CI, and its figures are read against the rows of the sign-off configuration.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_hot | ss | 1.71 | 85 | typical |
| fast_cold | ff | 1.89 | -20 | typical |
| fast_hot_low | ff | 1.71 | 85 | typical |
| slow_cold_passives_low | ss | 1.71 | -20 | low |
| fast_hot_passives_high | ff | 1.89 | 85 | high |

The crossings are defined in benches/crossings.toml together with the benches they run. That configuration has no rows, so `signoff sim` prints the figures and judges none. dll_core is simulated from its extracted layout, as in sign-off, and every other block from its schematic.

`make crossings` runs every bench at every crossing, and `make crossing-BENCH` runs one bench (for example `make -j2 crossing-dll_range crossing-cp_loop`). Setting CROSSING_CORNERS on the command line narrows the crossings. Each run writes build/crossings/BENCH.CORNER.log. A target runs all its crossings and then fails if any run failed. A figure that misses its row does not fail the target and must be read from the logs.

On a shared host, one single-threaded ngspice run took about 25 s for cp_loop, 3 to 5 minutes for dll_range, 10 to 13 minutes for relock and 14 to 16 minutes for front_stop at each crossing.

## Results

The delay-line and loop benches and front_stop were run on 2026-12-22 with the targets named in the table, after dll_core was drawn (commit 0f2a0b4). ref_buf was rebuilt after those runs (note on the launch of the delay line at slow_cold). dll_range and relock, which hold it, were not run again at the crossings; phase_nominal was run on the rebuilt ref_buf. The ramp and switch figures come from runs of 2026-12-23 on the ramp generator built of equal units. The comparator figures come from an earlier schematic run of the same targets, made before dll_core was drawn, with the earlier dll_bias and wire-load estimates in the line. The comparator has not changed since, and its benches were not run again. front_stop drives column_front from bench sources and holds no part of the loop, so its earlier figures at slow_hot and fast_cold also stand.

| Bench | Figure | Row's limit | slow_hot | fast_cold | fast_hot_low | slow_cold_passives_low | fast_hot_passives_high | Run |
|---|---|---|---|---|---|---|---|---|
| dll_range | slowest_ns | at most 15 ns | 8.40 | 9.86 | 7.83 | 10.42 | 7.86 | `make crossing-dll_range`, 2026-12-22, extracted dll_core |
| dll_range | fastest_ns | below 5 ns (half a period) | 3.17 | 2.54 | 2.61 | 3.32 | 2.45 | `make crossing-dll_range`, 2026-12-22, extracted dll_core |
| relock | phase_error_ps | at most 40 ps | **63** | 6 | 27 | **51** | 1 | `make crossing-relock`, 2026-12-22, extracted dll_core |
| relock | relock_time_us | none | 1.22 | 0.43 | 0.50 | 1.22 | 0.58 | `make crossing-relock`, 2026-12-22, extracted dll_core |
| phase_nominal | worst_error_ps | none (phase_spacing at most 188 ps with mismatch) | 78.4 | 62.8 | 95.4 | 56.6 | 81.6 | `signoff sim benches/crossings.toml phase_nominal` in a clean clone of 915530e, 2026-12-24, extracted dll_core (129.8, 69.6, 132.9, 143.8 and 94.9 before ref_buf was rebuilt) |
| cp_loop | phase_margin_deg | at least 60 deg | 81.6 | 71.4 | 75.6 | 77.1 | 74.4 | `make crossing-cp_loop`, 2026-12-22, schematic |
| front_stop | wrong_codes | 0 | 0 | 0 | 0 | 0 | 0 | slow_hot and fast_cold: earlier run, schematic; others: `make crossing-front_stop`, 2026-12-22, schematic |
| switches | worst_ron_kohm | at most 20 kohm | 3.38 | 3.97 | 2.13 | 8.82 | 2.22 | `signoff sim benches/crossings.toml switches`, 2026-12-23, schematic |
| ramp | slope_change_pct | at most 0.2 % | 0.141 | 0.090 | 0.121 | 0.131 | 0.078 | `signoff sim benches/crossings.toml ramp`, 2026-12-23, schematic |
| ramp | trim_step_low_pct, trim_step_high_pct | above 0, at most 0.94 % | 0.624, 0.625 | 0.624, 0.624 | 0.624, 0.625 | 0.624, 0.624 | 0.624, 0.624 | `signoff sim benches/crossings.toml ramp`, 2026-12-23, schematic |
| comparator_noise | input_noise_uv | at most 100 uV | 49.3 | 39.2 | 53.8 | 43.0 | 47.9 | earlier run, schematic |
| comparator_delay | spread_ps | at most 600 ps | 42 | 58 | 84 | 80 | 50 | earlier run, schematic |
| az_loop | phase_margin_deg | at least 60 deg | 98.9 | 102.1 | 101.1 | 102.1 | 101.3 | earlier run, schematic |

relock_time_us is the time from the reference's return to the last edge that is more than 40 ps off. At slow_hot and slow_cold_passives_low it is the last edge of the run, so the loop did not come within 40 ps in the 1.7 us simulated.

Every figure meets its row except relock_phase_error at slow_hot and at slow_cold_passives_low, which is listed below. The line's range holds half a period at every crossing, with at least 1.68 ns to spare at the fast end (slow_cold_passives_low) and 2.83 ns at the slow end (fast_hot_low). The slowest line, 10.42 ns at slow_cold_passives_low, is 4.58 ns inside the row's bound. The slowest line at fast_cold fell from 11.81 ns in the earlier schematic run to 9.86 ns with the current dll_bias and the extracted line.

## Slow relock at ss and 1.71 V

At slow_hot the loop returns to lock, but tapn7 sits 58 to 64 ps ahead of ref over the bench's window (1.45 to 1.7 us), and at slow_cold_passives_low it is 43 to 52 ps ahead and still closing. fast_hot_low, the other crossing at 1.71 V, gives 27 ps and closes in the same way. The crossings at 1.89 V lock within 6 ps.

It is not a static offset of the detector and pump. phase_spacing at slow_hot, run once without mismatch on the extracted line (2026-12-22, the bench added to a copy of the crossings configuration), finds the zero of the pump charge with the common mode held at the pump's reference with tapn7 15.6 ps early. At slow_cold_passives_low the same search did not meet its 2 ps step resolution within six steps, and its last holds put tapn7 between 5 and 15 ps early.

The relock deck at slow_cold_passives_low was also run on to 3.2 us (2026-12-22, extracted dll_core) with the control pair and the pump's vref, dummy and cmfb nodes saved. The 400 ns stop pulls the pair to the rails, and after the loop recaptures (0.77 us) the common mode of vcp and vcn is near 0.77 V against the 0.95 V reference. From there it rises slowly (0.82 V at 1.45 us, 0.84 V at 1.7 us, 0.88 V at 2.5 us, 0.90 V at 3.17 us), and the pump's dummy node decays from 1.34 V towards vref over the same time. The difference vcp - vcn falls as the common mode rises (36 mV at 1.45 us, 4 mV at 3.17 us), which holds the line at half a period, and the loop trails that change. The phase error shrinks as that drift slows, from 109 ps at recapture to 43 ps at 1.67 us, 40 ps at 1.87 us and 21 ps at 3.17 us. In that run the worst error from 2.95 us on is 23 ps and the last edge off by more than 40 ps is 1.42 us after the return.

The common-mode loop of charge_pump is closed only while a pump pulse is high, which at lock is the detector's reset pulse (about 230 ps at tt) in each 10 ns period. After the stop its correction therefore comes in short pulses, and at the slow, low-supply crossings the pair needs well over 1 us to return to its reference. The error is taken to be the loop's lag behind that drift, since with the common mode held at its reference the offset is 15.6 ps or less. The row's window (1 to 1.25 us after the return) is too early for these crossings. charge_pump was not changed. The case is listed here for the block's next revision.

The same lag appears at the sign-off corner slow_cold. `signoff sim signoff/haytap.toml relock --corner slow_cold` (2026-12-22, extracted dll_core, with the 17 kohm preset ladder) gave phase_error_ps = 59 and relock_time_us = 1.22, so relock_phase_error misses there and stands in signoff/pending. The same run at fast_hot gave 2 ps (relock in 0.51 us). dll_lock at slow_cold ends with the common mode still 50 mV below its reference and tapn7 40 ps early (note on the loop lock).

## Trim search with the sensor current 3 % off

The sensor's bias current may be 3 % off its 10 uA. The ramp is slowest with the current low at slow_cold and fastest with it high at fast_hot, so the trim search of cds was run alone at those two pairings (the bench trim_search on benches/crossings.toml, 2026-12-23, schematic netlists, with the trim bank of equal units). Each span conversion converts vcal_lo against vcal_hi, and the search keeps a bit while the span code stays at or above 3072.

| Corner | ibias | Trim | Span code | Span code at the next trim up |
|---|---|---|---|---|
| slow_cold_ibias_low | 9.7 uA | 58 | 3084.6 | 3068.1 at 59 |
| fast_hot_ibias_high | 10.3 uA | 4 | 3095.2 | 3072.0 at 5 (3071.97, just under the target) |

Both searches end inside the 6-bit range, with 4 codes to spare at the bottom and 5 at the top, and within one trim step (about 17 to 23 LSB of span code) above the target.
