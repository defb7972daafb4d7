v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ref_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vcp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vcn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {opin.sym} -400 200 0 0 {name=p6 lab=tap0}
C {opin.sym} -400 240 0 0 {name=p7 lab=tap1}
C {opin.sym} -400 280 0 0 {name=p8 lab=tap2}
C {opin.sym} -400 320 0 0 {name=p9 lab=tap3}
C {opin.sym} -400 360 0 0 {name=p10 lab=tap4}
C {opin.sym} -400 400 0 0 {name=p11 lab=tap5}
C {opin.sym} -400 440 0 0 {name=p12 lab=tap6}
C {opin.sym} -400 480 0 0 {name=p13 lab=tap7}
C {opin.sym} -400 520 0 0 {name=p14 lab=tapn0}
C {opin.sym} -400 560 0 0 {name=p15 lab=tapn1}
C {opin.sym} -400 600 0 0 {name=p16 lab=tapn2}
C {opin.sym} -400 640 0 0 {name=p17 lab=tapn3}
C {opin.sym} -400 680 0 0 {name=p18 lab=tapn4}
C {opin.sym} -400 720 0 0 {name=p19 lab=tapn5}
C {opin.sym} -400 760 0 0 {name=p20 lab=tapn6}
C {opin.sym} -400 800 0 0 {name=p21 lab=tapn7}
C {iopin.sym} -400 840 0 0 {name=p22 lab=vdd}
C {iopin.sym} -400 880 0 0 {name=p23 lab=vss}
C {dll_bias.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -100 0 0 0 {name=l_x0_vcp sig_type=std_logic lab=vcp}
C {lab_pin.sym} -100 20 0 0 {name=l_x0_vcn sig_type=std_logic lab=vcn}
C {lab_pin.sym} -100 40 0 0 {name=l_x0_ibias sig_type=std_logic lab=ibias}
C {lab_pin.sym} -100 60 0 0 {name=l_x0_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} -100 80 0 0 {name=l_x0_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} -100 100 0 0 {name=l_x0_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 120 0 0 {name=l_x0_vss sig_type=std_logic lab=vss}
T {starving bias replica} 40 -60 0 0 0.2 0.2 {}
C {delay_cell.sym} 420 0 0 0 {name=xfirst}
C {lab_pin.sym} 320 0 0 0 {name=l_xfirst_in_p sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 320 20 0 0 {name=l_xfirst_in_n sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 320 40 0 0 {name=l_xfirst_out_p sig_type=std_logic lab=dummy_p0}
C {lab_pin.sym} 320 60 0 0 {name=l_xfirst_out_n sig_type=std_logic lab=dummy_n0}
C {lab_pin.sym} 320 80 0 0 {name=l_xfirst_tap sig_type=std_logic lab=dummy_t0}
C {lab_pin.sym} 320 100 0 0 {name=l_xfirst_tapn sig_type=std_logic lab=dummy_tn0}
C {lab_pin.sym} 320 120 0 0 {name=l_xfirst_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 140 0 0 {name=l_xfirst_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 160 0 0 {name=l_xfirst_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 180 0 0 {name=l_xfirst_vss sig_type=std_logic lab=vss}
T {dummy beside cell 0 for an equal row end} 460 -60 0 0 0.2 0.2 {}
C {delay_cell.sym} 840 0 0 0 {name=x1}
C {lab_pin.sym} 740 0 0 0 {name=l_x1_in_p sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 740 20 0 0 {name=l_x1_in_n sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 740 40 0 0 {name=l_x1_out_p sig_type=std_logic lab=line_p0}
C {lab_pin.sym} 740 60 0 0 {name=l_x1_out_n sig_type=std_logic lab=line_n0}
C {lab_pin.sym} 740 80 0 0 {name=l_x1_tap sig_type=std_logic lab=tap0}
C {lab_pin.sym} 740 100 0 0 {name=l_x1_tapn sig_type=std_logic lab=tapn0}
C {lab_pin.sym} 740 120 0 0 {name=l_x1_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 140 0 0 {name=l_x1_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 160 0 0 {name=l_x1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 180 0 0 {name=l_x1_vss sig_type=std_logic lab=vss}
T {delay stage 0} 880 -60 0 0 0.2 0.2 {}
C {delay_cell.sym} 1260 0 0 0 {name=x2}
C {lab_pin.sym} 1160 0 0 0 {name=l_x2_in_p sig_type=std_logic lab=line_p0}
C {lab_pin.sym} 1160 20 0 0 {name=l_x2_in_n sig_type=std_logic lab=line_n0}
C {lab_pin.sym} 1160 40 0 0 {name=l_x2_out_p sig_type=std_logic lab=line_p1}
C {lab_pin.sym} 1160 60 0 0 {name=l_x2_out_n sig_type=std_logic lab=line_n1}
C {lab_pin.sym} 1160 80 0 0 {name=l_x2_tap sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1160 100 0 0 {name=l_x2_tapn sig_type=std_logic lab=tapn1}
C {lab_pin.sym} 1160 120 0 0 {name=l_x2_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 140 0 0 {name=l_x2_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1160 160 0 0 {name=l_x2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 180 0 0 {name=l_x2_vss sig_type=std_logic lab=vss}
T {delay stage 1} 1300 -60 0 0 0.2 0.2 {}
C {delay_cell.sym} 1680 0 0 0 {name=x3}
C {lab_pin.sym} 1580 0 0 0 {name=l_x3_in_p sig_type=std_logic lab=line_p1}
C {lab_pin.sym} 1580 20 0 0 {name=l_x3_in_n sig_type=std_logic lab=line_n1}
C {lab_pin.sym} 1580 40 0 0 {name=l_x3_out_p sig_type=std_logic lab=line_p2}
C {lab_pin.sym} 1580 60 0 0 {name=l_x3_out_n sig_type=std_logic lab=line_n2}
C {lab_pin.sym} 1580 80 0 0 {name=l_x3_tap sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1580 100 0 0 {name=l_x3_tapn sig_type=std_logic lab=tapn2}
C {lab_pin.sym} 1580 120 0 0 {name=l_x3_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 140 0 0 {name=l_x3_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 160 0 0 {name=l_x3_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 180 0 0 {name=l_x3_vss sig_type=std_logic lab=vss}
T {delay stage 2} 1720 -60 0 0 0.2 0.2 {}
C {delay_cell.sym} 2100 0 0 0 {name=x4}
C {lab_pin.sym} 2000 0 0 0 {name=l_x4_in_p sig_type=std_logic lab=line_p2}
C {lab_pin.sym} 2000 20 0 0 {name=l_x4_in_n sig_type=std_logic lab=line_n2}
C {lab_pin.sym} 2000 40 0 0 {name=l_x4_out_p sig_type=std_logic lab=line_p3}
C {lab_pin.sym} 2000 60 0 0 {name=l_x4_out_n sig_type=std_logic lab=line_n3}
C {lab_pin.sym} 2000 80 0 0 {name=l_x4_tap sig_type=std_logic lab=tap3}
C {lab_pin.sym} 2000 100 0 0 {name=l_x4_tapn sig_type=std_logic lab=tapn3}
C {lab_pin.sym} 2000 120 0 0 {name=l_x4_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2000 140 0 0 {name=l_x4_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2000 160 0 0 {name=l_x4_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 180 0 0 {name=l_x4_vss sig_type=std_logic lab=vss}
T {delay stage 3} 2140 -60 0 0 0.2 0.2 {}
C {delay_cell.sym} 0 260 0 0 {name=x5}
C {lab_pin.sym} -100 260 0 0 {name=l_x5_in_p sig_type=std_logic lab=line_p3}
C {lab_pin.sym} -100 280 0 0 {name=l_x5_in_n sig_type=std_logic lab=line_n3}
C {lab_pin.sym} -100 300 0 0 {name=l_x5_out_p sig_type=std_logic lab=line_p4}
C {lab_pin.sym} -100 320 0 0 {name=l_x5_out_n sig_type=std_logic lab=line_n4}
C {lab_pin.sym} -100 340 0 0 {name=l_x5_tap sig_type=std_logic lab=tap4}
C {lab_pin.sym} -100 360 0 0 {name=l_x5_tapn sig_type=std_logic lab=tapn4}
C {lab_pin.sym} -100 380 0 0 {name=l_x5_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} -100 400 0 0 {name=l_x5_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} -100 420 0 0 {name=l_x5_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 440 0 0 {name=l_x5_vss sig_type=std_logic lab=vss}
T {delay stage 4} 40 200 0 0 0.2 0.2 {}
C {delay_cell.sym} 420 260 0 0 {name=x6}
C {lab_pin.sym} 320 260 0 0 {name=l_x6_in_p sig_type=std_logic lab=line_p4}
C {lab_pin.sym} 320 280 0 0 {name=l_x6_in_n sig_type=std_logic lab=line_n4}
C {lab_pin.sym} 320 300 0 0 {name=l_x6_out_p sig_type=std_logic lab=line_p5}
C {lab_pin.sym} 320 320 0 0 {name=l_x6_out_n sig_type=std_logic lab=line_n5}
C {lab_pin.sym} 320 340 0 0 {name=l_x6_tap sig_type=std_logic lab=tap5}
C {lab_pin.sym} 320 360 0 0 {name=l_x6_tapn sig_type=std_logic lab=tapn5}
C {lab_pin.sym} 320 380 0 0 {name=l_x6_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 400 0 0 {name=l_x6_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 420 0 0 {name=l_x6_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 440 0 0 {name=l_x6_vss sig_type=std_logic lab=vss}
T {delay stage 5} 460 200 0 0 0.2 0.2 {}
C {delay_cell.sym} 840 260 0 0 {name=x7}
C {lab_pin.sym} 740 260 0 0 {name=l_x7_in_p sig_type=std_logic lab=line_p5}
C {lab_pin.sym} 740 280 0 0 {name=l_x7_in_n sig_type=std_logic lab=line_n5}
C {lab_pin.sym} 740 300 0 0 {name=l_x7_out_p sig_type=std_logic lab=line_p6}
C {lab_pin.sym} 740 320 0 0 {name=l_x7_out_n sig_type=std_logic lab=line_n6}
C {lab_pin.sym} 740 340 0 0 {name=l_x7_tap sig_type=std_logic lab=tap6}
C {lab_pin.sym} 740 360 0 0 {name=l_x7_tapn sig_type=std_logic lab=tapn6}
C {lab_pin.sym} 740 380 0 0 {name=l_x7_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 400 0 0 {name=l_x7_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 420 0 0 {name=l_x7_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 440 0 0 {name=l_x7_vss sig_type=std_logic lab=vss}
T {delay stage 6} 880 200 0 0 0.2 0.2 {}
C {delay_cell.sym} 1260 260 0 0 {name=x8}
C {lab_pin.sym} 1160 260 0 0 {name=l_x8_in_p sig_type=std_logic lab=line_p6}
C {lab_pin.sym} 1160 280 0 0 {name=l_x8_in_n sig_type=std_logic lab=line_n6}
C {lab_pin.sym} 1160 300 0 0 {name=l_x8_out_p sig_type=std_logic lab=line_p7}
C {lab_pin.sym} 1160 320 0 0 {name=l_x8_out_n sig_type=std_logic lab=line_n7}
C {lab_pin.sym} 1160 340 0 0 {name=l_x8_tap sig_type=std_logic lab=tap7}
C {lab_pin.sym} 1160 360 0 0 {name=l_x8_tapn sig_type=std_logic lab=tapn7}
C {lab_pin.sym} 1160 380 0 0 {name=l_x8_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 400 0 0 {name=l_x8_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1160 420 0 0 {name=l_x8_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 440 0 0 {name=l_x8_vss sig_type=std_logic lab=vss}
T {delay stage 7} 1300 200 0 0 0.2 0.2 {}
C {delay_cell.sym} 1680 260 0 0 {name=xlast}
C {lab_pin.sym} 1580 260 0 0 {name=l_xlast_in_p sig_type=std_logic lab=line_p7}
C {lab_pin.sym} 1580 280 0 0 {name=l_xlast_in_n sig_type=std_logic lab=line_n7}
C {lab_pin.sym} 1580 300 0 0 {name=l_xlast_out_p sig_type=std_logic lab=dummy_p1}
C {lab_pin.sym} 1580 320 0 0 {name=l_xlast_out_n sig_type=std_logic lab=dummy_n1}
C {lab_pin.sym} 1580 340 0 0 {name=l_xlast_tap sig_type=std_logic lab=dummy_t1}
C {lab_pin.sym} 1580 360 0 0 {name=l_xlast_tapn sig_type=std_logic lab=dummy_tn1}
C {lab_pin.sym} 1580 380 0 0 {name=l_xlast_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 400 0 0 {name=l_xlast_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 420 0 0 {name=l_xlast_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 440 0 0 {name=l_xlast_vss sig_type=std_logic lab=vss}
T {dummy load so cell 7 sees a next stage} 1720 200 0 0 0.2 0.2 {}
C {capa.sym} 2100 260 0 0 {name=C1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 230 0 0 {name=l_C1_p sig_type=std_logic lab=tap0}
C {lab_pin.sym} 2100 290 0 0 {name=l_C1_m sig_type=std_logic lab=vss}
T {wire estimate} 2140 200 0 0 0.2 0.2 {}
C {capa.sym} 0 520 0 0 {name=C2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 490 0 0 {name=l_C2_p sig_type=std_logic lab=tapn0}
C {lab_pin.sym} 0 550 0 0 {name=l_C2_m sig_type=std_logic lab=vss}
T {wire estimate} 40 460 0 0 0.2 0.2 {}
C {capa.sym} 420 520 0 0 {name=C3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 420 490 0 0 {name=l_C3_p sig_type=std_logic lab=tap1}
C {lab_pin.sym} 420 550 0 0 {name=l_C3_m sig_type=std_logic lab=vss}
T {wire estimate} 460 460 0 0 0.2 0.2 {}
C {capa.sym} 840 520 0 0 {name=C4
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 840 490 0 0 {name=l_C4_p sig_type=std_logic lab=tapn1}
C {lab_pin.sym} 840 550 0 0 {name=l_C4_m sig_type=std_logic lab=vss}
T {wire estimate} 880 460 0 0 0.2 0.2 {}
C {capa.sym} 1260 520 0 0 {name=C5
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1260 490 0 0 {name=l_C5_p sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1260 550 0 0 {name=l_C5_m sig_type=std_logic lab=vss}
T {wire estimate} 1300 460 0 0 0.2 0.2 {}
C {capa.sym} 1680 520 0 0 {name=C6
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1680 490 0 0 {name=l_C6_p sig_type=std_logic lab=tapn2}
C {lab_pin.sym} 1680 550 0 0 {name=l_C6_m sig_type=std_logic lab=vss}
T {wire estimate} 1720 460 0 0 0.2 0.2 {}
C {capa.sym} 2100 520 0 0 {name=C7
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 490 0 0 {name=l_C7_p sig_type=std_logic lab=tap3}
C {lab_pin.sym} 2100 550 0 0 {name=l_C7_m sig_type=std_logic lab=vss}
T {wire estimate} 2140 460 0 0 0.2 0.2 {}
C {capa.sym} 0 780 0 0 {name=C8
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 750 0 0 {name=l_C8_p sig_type=std_logic lab=tapn3}
C {lab_pin.sym} 0 810 0 0 {name=l_C8_m sig_type=std_logic lab=vss}
T {wire estimate} 40 720 0 0 0.2 0.2 {}
C {capa.sym} 420 780 0 0 {name=C9
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 420 750 0 0 {name=l_C9_p sig_type=std_logic lab=tap4}
C {lab_pin.sym} 420 810 0 0 {name=l_C9_m sig_type=std_logic lab=vss}
T {wire estimate} 460 720 0 0 0.2 0.2 {}
C {capa.sym} 840 780 0 0 {name=C10
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 840 750 0 0 {name=l_C10_p sig_type=std_logic lab=tapn4}
C {lab_pin.sym} 840 810 0 0 {name=l_C10_m sig_type=std_logic lab=vss}
T {wire estimate} 880 720 0 0 0.2 0.2 {}
C {capa.sym} 1260 780 0 0 {name=C11
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1260 750 0 0 {name=l_C11_p sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1260 810 0 0 {name=l_C11_m sig_type=std_logic lab=vss}
T {wire estimate} 1300 720 0 0 0.2 0.2 {}
C {capa.sym} 1680 780 0 0 {name=C12
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1680 750 0 0 {name=l_C12_p sig_type=std_logic lab=tapn5}
C {lab_pin.sym} 1680 810 0 0 {name=l_C12_m sig_type=std_logic lab=vss}
T {wire estimate} 1720 720 0 0 0.2 0.2 {}
C {capa.sym} 2100 780 0 0 {name=C13
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 750 0 0 {name=l_C13_p sig_type=std_logic lab=tap6}
C {lab_pin.sym} 2100 810 0 0 {name=l_C13_m sig_type=std_logic lab=vss}
T {wire estimate} 2140 720 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=C14
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1010 0 0 {name=l_C14_p sig_type=std_logic lab=tapn6}
C {lab_pin.sym} 0 1070 0 0 {name=l_C14_m sig_type=std_logic lab=vss}
T {wire estimate} 40 980 0 0 0.2 0.2 {}
C {capa.sym} 420 1040 0 0 {name=C15
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 420 1010 0 0 {name=l_C15_p sig_type=std_logic lab=tap7}
C {lab_pin.sym} 420 1070 0 0 {name=l_C15_m sig_type=std_logic lab=vss}
T {wire estimate} 460 980 0 0 0.2 0.2 {}
C {capa.sym} 840 1040 0 0 {name=C16
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 840 1010 0 0 {name=l_C16_p sig_type=std_logic lab=tapn7}
C {lab_pin.sym} 840 1070 0 0 {name=l_C16_m sig_type=std_logic lab=vss}
T {wire estimate} 880 980 0 0 0.2 0.2 {}
C {capa.sym} 1260 1040 0 0 {name=C17
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1260 1010 0 0 {name=l_C17_p sig_type=std_logic lab=dummy_t0}
C {lab_pin.sym} 1260 1070 0 0 {name=l_C17_m sig_type=std_logic lab=vss}
T {wire estimate} 1300 980 0 0 0.2 0.2 {}
C {capa.sym} 1680 1040 0 0 {name=C18
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1680 1010 0 0 {name=l_C18_p sig_type=std_logic lab=dummy_tn0}
C {lab_pin.sym} 1680 1070 0 0 {name=l_C18_m sig_type=std_logic lab=vss}
T {wire estimate} 1720 980 0 0 0.2 0.2 {}
C {capa.sym} 2100 1040 0 0 {name=C19
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 1010 0 0 {name=l_C19_p sig_type=std_logic lab=dummy_t1}
C {lab_pin.sym} 2100 1070 0 0 {name=l_C19_m sig_type=std_logic lab=vss}
T {wire estimate} 2140 980 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=C20
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1270 0 0 {name=l_C20_p sig_type=std_logic lab=dummy_tn1}
C {lab_pin.sym} 0 1330 0 0 {name=l_C20_m sig_type=std_logic lab=vss}
T {wire estimate} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=MLP0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 1330 0 1 {name=l_MLP0_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1300 0 0 {name=l_MLP0_G sig_type=std_logic lab=tap0}
C {lab_pin.sym} 440 1270 0 1 {name=l_MLP0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1300 0 1 {name=l_MLP0_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MLN0
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 1270 0 1 {name=l_MLN0_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1300 0 0 {name=l_MLN0_G sig_type=std_logic lab=tap0}
C {lab_pin.sym} 860 1330 0 1 {name=l_MLN0_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1300 0 1 {name=l_MLN0_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1300 0 0 {name=MLP1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 1330 0 1 {name=l_MLP1_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1300 0 0 {name=l_MLP1_G sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1280 1270 0 1 {name=l_MLP1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1300 0 1 {name=l_MLP1_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 1300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1300 0 0 {name=MLN1
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 1270 0 1 {name=l_MLN1_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1300 0 0 {name=l_MLN1_G sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1700 1330 0 1 {name=l_MLN1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1300 0 1 {name=l_MLN1_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 1720 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=MLP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1330 0 1 {name=l_MLP2_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1300 0 0 {name=l_MLP2_G sig_type=std_logic lab=tap2}
C {lab_pin.sym} 2120 1270 0 1 {name=l_MLP2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1300 0 1 {name=l_MLP2_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MLN2
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 1 {name=l_MLN2_D sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1560 0 0 {name=l_MLN2_G sig_type=std_logic lab=tap2}
C {lab_pin.sym} 20 1590 0 1 {name=l_MLN2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l_MLN2_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 40 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1560 0 0 {name=MLP3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 1590 0 1 {name=l_MLP3_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1560 0 0 {name=l_MLP3_G sig_type=std_logic lab=tap3}
C {lab_pin.sym} 440 1530 0 1 {name=l_MLP3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1560 0 1 {name=l_MLP3_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 460 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1560 0 0 {name=MLN3
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 1530 0 1 {name=l_MLN3_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1560 0 0 {name=l_MLN3_G sig_type=std_logic lab=tap3}
C {lab_pin.sym} 860 1590 0 1 {name=l_MLN3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1560 0 1 {name=l_MLN3_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 880 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1560 0 0 {name=MLP4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 1590 0 1 {name=l_MLP4_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1560 0 0 {name=l_MLP4_G sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1280 1530 0 1 {name=l_MLP4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1560 0 1 {name=l_MLP4_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 1300 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1560 0 0 {name=MLN4
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 1530 0 1 {name=l_MLN4_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1560 0 0 {name=l_MLN4_G sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1700 1590 0 1 {name=l_MLN4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1560 0 1 {name=l_MLN4_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 1720 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1560 0 0 {name=MLP5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1590 0 1 {name=l_MLP5_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1560 0 0 {name=l_MLP5_G sig_type=std_logic lab=tap5}
C {lab_pin.sym} 2120 1530 0 1 {name=l_MLP5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1560 0 1 {name=l_MLP5_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 2140 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MLN5
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1790 0 1 {name=l_MLN5_D sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1820 0 0 {name=l_MLN5_G sig_type=std_logic lab=tap5}
C {lab_pin.sym} 20 1850 0 1 {name=l_MLN5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l_MLN5_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 40 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1820 0 0 {name=MLP6
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 1850 0 1 {name=l_MLP6_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1820 0 0 {name=l_MLP6_G sig_type=std_logic lab=tap6}
C {lab_pin.sym} 440 1790 0 1 {name=l_MLP6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1820 0 1 {name=l_MLP6_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 460 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=MLN6
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 1790 0 1 {name=l_MLN6_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1820 0 0 {name=l_MLN6_G sig_type=std_logic lab=tap6}
C {lab_pin.sym} 860 1850 0 1 {name=l_MLN6_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1820 0 1 {name=l_MLN6_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 880 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1820 0 0 {name=MLP7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 1850 0 1 {name=l_MLP7_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1820 0 0 {name=l_MLP7_G sig_type=std_logic lab=tap7}
C {lab_pin.sym} 1280 1790 0 1 {name=l_MLP7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1820 0 1 {name=l_MLP7_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 1300 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1820 0 0 {name=MLN7
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 1790 0 1 {name=l_MLN7_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1820 0 0 {name=l_MLN7_G sig_type=std_logic lab=tap7}
C {lab_pin.sym} 1700 1850 0 1 {name=l_MLN7_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1820 0 1 {name=l_MLN7_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 1720 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1820 0 0 {name=MLP8
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1850 0 1 {name=l_MLP8_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1820 0 0 {name=l_MLP8_G sig_type=std_logic lab=tapn0}
C {lab_pin.sym} 2120 1790 0 1 {name=l_MLP8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1820 0 1 {name=l_MLP8_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 2140 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MLN8
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2050 0 1 {name=l_MLN8_D sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2080 0 0 {name=l_MLN8_G sig_type=std_logic lab=tapn0}
C {lab_pin.sym} 20 2110 0 1 {name=l_MLN8_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l_MLN8_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2080 0 0 {name=MLP9
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 2110 0 1 {name=l_MLP9_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2080 0 0 {name=l_MLP9_G sig_type=std_logic lab=tapn1}
C {lab_pin.sym} 440 2050 0 1 {name=l_MLP9_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2080 0 1 {name=l_MLP9_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 460 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2080 0 0 {name=MLN9
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 2050 0 1 {name=l_MLN9_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2080 0 0 {name=l_MLN9_G sig_type=std_logic lab=tapn1}
C {lab_pin.sym} 860 2110 0 1 {name=l_MLN9_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2080 0 1 {name=l_MLN9_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 880 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2080 0 0 {name=MLP10
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 2110 0 1 {name=l_MLP10_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2080 0 0 {name=l_MLP10_G sig_type=std_logic lab=tapn2}
C {lab_pin.sym} 1280 2050 0 1 {name=l_MLP10_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2080 0 1 {name=l_MLP10_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 1300 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2080 0 0 {name=MLN10
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 2050 0 1 {name=l_MLN10_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2080 0 0 {name=l_MLN10_G sig_type=std_logic lab=tapn2}
C {lab_pin.sym} 1700 2110 0 1 {name=l_MLN10_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2080 0 1 {name=l_MLN10_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 1720 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2080 0 0 {name=MLP11
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 2110 0 1 {name=l_MLP11_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 2080 0 0 {name=l_MLP11_G sig_type=std_logic lab=tapn3}
C {lab_pin.sym} 2120 2050 0 1 {name=l_MLP11_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2080 0 1 {name=l_MLP11_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 2140 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MLN11
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2310 0 1 {name=l_MLN11_D sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2340 0 0 {name=l_MLN11_G sig_type=std_logic lab=tapn3}
C {lab_pin.sym} 20 2370 0 1 {name=l_MLN11_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=l_MLN11_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 40 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2340 0 0 {name=MLP12
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 2370 0 1 {name=l_MLP12_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2340 0 0 {name=l_MLP12_G sig_type=std_logic lab=tapn4}
C {lab_pin.sym} 440 2310 0 1 {name=l_MLP12_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2340 0 1 {name=l_MLP12_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 460 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2340 0 0 {name=MLN12
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 2310 0 1 {name=l_MLN12_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2340 0 0 {name=l_MLN12_G sig_type=std_logic lab=tapn4}
C {lab_pin.sym} 860 2370 0 1 {name=l_MLN12_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2340 0 1 {name=l_MLN12_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 880 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2340 0 0 {name=MLP13
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 2370 0 1 {name=l_MLP13_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2340 0 0 {name=l_MLP13_G sig_type=std_logic lab=tapn5}
C {lab_pin.sym} 1280 2310 0 1 {name=l_MLP13_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2340 0 1 {name=l_MLP13_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 1300 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2340 0 0 {name=MLN13
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 2310 0 1 {name=l_MLN13_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2340 0 0 {name=l_MLN13_G sig_type=std_logic lab=tapn5}
C {lab_pin.sym} 1700 2370 0 1 {name=l_MLN13_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2340 0 1 {name=l_MLN13_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 1720 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2340 0 0 {name=MLP14
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 2370 0 1 {name=l_MLP14_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 2340 0 0 {name=l_MLP14_G sig_type=std_logic lab=tapn6}
C {lab_pin.sym} 2120 2310 0 1 {name=l_MLP14_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2340 0 1 {name=l_MLP14_B sig_type=std_logic lab=vdd}
T {same load as the pfd input on tapn7} 2140 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MLN14
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2570 0 1 {name=l_MLN14_D sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2600 0 0 {name=l_MLN14_G sig_type=std_logic lab=tapn6}
C {lab_pin.sym} 20 2630 0 1 {name=l_MLN14_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l_MLN14_B sig_type=std_logic lab=vss}
T {same load as the pfd input on tapn7} 40 2540 0 0 0.2 0.2 {}
C {capa.sym} 420 2600 0 0 {name=C21
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 420 2570 0 0 {name=l_C21_p sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 2630 0 0 {name=l_C21_m sig_type=std_logic lab=vss}
T {wire estimate, bias strap} 460 2540 0 0 0.2 0.2 {}
C {capa.sym} 840 2600 0 0 {name=C22
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 840 2570 0 0 {name=l_C22_p sig_type=std_logic lab=vbn}
C {lab_pin.sym} 840 2630 0 0 {name=l_C22_m sig_type=std_logic lab=vss}
T {wire estimate, bias strap} 880 2540 0 0 0.2 0.2 {}
