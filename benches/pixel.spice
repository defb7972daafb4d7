* 4T pixel, column line and column load for the whole-column benches
* the bench sets the photodiode's charge with .ic on pd, below the reset drain

.subckt pixel col pix_rst pix_tx sel load_en vpix vdd vss

* row driver, level shifting the IP's strobes to vpix
erst rst_drive vss vol='v(pix_rst, vss) > v(vdd, vss)/2 ? v(vpix, vss) : 0'
etx tx_drive vss vol='v(pix_tx, vss) > v(vdd, vss)/2 ? v(vpix, vss) : 0'
esel sel_drive vss vol='v(sel, vss) > v(vdd, vss)/2 ? v(vpix, vss) : 0'
rrst rst_drive rst_gate 2k
rtx tx_drive tx_gate 2k
rsel sel_drive sel_gate 2k

* reset drain a third below the pixel supply, so the reset level sits near 1.1 V on col
erd drain vss vol='v(vpix, vss) * 2 / 3'
rrd drain drain_pix 100

* photodiode and floating diffusion, large enough that junction leakage
* moves the column by well under an LSB during a conversion
cpd pd vss 40f
cfd fd vss 40f
xtx pd tx_gate fd vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrst drain_pix rst_gate fd vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf vpix fd sf vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel sf sel_gate line_top vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* column line, 2 kohm and 2 pF in two sections
cline_top line_top vss 0.5p
rline_a line_top line_mid 1k
cline_mid line_mid vss 1p
rline_b line_mid col 1k
cline_end col vss 0.5p

* column load, 8 uA, off while load_en is low
iref vpix bias_load 8u
xdiode bias_load bias_load vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload load_tail bias_load vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable line_top load_en load_tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
