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

RESULTS_TABLE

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
