v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=t0}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=t1}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=t2}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=t3}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=t4}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=vfine}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=vpreset}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=icp}
T {i_fine = iref x (36 + code) / 52, the sum diode carries a quarter of it} -420 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=Msum l=1u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l2 lab=sum}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l3 lab=sum}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l4 lab=vdd}
T {i_fine / 4 here keeps idd low} 140 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -560 0 0 {name=Mfine l=1u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l6 lab=sum}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l7 lab=vfine}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l8 lab=vdd}
T {4 x sum, wide for vdsat near 0.15 v} 440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=Mpreset l=1u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -590 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l10 lab=sum}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l11 lab=vpreset}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l12 lab=vdd}
T {4 x sum, same as fine} 740 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -560 0 0 {name=Mpumpdiode l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -590 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l14 lab=pump}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l15 lab=pump}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l16 lab=vdd}
T {pump mirror input, 0.63 ua} 1040 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -560 0 0 {name=Mpumpout l=1u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -590 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l18 lab=pump}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l19 lab=icp}
C {devices/lab_pin.sym} 1420 -560 0 1 {name=l20 lab=vdd}
T {8 x input gives 5 ua} 1340 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -360 0 0 {name=Mfinereplica l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l21 lab=vfine}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l22 lab=vfine}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l24 lab=vss}
T {quarter-width starving nmos, 40 ua density at code 16} 440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -360 0 0 {name=Mpresetreplica l=2u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l25 lab=vpreset}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l26 lab=vpreset}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l28 lab=vss}
T {segment 2 density at tt lock} 740 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=Mdiode l=5u w=7.8u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 1 {name=l29 lab=iref}
C {devices/lab_pin.sym} -420 200 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} -380 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -380 200 0 1 {name=l32 lab=vss}
T {52 fingers, one finger is 4 lsb} -460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=Mbaseswitch l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l33 lab=sum}
C {devices/lab_pin.sym} -120 0 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -80 30 0 1 {name=l35 lab=base_drain}
C {devices/lab_pin.sym} -80 0 0 1 {name=l36 lab=vss}
T {always on, copies the bit switch} -160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 160 0 0 {name=Mbase_1 l=5u w=5.4u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 130 0 1 {name=l37 lab=base_drain}
C {devices/lab_pin.sym} -120 160 0 0 {name=l38 lab=iref}
C {devices/lab_pin.sym} -80 190 0 1 {name=l39 lab=base_1}
C {devices/lab_pin.sym} -80 160 0 1 {name=l40 lab=vss}
T {36 fingers, 36 lsb, 1 of 4} -160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 320 0 0 {name=Mbase_2 l=5u w=5.4u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 290 0 1 {name=l41 lab=base_1}
C {devices/lab_pin.sym} -120 320 0 0 {name=l42 lab=iref}
C {devices/lab_pin.sym} -80 350 0 1 {name=l43 lab=base_2}
C {devices/lab_pin.sym} -80 320 0 1 {name=l44 lab=vss}
T {36 fingers, 36 lsb, 2 of 4} -160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 480 0 0 {name=Mbase_3 l=5u w=5.4u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 450 0 1 {name=l45 lab=base_2}
C {devices/lab_pin.sym} -120 480 0 0 {name=l46 lab=iref}
C {devices/lab_pin.sym} -80 510 0 1 {name=l47 lab=base_3}
C {devices/lab_pin.sym} -80 480 0 1 {name=l48 lab=vss}
T {36 fingers, 36 lsb, 3 of 4} -160 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 640 0 0 {name=Mbase_4 l=5u w=5.4u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 610 0 1 {name=l49 lab=base_3}
C {devices/lab_pin.sym} -120 640 0 0 {name=l50 lab=iref}
C {devices/lab_pin.sym} -80 670 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} -80 640 0 1 {name=l52 lab=vss}
T {36 fingers, 36 lsb, 4 of 4} -160 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mbit0switch l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l53 lab=sum}
C {devices/lab_pin.sym} 180 0 0 0 {name=l54 lab=t0}
C {devices/lab_pin.sym} 220 30 0 1 {name=l55 lab=bit0_drain}
C {devices/lab_pin.sym} 220 0 0 1 {name=l56 lab=vss}
T {min l leaks least when hot} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=Mbit0_1 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l57 lab=bit0_drain}
C {devices/lab_pin.sym} 180 160 0 0 {name=l58 lab=iref}
C {devices/lab_pin.sym} 220 190 0 1 {name=l59 lab=bit0_1}
C {devices/lab_pin.sym} 220 160 0 1 {name=l60 lab=vss}
T {1 finger, 1 lsb, 1 of 4} 140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=Mbit0_2 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l61 lab=bit0_1}
C {devices/lab_pin.sym} 180 320 0 0 {name=l62 lab=iref}
C {devices/lab_pin.sym} 220 350 0 1 {name=l63 lab=bit0_2}
C {devices/lab_pin.sym} 220 320 0 1 {name=l64 lab=vss}
T {1 finger, 1 lsb, 2 of 4} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=Mbit0_3 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l65 lab=bit0_2}
C {devices/lab_pin.sym} 180 480 0 0 {name=l66 lab=iref}
C {devices/lab_pin.sym} 220 510 0 1 {name=l67 lab=bit0_3}
C {devices/lab_pin.sym} 220 480 0 1 {name=l68 lab=vss}
T {1 finger, 1 lsb, 3 of 4} 140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=Mbit0_4 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l69 lab=bit0_3}
C {devices/lab_pin.sym} 180 640 0 0 {name=l70 lab=iref}
C {devices/lab_pin.sym} 220 670 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 220 640 0 1 {name=l72 lab=vss}
T {1 finger, 1 lsb, 4 of 4} 140 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mbit1switch l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l73 lab=sum}
C {devices/lab_pin.sym} 480 0 0 0 {name=l74 lab=t1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l75 lab=bit1_drain}
C {devices/lab_pin.sym} 520 0 0 1 {name=l76 lab=vss}
T {min l leaks least when hot} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=Mbit1_1 l=5u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l77 lab=bit1_drain}
C {devices/lab_pin.sym} 480 160 0 0 {name=l78 lab=iref}
C {devices/lab_pin.sym} 520 190 0 1 {name=l79 lab=bit1_1}
C {devices/lab_pin.sym} 520 160 0 1 {name=l80 lab=vss}
T {2 fingers, 2 lsb, 1 of 4} 440 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=Mbit1_2 l=5u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 290 0 1 {name=l81 lab=bit1_1}
C {devices/lab_pin.sym} 480 320 0 0 {name=l82 lab=iref}
C {devices/lab_pin.sym} 520 350 0 1 {name=l83 lab=bit1_2}
C {devices/lab_pin.sym} 520 320 0 1 {name=l84 lab=vss}
T {2 fingers, 2 lsb, 2 of 4} 440 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=Mbit1_3 l=5u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 1 {name=l85 lab=bit1_2}
C {devices/lab_pin.sym} 480 480 0 0 {name=l86 lab=iref}
C {devices/lab_pin.sym} 520 510 0 1 {name=l87 lab=bit1_3}
C {devices/lab_pin.sym} 520 480 0 1 {name=l88 lab=vss}
T {2 fingers, 2 lsb, 3 of 4} 440 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=Mbit1_4 l=5u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 610 0 1 {name=l89 lab=bit1_3}
C {devices/lab_pin.sym} 480 640 0 0 {name=l90 lab=iref}
C {devices/lab_pin.sym} 520 670 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 520 640 0 1 {name=l92 lab=vss}
T {2 fingers, 2 lsb, 4 of 4} 440 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mbit2switch l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l93 lab=sum}
C {devices/lab_pin.sym} 780 0 0 0 {name=l94 lab=t2}
C {devices/lab_pin.sym} 820 30 0 1 {name=l95 lab=bit2_drain}
C {devices/lab_pin.sym} 820 0 0 1 {name=l96 lab=vss}
T {min l leaks least when hot} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=Mbit2_1 l=5u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 1 {name=l97 lab=bit2_drain}
C {devices/lab_pin.sym} 780 160 0 0 {name=l98 lab=iref}
C {devices/lab_pin.sym} 820 190 0 1 {name=l99 lab=bit2_1}
C {devices/lab_pin.sym} 820 160 0 1 {name=l100 lab=vss}
T {4 fingers, 4 lsb, 1 of 4} 740 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=Mbit2_2 l=5u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 1 {name=l101 lab=bit2_1}
C {devices/lab_pin.sym} 780 320 0 0 {name=l102 lab=iref}
C {devices/lab_pin.sym} 820 350 0 1 {name=l103 lab=bit2_2}
C {devices/lab_pin.sym} 820 320 0 1 {name=l104 lab=vss}
T {4 fingers, 4 lsb, 2 of 4} 740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=Mbit2_3 l=5u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 1 {name=l105 lab=bit2_2}
C {devices/lab_pin.sym} 780 480 0 0 {name=l106 lab=iref}
C {devices/lab_pin.sym} 820 510 0 1 {name=l107 lab=bit2_3}
C {devices/lab_pin.sym} 820 480 0 1 {name=l108 lab=vss}
T {4 fingers, 4 lsb, 3 of 4} 740 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=Mbit2_4 l=5u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 1 {name=l109 lab=bit2_3}
C {devices/lab_pin.sym} 780 640 0 0 {name=l110 lab=iref}
C {devices/lab_pin.sym} 820 670 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 820 640 0 1 {name=l112 lab=vss}
T {4 fingers, 4 lsb, 4 of 4} 740 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=Mbit3switch l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l113 lab=sum}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l114 lab=t3}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l115 lab=bit3_drain}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l116 lab=vss}
T {min l leaks least when hot} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=Mbit3_1 l=5u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l117 lab=bit3_drain}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l118 lab=iref}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l119 lab=bit3_1}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l120 lab=vss}
T {8 fingers, 8 lsb, 1 of 4} 1040 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 320 0 0 {name=Mbit3_2 l=5u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l121 lab=bit3_1}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l122 lab=iref}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l123 lab=bit3_2}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l124 lab=vss}
T {8 fingers, 8 lsb, 2 of 4} 1040 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=Mbit3_3 l=5u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l125 lab=bit3_2}
C {devices/lab_pin.sym} 1080 480 0 0 {name=l126 lab=iref}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l127 lab=bit3_3}
C {devices/lab_pin.sym} 1120 480 0 1 {name=l128 lab=vss}
T {8 fingers, 8 lsb, 3 of 4} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 640 0 0 {name=Mbit3_4 l=5u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 1 {name=l129 lab=bit3_3}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l130 lab=iref}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1120 640 0 1 {name=l132 lab=vss}
T {8 fingers, 8 lsb, 4 of 4} 1040 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mbit4switch l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l133 lab=sum}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l134 lab=t4}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l135 lab=bit4_drain}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l136 lab=vss}
T {min l leaks least when hot} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=Mbit4_1 l=5u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l137 lab=bit4_drain}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l138 lab=iref}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l139 lab=bit4_1}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l140 lab=vss}
T {16 fingers, 16 lsb, 1 of 4} 1340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=Mbit4_2 l=5u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l141 lab=bit4_1}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l142 lab=iref}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l143 lab=bit4_2}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l144 lab=vss}
T {16 fingers, 16 lsb, 2 of 4} 1340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=Mbit4_3 l=5u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l145 lab=bit4_2}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l146 lab=iref}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l147 lab=bit4_3}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l148 lab=vss}
T {16 fingers, 16 lsb, 3 of 4} 1340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=Mbit4_4 l=5u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l149 lab=bit4_3}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l150 lab=iref}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l152 lab=vss}
T {16 fingers, 16 lsb, 4 of 4} 1340 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 160 0 0 {name=Mpump_1 l=5u w=1.95u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l153 lab=pump}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l154 lab=iref}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l155 lab=pump_1}
C {devices/lab_pin.sym} 1720 160 0 1 {name=l156 lab=vss}
T {13 fingers for 0.63 ua, 1 of 4} 1640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 320 0 0 {name=Mpump_2 l=5u w=1.95u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l157 lab=pump_1}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l158 lab=iref}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l159 lab=pump_2}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l160 lab=vss}
T {13 fingers for 0.63 ua, 2 of 4} 1640 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 480 0 0 {name=Mpump_3 l=5u w=1.95u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l161 lab=pump_2}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l162 lab=iref}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l163 lab=pump_3}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l164 lab=vss}
T {13 fingers for 0.63 ua, 3 of 4} 1640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 640 0 0 {name=Mpump_4 l=5u w=1.95u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 610 0 1 {name=l165 lab=pump_3}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l166 lab=iref}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1720 640 0 1 {name=l168 lab=vss}
T {13 fingers for 0.63 ua, 4 of 4} 1640 680 0 0 0.2 0.2 {}
T {unit finger 0.15u x 5u, an lsb is four in series (3 um2 of gate, sigma about 2%)} -420 900 0 0 0.2 0.2 {}
