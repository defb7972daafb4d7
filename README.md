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
extraction. The other blocks are simulated from their schematics. The runs behind the
table are of 22 Dec 2026:

- A: `.ci/run` in a clean clone of commit a7c73f0, stopped after 60 minutes. Its
  path held capitals, which ngspice lowered in the decks' library path and in the
  co-simulation image, so every deck that sources a control script and every
  whole-column row failed there. Both faults are mended (see the notes on the
  bench library path), and the figures of those benches come from B and C.
- B: `signoff sim signoff/haytap.toml BENCH --corner CORNER` in a copy of the
  project with the library path fix, one bench and corner at a time.
- C: the same in a clean clone of the commit with both fixes.
- D: `signoff run signoff/dll_core.toml` in that clone.

No whole `.ci/run` of the present commit has finished, so this table is not a
sign-off.

| Row | Limit | tt | slow_cold | fast_hot | Run, netlist |
|---|---|---|---|---|---|
| lock_phase_error (ps) | ≤ 40 | 4 | 40 | 8 | B, extracted |
| phase_spacing (ps, worst of 30 samples) | ≤ 188 | 164.6 | **188.75** | 158.7 | A, extracted |
| cmfb_phase_margin (deg) | ≥ 60 | 75.0 | 79.3 | 71.3 | B, schematic |
| cds_step (LSB) | ≤ 10 | 5.15 | **3322 (code 4095)** | 7.86 | C, extracted |
| transfer_typical (LSB) | ≤ 10 | 4.58 | | | C, extracted |
| power (mW) | ≤ 1.2 | 0.831 | | | C, extracted |
| comparator_noise (uV rms at col, referred at o2) | ≤ 100 | 44.0 | 34.0 | 61.4 | B, schematic |
| comparator_delay_spread (ps) | ≤ 600 | 63 | 99 | 99 | B, schematic |
| az_phase_margin (deg) | ≥ 60 | 101.2 | 98.9 | 103.6 | B, schematic |
| inl, model_agreement | ≤ 2 LSB | | | | model not built |
| lock_offset (ps, project row, worst of 30 samples) | ≤ 40 | **41.6** | **67.7** | **42.2** | A, extracted |
| relock_phase_error (ps, project row) | ≤ 40 | 20 | **59** | 2 | B, extracted |
| line_slowest (ns, project row) | ≤ 15 | 8.96 | 10.51 | 7.79 | A, extracted |
| switch_on_resistance (kohm, project row) | ≤ 20 | 3.69 | 8.82 | 2.22 | B, schematic |
| ramp_linearity (%, project row) | ≤ 0.2 | 0.094 | 0.148 | 0.081 | B, schematic |
| front_stop_codes (project row, 108 stops) | 0 | 0 | 0 | 0 | A, schematic |
| line_stop_codes (project row, 36 stops) | 0 | 0 | 0 | 0 | A, extracted |
| core_fastest (ns, dll_core) | ≤ 3.6 | 2.77 | 3.36 | 2.44 | D, extracted |
| core_slowest (ns, dll_core) | 6.8 to 15 | 8.98 | 10.52 | 7.82 | D, extracted |

Figures in bold miss their limit and stand in `signoff/pending` with their reasons.
The trim search chose codes 28, 53 and 8 at tt, slow_cold and fast_hot (span codes
3066.3, 3071.7 and 3057.8 against 3072). In C the cds rows read code 768 against an
ideal of 773.15 (151.0 mV) at tt and 765 against 772.86 (150.95 mV) at fast_hot, each
starting within 9 ps of lock. The transfer rows read −43 against −42.1 (dark) and 784
against 788.6 (154.0 mV). The control pair through lock at tt is plotted in
`doc/plots/dll_lock_tt.png`.

## Bench times

CPU-minutes of one run of each bench at each corner on a quiet machine, from the
simulator's own time or /usr/bin/time (22 Dec 2026, extracted dll_core). Run A was
oversubscribed (load 10 to 16 on 8 cores), so its file times overstate the CPU and are
not used here.

| Bench | Per run (CPU-minutes) | Runs in CI | CI total (CPU-minutes) |
|---|---|---|---|
| phase_spacing | about 1.6 a sample (57 to 146 s) | 90 | about 145 |
| cds | about 55 (trim search 7 to 10, lock search 2 to 4, drop search 1 to 2, row 41 to 44) | 3 | about 165 |
| transfer | about 100 (two rows side by side) | 1 | about 100 |
| dll_lock | 9.5 to 10 | 3 | about 29 |
| relock | 8.5 | 3 | about 26 |
| line_stop | 12 | 3 | about 36 |
| front_stop | 6 | 3 | about 18 |
| dll_range | 1.5 | 3 | about 5 |
| core_range (dll_core) | 1 | 3 | about 3 |
| cp_loop, comparator and ramp benches, switches | under 0.2 | 18 | about 2 |

The whole CI is about 530 CPU-minutes against a budget of 200, and a
whole-column row about 41 to 44 against 15. Both stand open in `signoff/pending`
(`ci_budget`); the note on the cost of the whole-column rows says where a row's time
goes. Run A's benches sit in a queue in the order of the specification's rows, so the
whole-column rows start only after the 90 phase_spacing samples; on 8 cores a whole run
is expected to take 90 to 100 minutes, close to CI's 120, and on fewer cores it will not
finish.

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
schematics and are not drawn yet.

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
| ref_clk | in | 100 MHz reference, 50 ± 0.2 % duty (the line passes a duty error on twice to the interval at the wrap) |
| rst_n | in | power-on reset, active low |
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
