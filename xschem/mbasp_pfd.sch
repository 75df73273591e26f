v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -960 0 0 {name=p3 lab=row}
C {ipin.sym} 40 -940 0 0 {name=p4 lab=cal}
C {ipin.sym} 40 -920 0 0 {name=p5 lab=phi}
C {opin.sym} 40 -900 0 0 {name=p6 lab=up}
C {opin.sym} 40 -880 0 0 {name=p7 lab=upb}
C {opin.sym} 40 -860 0 0 {name=p8 lab=dn}
C {opin.sym} 40 -840 0 0 {name=p9 lab=dnb}
T {phi inverse} 260 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -960 0 0 {name=P1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {phi inverse, drives three gate stacks} 330 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -930 0 1 {name=l1 sig_type=std_logic lab=phib}
C {lab_pin.sym} 280 -960 0 0 {name=l2 sig_type=std_logic lab=phi}
C {lab_pin.sym} 320 -990 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -960 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -830 0 0 {name=N1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {phi inverse} 330 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -860 0 1 {name=l5 sig_type=std_logic lab=phib}
C {lab_pin.sym} 280 -830 0 0 {name=l6 sig_type=std_logic lab=phi}
C {lab_pin.sym} 320 -800 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -830 0 1 {name=l8 sig_type=std_logic lab=vss}
T {both edges in, buffered so the reset gate never loads row or cal} 520 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -960 0 0 {name=P2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {row buffer, keeps the reset gate off row} 590 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -930 0 1 {name=l9 sig_type=std_logic lab=rowb}
C {lab_pin.sym} 540 -960 0 0 {name=l10 sig_type=std_logic lab=row}
C {lab_pin.sym} 580 -990 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -960 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -830 0 0 {name=N2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {row buffer} 590 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -860 0 1 {name=l13 sig_type=std_logic lab=rowb}
C {lab_pin.sym} 540 -830 0 0 {name=l14 sig_type=std_logic lab=row}
C {lab_pin.sym} 580 -800 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -830 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -700 0 0 {name=P3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cal buffer, keeps the reset gate off cal} 590 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -670 0 1 {name=l17 sig_type=std_logic lab=calb}
C {lab_pin.sym} 540 -700 0 0 {name=l18 sig_type=std_logic lab=cal}
C {lab_pin.sym} 580 -730 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -700 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -570 0 0 {name=N3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cal buffer} 590 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -600 0 1 {name=l21 sig_type=std_logic lab=calb}
C {lab_pin.sym} 540 -570 0 0 {name=l22 sig_type=std_logic lab=cal}
C {lab_pin.sym} 580 -540 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -570 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -440 0 0 {name=P4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset gate, high once both edges are in} 590 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -410 0 1 {name=l25 sig_type=std_logic lab=na}
C {lab_pin.sym} 540 -440 0 0 {name=l26 sig_type=std_logic lab=rowb}
C {lab_pin.sym} 580 -470 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -440 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -310 0 0 {name=P5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset gate} 590 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -280 0 1 {name=l29 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 -310 0 0 {name=l30 sig_type=std_logic lab=calb}
C {lab_pin.sym} 580 -340 0 1 {name=l31 sig_type=std_logic lab=na}
C {lab_pin.sym} 580 -310 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -180 0 0 {name=P6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset gate} 590 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -150 0 1 {name=l33 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 -180 0 0 {name=l34 sig_type=std_logic lab=calb}
C {lab_pin.sym} 580 -210 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -180 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -50 0 0 {name=P7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset gate} 590 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -20 0 1 {name=l37 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 -50 0 0 {name=l38 sig_type=std_logic lab=rowb}
C {lab_pin.sym} 580 -80 0 1 {name=l39 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 -50 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 80 0 0 {name=N4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset gate pull-down} 590 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 50 0 1 {name=l41 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 80 0 0 {name=l42 sig_type=std_logic lab=rowb}
C {lab_pin.sym} 580 110 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 80 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 210 0 0 {name=N5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset gate pull-down} 590 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 180 0 1 {name=l45 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 210 0 0 {name=l46 sig_type=std_logic lab=calb}
C {lab_pin.sym} 580 240 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 210 0 1 {name=l48 sig_type=std_logic lab=vss}
T {reset} 780 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -960 0 0 {name=P8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset inverter, sets the overlap against a dead zone} 850 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -930 0 1 {name=l49 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 800 -960 0 0 {name=l50 sig_type=std_logic lab=rst}
C {lab_pin.sym} 840 -990 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -960 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -830 0 0 {name=N8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset inverter} 850 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -860 0 1 {name=l53 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 800 -830 0 0 {name=l54 sig_type=std_logic lab=rst}
C {lab_pin.sym} 840 -800 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -830 0 1 {name=l56 sig_type=std_logic lab=vss}
T {up gate} 1040 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -960 0 0 {name=P10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up gate} 1110 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -930 0 1 {name=l57 sig_type=std_logic lab=upx}
C {lab_pin.sym} 1060 -960 0 0 {name=l58 sig_type=std_logic lab=row}
C {lab_pin.sym} 1100 -990 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -960 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -830 0 0 {name=P11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up gate, wide for a sharp end of the pulse} 1110 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -800 0 1 {name=l61 sig_type=std_logic lab=upx}
C {lab_pin.sym} 1060 -830 0 0 {name=l62 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1100 -860 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -830 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -700 0 0 {name=P12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up gate, phi blocks up} 1110 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -670 0 1 {name=l65 sig_type=std_logic lab=upx}
C {lab_pin.sym} 1060 -700 0 0 {name=l66 sig_type=std_logic lab=phib}
C {lab_pin.sym} 1100 -730 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -700 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -570 0 0 {name=N10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {up gate stack, wide against three in series} 1110 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -600 0 1 {name=l69 sig_type=std_logic lab=upx}
C {lab_pin.sym} 1060 -570 0 0 {name=l70 sig_type=std_logic lab=row}
C {lab_pin.sym} 1100 -540 0 1 {name=l71 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1100 -570 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -440 0 0 {name=N11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {up gate stack} 1110 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -470 0 1 {name=l73 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1060 -440 0 0 {name=l74 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1100 -410 0 1 {name=l75 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1100 -440 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -310 0 0 {name=N12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {up gate stack} 1110 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -340 0 1 {name=l77 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1060 -310 0 0 {name=l78 sig_type=std_logic lab=phib}
C {lab_pin.sym} 1100 -280 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -310 0 1 {name=l80 sig_type=std_logic lab=vss}
T {dn gate} 1300 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -960 0 0 {name=P20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dn gate} 1370 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -930 0 1 {name=l81 sig_type=std_logic lab=dnx}
C {lab_pin.sym} 1320 -960 0 0 {name=l82 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1360 -990 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 -960 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -830 0 0 {name=P21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dn gate, wide for a sharp end of the pulse} 1370 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -800 0 1 {name=l85 sig_type=std_logic lab=dnx}
C {lab_pin.sym} 1320 -830 0 0 {name=l86 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1360 -860 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 -830 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -700 0 0 {name=P22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dn gate, phi blocks dn} 1370 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -670 0 1 {name=l89 sig_type=std_logic lab=dnx}
C {lab_pin.sym} 1320 -700 0 0 {name=l90 sig_type=std_logic lab=phib}
C {lab_pin.sym} 1360 -730 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 -700 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -570 0 0 {name=N20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dn gate stack, wide against three in series} 1370 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -600 0 1 {name=l93 sig_type=std_logic lab=dnx}
C {lab_pin.sym} 1320 -570 0 0 {name=l94 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1360 -540 0 1 {name=l95 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1360 -570 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -440 0 0 {name=N21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dn gate stack} 1370 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -470 0 1 {name=l97 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1320 -440 0 0 {name=l98 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1360 -410 0 1 {name=l99 sig_type=std_logic lab=v2}
C {lab_pin.sym} 1360 -440 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -310 0 0 {name=N22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dn gate stack} 1370 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -340 0 1 {name=l101 sig_type=std_logic lab=v2}
C {lab_pin.sym} 1320 -310 0 0 {name=l102 sig_type=std_logic lab=phib}
C {lab_pin.sym} 1360 -280 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -310 0 1 {name=l104 sig_type=std_logic lab=vss}
T {up and upb} 1560 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -960 0 0 {name=P30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up split, inverter side} 1630 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -930 0 1 {name=l105 sig_type=std_logic lab=upm}
C {lab_pin.sym} 1580 -960 0 0 {name=l106 sig_type=std_logic lab=upx}
C {lab_pin.sym} 1620 -990 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -960 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -830 0 0 {name=N30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {up split, inverter side} 1630 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -860 0 1 {name=l109 sig_type=std_logic lab=upm}
C {lab_pin.sym} 1580 -830 0 0 {name=l110 sig_type=std_logic lab=upx}
C {lab_pin.sym} 1620 -800 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -830 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=P31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up split, pass gate matches the inverter delay} 1630 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -670 0 1 {name=l113 sig_type=std_logic lab=upt}
C {lab_pin.sym} 1580 -700 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -730 0 1 {name=l115 sig_type=std_logic lab=upx}
C {lab_pin.sym} 1620 -700 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -570 0 0 {name=N31 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {up split, pass gate} 1630 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -600 0 1 {name=l117 sig_type=std_logic lab=upt}
C {lab_pin.sym} 1580 -570 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -540 0 1 {name=l119 sig_type=std_logic lab=upx}
C {lab_pin.sym} 1620 -570 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -440 0 0 {name=P32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up driver, small steering gate load} 1630 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -410 0 1 {name=l121 sig_type=std_logic lab=up}
C {lab_pin.sym} 1580 -440 0 0 {name=l122 sig_type=std_logic lab=upt}
C {lab_pin.sym} 1620 -470 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -440 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -310 0 0 {name=N32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {up driver} 1630 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -340 0 1 {name=l125 sig_type=std_logic lab=up}
C {lab_pin.sym} 1580 -310 0 0 {name=l126 sig_type=std_logic lab=upt}
C {lab_pin.sym} 1620 -280 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -310 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -180 0 0 {name=P33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {upb driver, same as up} 1630 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -150 0 1 {name=l129 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1580 -180 0 0 {name=l130 sig_type=std_logic lab=upm}
C {lab_pin.sym} 1620 -210 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -180 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -50 0 0 {name=N33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {upb driver} 1630 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -80 0 1 {name=l133 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1580 -50 0 0 {name=l134 sig_type=std_logic lab=upm}
C {lab_pin.sym} 1620 -20 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -50 0 1 {name=l136 sig_type=std_logic lab=vss}
T {dn and dnb} 1820 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -960 0 0 {name=P40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dn split, inverter side} 1890 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -930 0 1 {name=l137 sig_type=std_logic lab=dnm}
C {lab_pin.sym} 1840 -960 0 0 {name=l138 sig_type=std_logic lab=dnx}
C {lab_pin.sym} 1880 -990 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -960 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -830 0 0 {name=N40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dn split, inverter side} 1890 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -860 0 1 {name=l141 sig_type=std_logic lab=dnm}
C {lab_pin.sym} 1840 -830 0 0 {name=l142 sig_type=std_logic lab=dnx}
C {lab_pin.sym} 1880 -800 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -830 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -700 0 0 {name=P41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dn split, pass gate matches the inverter delay} 1890 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -670 0 1 {name=l145 sig_type=std_logic lab=dnt}
C {lab_pin.sym} 1840 -700 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -730 0 1 {name=l147 sig_type=std_logic lab=dnx}
C {lab_pin.sym} 1880 -700 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -570 0 0 {name=N41 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dn split, pass gate} 1890 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -600 0 1 {name=l149 sig_type=std_logic lab=dnt}
C {lab_pin.sym} 1840 -570 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -540 0 1 {name=l151 sig_type=std_logic lab=dnx}
C {lab_pin.sym} 1880 -570 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -440 0 0 {name=P42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dn driver, small steering gate load} 1890 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -410 0 1 {name=l153 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1840 -440 0 0 {name=l154 sig_type=std_logic lab=dnt}
C {lab_pin.sym} 1880 -470 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -440 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -310 0 0 {name=N42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dn driver} 1890 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -340 0 1 {name=l157 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1840 -310 0 0 {name=l158 sig_type=std_logic lab=dnt}
C {lab_pin.sym} 1880 -280 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -310 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -180 0 0 {name=P43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dnb driver, same as dn} 1890 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -150 0 1 {name=l161 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1840 -180 0 0 {name=l162 sig_type=std_logic lab=dnm}
C {lab_pin.sym} 1880 -210 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -180 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -50 0 0 {name=N43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dnb driver} 1890 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -80 0 1 {name=l165 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1840 -50 0 0 {name=l166 sig_type=std_logic lab=dnm}
C {lab_pin.sym} 1880 -20 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -50 0 1 {name=l168 sig_type=std_logic lab=vss}
