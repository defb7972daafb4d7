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

Figures from `signoff run signoff/haytap.toml` in a clean clone of commit 34b32c2, run
by `.ci/run`. Every circuit figure is from the schematic netlists (no layout is drawn
yet); the model rows have no model yet.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| lock_phase_error (ps) | ≤ 40 | 24 | 30 | 21 | schematic |
| phase_spacing (ps, worst of 30 samples) | ≤ 188 | 355 | 250 | 388 | schematic, missed |
| cmfb_phase_margin (deg) | ≥ 60 | 74.0 | 77.7 | 70.5 | schematic |
| cds_step (LSB) | ≤ 10 | 4.92 (see below) | not read | not read | schematic |
| transfer_typical (LSB) | ≤ 10 | 5.53 | | | schematic |
| power (mW) | ≤ 1.2 | 0.710 | | | schematic |
| comparator_noise (uV rms at col, .noise estimate) | ≤ 100 | 15.4 | 13.0 | 21.1 | schematic |
| comparator_delay_spread (ps) | ≤ 600 | 46 | 28 | 108 | schematic |
| az_phase_margin (deg) | ≥ 60 | 101 | 99 | 104 | schematic |
| inl, model_agreement | ≤ 2 LSB | | | | model not built |
| reset_unknowns | 0 | 0 | | | Icarus |
| line_slowest (ns, project row) | < 15 | 9.27 | 11.25 | 7.59 | schematic |
| switch_on_resistance (kohm, project row) | ≤ 20 | 3.7 | 8.8 | 2.2 | schematic |
| ramp_linearity (%, project row) | ≤ 0.2 | 0.094 | 0.148 | 0.081 | schematic |
| front_stop_codes (project row, 108 stops) | 0 | 0 | 0 | 0 | schematic |

The trim search chose codes 28, 54 and 8 at tt, slow_cold and fast_hot. The loop
draws 494 uW at tt after lock. The control pair through lock at tt is plotted in
`doc/plots/dll_lock_tt.png`.

In that run cds was stopped by its 60-minute bench limit during the whole-column row
at every corner, so no cds_step figure was read; the limit is now 100 minutes. The
tt figure above (code 751 against an ideal of 755.9 for a 147.6 mV step) is from an
earlier `signoff sim signoff/haytap.toml cds --corner tt` with the charge pump before
its cascodes were added. The transfer rows read −43 against −41.0 (dark) and 765
against 770.5 (a 150.5 mV step).

Bench times in that run (wall time of the longest run on 8 cores): transfer 62 min,
cds over 60 min (stopped), dll_lock 11 min, front_stop 10 min, dll_range 3 min,
phase_spacing 38 s a sample, the others under 10 s.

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
| scripts | synthesis and netlist conversion |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | the project's own tests, cases and planted faults |
| doc | design review table and design notes |
