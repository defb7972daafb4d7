# Haytap

Haytap is hard IP for the column readout of a CMOS image sensor in SKY130 at 1.8 V
(1.71 to 1.89 V, −20 to 85 °C). It is a 12-bit single-slope ADC. Each column counts
8 coarse bits on a 100 MHz reference and takes 4 fine bits from the 16 phases of a
shared delay-locked loop, so a conversion of the 0.4 to 1.2 V column range takes
2.56 µs with an LSB of 195.3 µV and 625 ps. A ramp generator with a 6-bit trim
feeds every column, each column's comparator sums the ramp and the column line on
auto-zeroed MIM inputs, and digital CDS subtracts the reset code from the signal
code. The IP is the loop, the ramp generator, the controller and one column; the
array repeats the column.

```
 ref_clk ─> ref_buf ─ref_p/ref_n─> dll_core (8 delay cells, dll_bias) ─tap0..7, tapn0..7─┐
              │                        ^ vcp/vcn                                         │
              └─ref─> pfd ─up/dn─> charge_pump (CMFB) ─────┘                             │
                       ^ tapn7, start                                                    v
 ibias ─> ramp_gen ─ramp──────────┐                                                      │
            ^ trim, ramp_rst, ramp_run                                                   │
 vcal_hi/lo ─> cal_switch ─┐      v                                                      │
 col ──────────────────────┴─> comparator ─stop─> column_front ─count, fine─> column_back ─> code[12:0]
                                ^ az                ^ ref
 haytap_ctrl: start, trim, ramp_rst, ramp_run, az, cal_hi, cal_lo, pix_rst, pix_tx, load_en, clr, arm
```

## Results

dll_core is drawn and extracted, and every bench that holds it simulates the
extraction. The other blocks are simulated from their schematics. The table comes from
run G, `.ci/run` in a clean clone of commit 915530e with an empty HOME (24 Dec 2026):
SIGNOFF OPEN for haytap, SIGNOFF PASS for dll_core, 257 project tests passed, 32
minutes on 8 cores. Run H, of d6e783f with cal_switch, charge_pump, comparator and pfd
drawn with wires (the same netlists), gave the same figures.

| Row | Limit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|
| lock_phase_error (ps) | ≤ 40 | 37 | 21 | 5 | extracted |
| phase_spacing (ps, worst of 30 samples) | ≤ 188 | 135.6 | 126.8 | 144.1 | extracted |
| cmfb_phase_margin (deg) | ≥ 60 | 75.03 | 79.35 | 71.27 | schematic |
| cds_step (LSB) | ≤ 10 | 5.868 | 5.308 | 0.19 | extracted |
| transfer_typical (LSB) | ≤ 10 | 5.484 |  |  | extracted |
| power (mW) | ≤ 1.2 | 0.8905 |  |  | extracted |
| comparator_noise (uV rms at col, referred at o2) | ≤ 100 | 43.99 | 34.01 | 61.43 | schematic |
| comparator_delay_spread (ps) | ≤ 600 | 63 | 99 | 99 | schematic |
| az_phase_margin (deg) | ≥ 60 | 101.2 | 98.95 | 103.57 | schematic |
| inl, model_agreement | ≤ 2 LSB | | | | model not built |
| lock_offset (ps, project row, worst of 30 samples) | ≤ 40 | 23.51 | 26.93 | 19.74 | extracted |
| phase_spacing_second_set (ps, project row, 30 other samples) | ≤ 188 | | 130.7 | | extracted |
| relock_phase_error (ps, project row) | ≤ 40 | 19 | **46** | 1 | extracted |
| line_slowest (ns, project row) | ≤ 15 | 8.97 | 10.50 | 7.79 | extracted |
| switch_on_resistance (kohm, project row) | ≤ 20 | 3.69 | 8.82 | 2.22 | schematic |
| ramp_linearity (%, project row) | ≤ 0.2 | 0.095 | 0.122 | 0.096 | schematic |
| ramp_trim_monotonic (%, project row, smallest step) | ≥ 0.01 | 0.6237 | 0.6235 | 0.6238 | schematic |
| ramp_trim_step (%, project row, largest step) | ≤ 0.94 | 0.6243 | 0.6243 | 0.6243 | schematic |
| front_stop_codes (project row) | 0 | 0 | 0 | 0 | schematic |
| line_stop_codes (project row) | 0 | 0 | 0 | 0 | extracted |
| core_fastest, core_slowest (ns, dll_core) | ≤ 3.6, 6.8 to 15 | met | met | met | extracted |

Figures in bold miss their limit and stand in `signoff/pending` with their reasons.
The control pair through lock at tt is plotted in
`doc/plots/dll_lock_tt.png`.

## Bench times

CPU-minutes of each bench in run H, `.ci/run` in a clean clone of d6e783f laid out as
CI lays it (24 Dec 2026), from the file times that `scripts/bench_times.tcl` prints.
Nothing else ran on the 8-core host, and its 1-minute load average, read each minute,
stood between 7.8 and 9.2 in 21 of its 27 readings (the others fall at the start and
the end).

| Bench | Runs | CPU-minutes |
|---|---|---|
| phase_spacing | 90 | 51.3 |
| cds | 3 | 42.1 |
| transfer | 1 | 26.2 |
| front_stop | 3 | 21.1 |
| line_stop | 3 | 19.0 |
| phase_spacing_second | 30 | 16.3 |
| relock | 3 | 14.9 |
| dll_lock | 3 | 14.3 |
| dll_range | 3 | 2.8 |
| core_range (dll_core) | 3 | 1.7 |
| ramp | 3 | 1.1 |
| cp_loop | 3 | 0.7 |
| az_loop, comparator_delay, comparator_noise, logic_reset, switches | 13 | 0.4 |

The whole run took 200.5 CPU-minutes, read as the host's busy time from /proc/stat,
against a budget of 200, so it stands open in `signoff/pending` (`ci_budget`).
/usr/bin/time, which counts only the processes that are waited for, reported 146. The
file times add up to 212, because a run's span also holds time spent waiting for a
core. A whole-column row took 725 to 757 CPU-seconds by ngspice's own figure (cds at
three corners, the two rows of transfer), under the 15 CPU-minutes a row may take. On a
host shared with other simulations the same rows took 37 to 40 CPU-minutes (run F).
The notes on the cost of the whole-column rows and on the lock search give what was
tried.

## Layout

dll_core (the eight delay cells, the bias and the tap loads) is drawn by a Magic
script, `layout/dll_core.tcl`, whose device sizes and pitches stand at its top.
`make gds` writes build/gds/dll_core.gds and `make layout_plot` draws
`doc/plots/dll_core_layout.png`. `signoff run signoff/dll_core.toml` runs its DRC
(KLayout and Magic), LVS against the xschem schematic, extraction and the bench
core_range on the extraction, and applies a planted layout fault
(`tests/faults/vbn_strap_via.patch`, a missing via on the bias strap) that LVS must
catch. Every bench of signoff/haytap.toml that holds dll_core simulates Magic's
extraction of it (capacitance only). The other blocks are simulated from their
schematics and have no layout yet.

## Use

Build everything and convert one typical row (a dark row and a 153 mV row), printing
the codes:

    make row

Run the sign-off and the project's own tests (the command CI runs):

    make check

The sign-off is `signoff`, a tool the project needs on the machine beside ngspice,
xschem, Icarus Verilog, Yosys and Tcl. Only its last line `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means every failure is on the list in
`signoff/pending`, which CI prints with each bench's time.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V) |
| ref_clk | in | 100 MHz reference, 50 ± 0.2 % duty at the pin (the line passes a duty error on twice to the interval at the wrap). ref_clk drives a pass gate as well as an inverter in ref_buf, so the phase rows depend on its driver. They are measured with 100 ps edges through 50 Ω, and an hd inv_2 driver was seen to miss phase_spacing at slow_cold with the duty at the pin inside its tolerance. |
| rst_n | in | power-on reset, active low; hold it low until at least 0.25 µs after vdd reaches 1.71 V. The lock rows are measured with that release, and an earlier release was seen to miss the 3 µs lock at slow_cold. |
| ibias | in | 10 µA ± 3 % drawn from vdd through the IP's diode by the sensor's bias generator |
| col | in | column line, 0.4 to 1.2 V |
| vcal_hi, vcal_lo | in | calibration span, 1.2 V and 0.6 V |
| row_start | in | starts the conversion of one row |
| trim_in[5:0], trim_load | in | a stored trim that replaces the search when trim_load is high at reset release |
| pix_rst, pix_tx | out | reset and transfer strobes for the row driver |
| load_en | out | column load current on; low outside rows, so no load current flows through the calibration switches |
| code[12:0] | out | CDS result S − R in two's complement, saturated at +4095, valid with code_valid |
| code_valid, ready | out | result strobe, calibration done |
| trim[5:0] | out | trim in use |

## Sources

| Folder | Contents |
|---|---|
| cells | xschem leaf cells |
| spice | hierarchy above the leaves (dll, column, haytap) |
| rtl | SystemVerilog logic |
| benches | ngspice decks, Tcl command benches, the bench pixel model |
| layout | Magic script of the drawn dll_core |
| scripts | synthesis, netlist conversion, bench times and the layout plot |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | the project's own tests, cases and planted faults |
| doc | design review table and design notes |
