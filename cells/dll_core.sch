v {xschem version=3.4.7 file_version=1.2}
C {ipin.sym} 120 -40 0 0 {name=p1 lab=ref_p}
C {ipin.sym} 120 -20 0 0 {name=p2 lab=ref_n}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=vcp}
C {ipin.sym} -300 -20 0 0 {name=p4 lab=vcn}
C {ipin.sym} -300 20 0 0 {name=p5 lab=ibias}
C {opin.sym} 580 360 1 0 {name=p6 lab=tap0}
C {opin.sym} 840 360 1 0 {name=p7 lab=tap1}
C {opin.sym} 1100 360 1 0 {name=p8 lab=tap2}
C {opin.sym} 1360 360 1 0 {name=p9 lab=tap3}
C {opin.sym} 1620 360 1 0 {name=p10 lab=tap4}
C {opin.sym} 1880 360 1 0 {name=p11 lab=tap5}
C {opin.sym} 2140 360 1 0 {name=p12 lab=tap6}
C {opin.sym} 2400 360 1 0 {name=p13 lab=tap7}
C {opin.sym} 540 540 1 0 {name=p14 lab=tapn0}
C {opin.sym} 800 540 1 0 {name=p15 lab=tapn1}
C {opin.sym} 1060 540 1 0 {name=p16 lab=tapn2}
C {opin.sym} 1320 540 1 0 {name=p17 lab=tapn3}
C {opin.sym} 1580 540 1 0 {name=p18 lab=tapn4}
C {opin.sym} 1840 540 1 0 {name=p19 lab=tapn5}
C {opin.sym} 2100 540 1 0 {name=p20 lab=tapn6}
C {opin.sym} 2360 540 1 0 {name=p21 lab=tapn7}
C {iopin.sym} -300 -300 0 1 {name=p22 lab=vdd}
C {iopin.sym} -300 600 0 1 {name=p23 lab=vss}
N -300 -300 2900 -300 {lab=vdd}
N -300 600 2920 600 {lab=vss}
C {dll_bias.sym} -100 0 0 0 {name=x0}
N -300 -40 -200 -40 {lab=vcp}
N -300 -20 -200 -20 {lab=vcn}
N -300 20 -200 20 {lab=ibias}
N -100 -100 -100 -300 {lab=vdd}
N -100 100 -100 600 {lab=vss}
N 0 -40 40 -40 {lab=vbp}
N 40 -40 40 -220 {lab=vbp}
N 40 -220 2700 -220 {lab=vbp}
N 0 -20 60 -20 {lab=vbn}
N 60 -20 60 -200 {lab=vbn}
N 60 -200 2700 -200 {lab=vbn}
C {lab_wire.sym} 1500 -220 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1500 -200 0 0 {name=l2 sig_type=std_logic lab=vbn}
N 120 -40 200 -40 {lab=ref_p}
N 180 -40 180 -150 {lab=ref_p}
N 180 -150 440 -150 {lab=ref_p}
N 440 -150 440 -40 {lab=ref_p}
N 440 -40 460 -40 {lab=ref_p}
N 120 -20 200 -20 {lab=ref_n}
N 160 -20 160 -130 {lab=ref_n}
N 160 -130 420 -130 {lab=ref_n}
N 420 -130 420 -20 {lab=ref_n}
N 420 -20 460 -20 {lab=ref_n}
N 200 180 2900 180 {lab=vdd}
N 200 300 2920 300 {lab=vss}
N 200 380 2900 380 {lab=vdd}
N 200 500 2920 500 {lab=vss}
N 2900 -300 2900 380 {lab=vdd}
N 2920 300 2920 600 {lab=vss}
C {delay_cell.sym} 300 0 0 0 {name=xfirst}
N 260 -100 260 -220 {lab=vbp}
N 280 -100 280 -200 {lab=vbn}
N 320 -100 320 -300 {lab=vdd}
N 240 100 240 600 {lab=vss}
C {delay_cell.sym} 560 0 0 0 {name=x1}
N 520 -100 520 -220 {lab=vbp}
N 540 -100 540 -200 {lab=vbn}
N 580 -100 580 -300 {lab=vdd}
N 500 100 500 600 {lab=vss}
C {delay_cell.sym} 820 0 0 0 {name=x2}
N 780 -100 780 -220 {lab=vbp}
N 800 -100 800 -200 {lab=vbn}
N 840 -100 840 -300 {lab=vdd}
N 760 100 760 600 {lab=vss}
C {delay_cell.sym} 1080 0 0 0 {name=x3}
N 1040 -100 1040 -220 {lab=vbp}
N 1060 -100 1060 -200 {lab=vbn}
N 1100 -100 1100 -300 {lab=vdd}
N 1020 100 1020 600 {lab=vss}
C {delay_cell.sym} 1340 0 0 0 {name=x4}
N 1300 -100 1300 -220 {lab=vbp}
N 1320 -100 1320 -200 {lab=vbn}
N 1360 -100 1360 -300 {lab=vdd}
N 1280 100 1280 600 {lab=vss}
C {delay_cell.sym} 1600 0 0 0 {name=x5}
N 1560 -100 1560 -220 {lab=vbp}
N 1580 -100 1580 -200 {lab=vbn}
N 1620 -100 1620 -300 {lab=vdd}
N 1540 100 1540 600 {lab=vss}
C {delay_cell.sym} 1860 0 0 0 {name=x6}
N 1820 -100 1820 -220 {lab=vbp}
N 1840 -100 1840 -200 {lab=vbn}
N 1880 -100 1880 -300 {lab=vdd}
N 1800 100 1800 600 {lab=vss}
C {delay_cell.sym} 2120 0 0 0 {name=x7}
N 2080 -100 2080 -220 {lab=vbp}
N 2100 -100 2100 -200 {lab=vbn}
N 2140 -100 2140 -300 {lab=vdd}
N 2060 100 2060 600 {lab=vss}
C {delay_cell.sym} 2380 0 0 0 {name=x8}
N 2340 -100 2340 -220 {lab=vbp}
N 2360 -100 2360 -200 {lab=vbn}
N 2400 -100 2400 -300 {lab=vdd}
N 2320 100 2320 600 {lab=vss}
C {delay_cell.sym} 2640 0 0 0 {name=xlast}
N 2600 -100 2600 -220 {lab=vbp}
N 2620 -100 2620 -200 {lab=vbn}
N 2660 -100 2660 -300 {lab=vdd}
N 2580 100 2580 600 {lab=vss}
N 660 -40 720 -40 {lab=line_p0}
N 660 -20 720 -20 {lab=line_n0}
C {lab_wire.sym} 690 -40 0 0 {name=l12 sig_type=std_logic lab=line_p0}
C {lab_wire.sym} 690 -20 0 0 {name=l13 sig_type=std_logic lab=line_n0}
N 920 -40 980 -40 {lab=line_p1}
N 920 -20 980 -20 {lab=line_n1}
C {lab_wire.sym} 950 -40 0 0 {name=l14 sig_type=std_logic lab=line_p1}
C {lab_wire.sym} 950 -20 0 0 {name=l15 sig_type=std_logic lab=line_n1}
N 1180 -40 1240 -40 {lab=line_p2}
N 1180 -20 1240 -20 {lab=line_n2}
C {lab_wire.sym} 1210 -40 0 0 {name=l16 sig_type=std_logic lab=line_p2}
C {lab_wire.sym} 1210 -20 0 0 {name=l17 sig_type=std_logic lab=line_n2}
N 1440 -40 1500 -40 {lab=line_p3}
N 1440 -20 1500 -20 {lab=line_n3}
C {lab_wire.sym} 1470 -40 0 0 {name=l18 sig_type=std_logic lab=line_p3}
C {lab_wire.sym} 1470 -20 0 0 {name=l19 sig_type=std_logic lab=line_n3}
N 1700 -40 1760 -40 {lab=line_p4}
N 1700 -20 1760 -20 {lab=line_n4}
C {lab_wire.sym} 1730 -40 0 0 {name=l20 sig_type=std_logic lab=line_p4}
C {lab_wire.sym} 1730 -20 0 0 {name=l21 sig_type=std_logic lab=line_n4}
N 1960 -40 2020 -40 {lab=line_p5}
N 1960 -20 2020 -20 {lab=line_n5}
C {lab_wire.sym} 1990 -40 0 0 {name=l22 sig_type=std_logic lab=line_p5}
C {lab_wire.sym} 1990 -20 0 0 {name=l23 sig_type=std_logic lab=line_n5}
N 2220 -40 2280 -40 {lab=line_p6}
N 2220 -20 2280 -20 {lab=line_n6}
C {lab_wire.sym} 2250 -40 0 0 {name=l24 sig_type=std_logic lab=line_p6}
C {lab_wire.sym} 2250 -20 0 0 {name=l25 sig_type=std_logic lab=line_n6}
N 2480 -40 2540 -40 {lab=line_p7}
N 2480 -20 2540 -20 {lab=line_n7}
C {lab_wire.sym} 2510 -40 0 0 {name=l26 sig_type=std_logic lab=line_p7}
C {lab_wire.sym} 2510 -20 0 0 {name=l27 sig_type=std_logic lab=line_n7}
N 580 100 580 240 {lab=tap0}
N 580 240 580 360 {lab=tap0}
C {tap_load.sym} 640 240 0 0 {name=xload0}
N 540 100 540 440 {lab=tapn0}
N 540 440 540 540 {lab=tapn0}
C {tap_load.sym} 600 440 0 0 {name=xloadn0}
N 840 100 840 240 {lab=tap1}
N 840 240 840 360 {lab=tap1}
C {tap_load.sym} 900 240 0 0 {name=xload1}
N 800 100 800 440 {lab=tapn1}
N 800 440 800 540 {lab=tapn1}
C {tap_load.sym} 860 440 0 0 {name=xloadn1}
N 1100 100 1100 240 {lab=tap2}
N 1100 240 1100 360 {lab=tap2}
C {tap_load.sym} 1160 240 0 0 {name=xload2}
N 1060 100 1060 440 {lab=tapn2}
N 1060 440 1060 540 {lab=tapn2}
C {tap_load.sym} 1120 440 0 0 {name=xloadn2}
N 1360 100 1360 240 {lab=tap3}
N 1360 240 1360 360 {lab=tap3}
C {tap_load.sym} 1420 240 0 0 {name=xload3}
N 1320 100 1320 440 {lab=tapn3}
N 1320 440 1320 540 {lab=tapn3}
C {tap_load.sym} 1380 440 0 0 {name=xloadn3}
N 1620 100 1620 240 {lab=tap4}
N 1620 240 1620 360 {lab=tap4}
C {tap_load.sym} 1680 240 0 0 {name=xload4}
N 1580 100 1580 440 {lab=tapn4}
N 1580 440 1580 540 {lab=tapn4}
C {tap_load.sym} 1640 440 0 0 {name=xloadn4}
N 1880 100 1880 240 {lab=tap5}
N 1880 240 1880 360 {lab=tap5}
C {tap_load.sym} 1940 240 0 0 {name=xload5}
N 1840 100 1840 440 {lab=tapn5}
N 1840 440 1840 540 {lab=tapn5}
C {tap_load.sym} 1900 440 0 0 {name=xloadn5}
N 2140 100 2140 240 {lab=tap6}
N 2140 240 2140 360 {lab=tap6}
C {tap_load.sym} 2200 240 0 0 {name=xload6}
N 2100 100 2100 440 {lab=tapn6}
N 2100 440 2100 540 {lab=tapn6}
C {tap_load.sym} 2160 440 0 0 {name=xloadn6}
N 2400 100 2400 240 {lab=tap7}
N 2400 240 2400 360 {lab=tap7}
C {tap_load.sym} 2460 240 0 0 {name=xload7}
N 2360 100 2360 440 {lab=tapn7}
N 2360 440 2360 540 {lab=tapn7}
