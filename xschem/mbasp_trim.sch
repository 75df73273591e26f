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
T {st holds the boost legs on for about 85 ns after the supply, then the timer parks itself} -420 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Msum l=0.5u w=0.495u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=sum}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=sum}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {quarter of an output, 0.495 u with the 51-finger diode keeps code 16 at the old fine current} -60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=Mfine l=0.5u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=sum}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l7 lab=vfine}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdd}
T {4 x sum, l 0.5 u keeps the summing node fast} 240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=Mpreset l=0.5u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l10 lab=sum}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l11 lab=vpreset}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l12 lab=vdd}
T {4 x sum, same as fine} 540 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=Mpumpdiode l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l14 lab=pump}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l15 lab=pump}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l16 lab=vdd}
T {pump mirror input, 0.63 ua} 840 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=Mpumpout l=1u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l18 lab=pump}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l19 lab=icp}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l20 lab=vdd}
T {8 x input gives 5 ua} 1140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=Mfinereplica l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l21 lab=vfine}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l22 lab=vfine}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l24 lab=vss}
T {quarter-width starving nmos, 40 ua density at code 16} 1440 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=Mpresetreplica l=2u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l25 lab=vpreset}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l26 lab=vpreset}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l28 lab=vss}
T {segment 2 density at tt lock} 1740 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=Mcascbias l=0.5u w=3.9u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l29 lab=iref}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l31 lab=ref}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l32 lab=vss}
T {one cascode vgs above ref, so every stack drain sits at the diode's vds} 2040 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=Mdiode l=2.5u w=7.65u ng=51 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l33 lab=ref}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l34 lab=ref}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l36 lab=vss}
T {51 fingers, one finger is 4 lsb, one less than 52 sets code 16 to the old fine current} -60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=Mbase_c l=0.5u w=5.4u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l37 lab=sum}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l38 lab=iref}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l39 lab=base_x}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l40 lab=vss}
T {cascode, holds the stack drain at ref} 240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=Mbase_1 l=2.5u w=5.4u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l41 lab=base_x}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l42 lab=ref}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l43 lab=base_1}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l44 lab=vss}
T {36 lsb, 1 of 4, l 2.5 u, matching against speed} 540 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -180 0 0 {name=Mbase_2 l=2.5u w=5.4u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l45 lab=base_1}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l46 lab=ref}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l47 lab=base_2}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l48 lab=vss}
T {36 lsb, 2 of 4, l 2.5 u, matching against speed} 840 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -180 0 0 {name=Mbase_3 l=2.5u w=5.4u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l49 lab=base_2}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l50 lab=ref}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l51 lab=base_3}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l52 lab=vss}
T {36 lsb, 3 of 4, l 2.5 u, matching against speed} 1140 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -180 0 0 {name=Mbase_4 l=2.5u w=5.4u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l53 lab=base_3}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l54 lab=ref}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l56 lab=vss}
T {36 lsb, 4 of 4, l 2.5 u, matching against speed} 1440 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -180 0 0 {name=Mbit0pass l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l57 lab=g0}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l58 lab=t0}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l59 lab=ref}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l60 lab=vss}
T {gates on ref when the bit is set} 1740 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -180 0 0 {name=Mbit0off l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -210 0 1 {name=l61 lab=g0}
C {devices/lab_pin.sym} 2080 -180 0 0 {name=l62 lab=tb0}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l64 lab=vss}
T {gates at ground when clear, so no off current} 2040 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=Minv0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 40 0 0 {name=l66 lab=t0}
C {devices/lab_pin.sym} 20 70 0 1 {name=l67 lab=tb0}
C {devices/lab_pin.sym} 20 40 0 1 {name=l68 lab=vdd}
T {bit complement} -60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=Minv0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 10 0 1 {name=l69 lab=tb0}
C {devices/lab_pin.sym} 280 40 0 0 {name=l70 lab=t0}
C {devices/lab_pin.sym} 320 70 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 320 40 0 1 {name=l72 lab=vss}
T {bit complement} 240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=Mbit0_c l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 10 0 1 {name=l73 lab=sum}
C {devices/lab_pin.sym} 580 40 0 0 {name=l74 lab=iref}
C {devices/lab_pin.sym} 620 70 0 1 {name=l75 lab=bit0_x}
C {devices/lab_pin.sym} 620 40 0 1 {name=l76 lab=vss}
T {cascode, holds the stack drain at ref} 540 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=Mbit0_1 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 10 0 1 {name=l77 lab=bit0_x}
C {devices/lab_pin.sym} 880 40 0 0 {name=l78 lab=g0}
C {devices/lab_pin.sym} 920 70 0 1 {name=l79 lab=bit0_1}
C {devices/lab_pin.sym} 920 40 0 1 {name=l80 lab=vss}
T {1 lsb, 1 of 4, l 2.5 u, matching against speed} 840 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=Mbit0_2 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l81 lab=bit0_1}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l82 lab=g0}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l83 lab=bit0_2}
C {devices/lab_pin.sym} 1220 40 0 1 {name=l84 lab=vss}
T {1 lsb, 2 of 4, l 2.5 u, matching against speed} 1140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=Mbit0_3 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 10 0 1 {name=l85 lab=bit0_2}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l86 lab=g0}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l87 lab=bit0_3}
C {devices/lab_pin.sym} 1520 40 0 1 {name=l88 lab=vss}
T {1 lsb, 3 of 4, l 2.5 u, matching against speed} 1440 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 40 0 0 {name=Mbit0_4 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 10 0 1 {name=l89 lab=bit0_3}
C {devices/lab_pin.sym} 1780 40 0 0 {name=l90 lab=g0}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1820 40 0 1 {name=l92 lab=vss}
T {1 lsb, 4 of 4, l 2.5 u, matching against speed} 1740 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 40 0 0 {name=Mbit1pass l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 10 0 1 {name=l93 lab=g1}
C {devices/lab_pin.sym} 2080 40 0 0 {name=l94 lab=t1}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l95 lab=ref}
C {devices/lab_pin.sym} 2120 40 0 1 {name=l96 lab=vss}
T {gates on ref when the bit is set} 2040 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mbit1off l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l97 lab=g1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l98 lab=tb1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l100 lab=vss}
T {gates at ground when clear, so no off current} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=Minv1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 280 260 0 0 {name=l102 lab=t1}
C {devices/lab_pin.sym} 320 290 0 1 {name=l103 lab=tb1}
C {devices/lab_pin.sym} 320 260 0 1 {name=l104 lab=vdd}
T {bit complement} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=Minv1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l105 lab=tb1}
C {devices/lab_pin.sym} 580 260 0 0 {name=l106 lab=t1}
C {devices/lab_pin.sym} 620 290 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 620 260 0 1 {name=l108 lab=vss}
T {bit complement} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=Mbit1_c l=0.5u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l109 lab=sum}
C {devices/lab_pin.sym} 880 260 0 0 {name=l110 lab=iref}
C {devices/lab_pin.sym} 920 290 0 1 {name=l111 lab=bit1_x}
C {devices/lab_pin.sym} 920 260 0 1 {name=l112 lab=vss}
T {cascode, holds the stack drain at ref} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=Mbit1_1 l=2.5u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l113 lab=bit1_x}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l114 lab=g1}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l115 lab=bit1_1}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l116 lab=vss}
T {2 lsb, 1 of 4, l 2.5 u, matching against speed} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=Mbit1_2 l=2.5u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l117 lab=bit1_1}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l118 lab=g1}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l119 lab=bit1_2}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l120 lab=vss}
T {2 lsb, 2 of 4, l 2.5 u, matching against speed} 1440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=Mbit1_3 l=2.5u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l121 lab=bit1_2}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l122 lab=g1}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l123 lab=bit1_3}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l124 lab=vss}
T {2 lsb, 3 of 4, l 2.5 u, matching against speed} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=Mbit1_4 l=2.5u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l125 lab=bit1_3}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l126 lab=g1}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l128 lab=vss}
T {2 lsb, 4 of 4, l 2.5 u, matching against speed} 2040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Mbit2pass l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l129 lab=g2}
C {devices/lab_pin.sym} -20 480 0 0 {name=l130 lab=t2}
C {devices/lab_pin.sym} 20 510 0 1 {name=l131 lab=ref}
C {devices/lab_pin.sym} 20 480 0 1 {name=l132 lab=vss}
T {gates on ref when the bit is set} -60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=Mbit2off l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 1 {name=l133 lab=g2}
C {devices/lab_pin.sym} 280 480 0 0 {name=l134 lab=tb2}
C {devices/lab_pin.sym} 320 510 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 320 480 0 1 {name=l136 lab=vss}
T {gates at ground when clear, so no off current} 240 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=Minv2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 580 480 0 0 {name=l138 lab=t2}
C {devices/lab_pin.sym} 620 510 0 1 {name=l139 lab=tb2}
C {devices/lab_pin.sym} 620 480 0 1 {name=l140 lab=vdd}
T {bit complement} 540 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=Minv2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 1 {name=l141 lab=tb2}
C {devices/lab_pin.sym} 880 480 0 0 {name=l142 lab=t2}
C {devices/lab_pin.sym} 920 510 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 920 480 0 1 {name=l144 lab=vss}
T {bit complement} 840 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=Mbit2_c l=0.5u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l145 lab=sum}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l146 lab=iref}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l147 lab=bit2_x}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l148 lab=vss}
T {cascode, holds the stack drain at ref} 1140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=Mbit2_1 l=2.5u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l149 lab=bit2_x}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l150 lab=g2}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l151 lab=bit2_1}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l152 lab=vss}
T {4 lsb, 1 of 4, l 2.5 u, matching against speed} 1440 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=Mbit2_2 l=2.5u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l153 lab=bit2_1}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l154 lab=g2}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l155 lab=bit2_2}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l156 lab=vss}
T {4 lsb, 2 of 4, l 2.5 u, matching against speed} 1740 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 480 0 0 {name=Mbit2_3 l=2.5u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l157 lab=bit2_2}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l158 lab=g2}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l159 lab=bit2_3}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l160 lab=vss}
T {4 lsb, 3 of 4, l 2.5 u, matching against speed} 2040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Mbit2_4 l=2.5u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l161 lab=bit2_3}
C {devices/lab_pin.sym} -20 700 0 0 {name=l162 lab=g2}
C {devices/lab_pin.sym} 20 730 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l164 lab=vss}
T {4 lsb, 4 of 4, l 2.5 u, matching against speed} -60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=Mbit3pass l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l165 lab=g3}
C {devices/lab_pin.sym} 280 700 0 0 {name=l166 lab=t3}
C {devices/lab_pin.sym} 320 730 0 1 {name=l167 lab=ref}
C {devices/lab_pin.sym} 320 700 0 1 {name=l168 lab=vss}
T {gates on ref when the bit is set} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=Mbit3off l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 1 {name=l169 lab=g3}
C {devices/lab_pin.sym} 580 700 0 0 {name=l170 lab=tb3}
C {devices/lab_pin.sym} 620 730 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 620 700 0 1 {name=l172 lab=vss}
T {gates at ground when clear, so no off current} 540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=Minv3p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 880 700 0 0 {name=l174 lab=t3}
C {devices/lab_pin.sym} 920 730 0 1 {name=l175 lab=tb3}
C {devices/lab_pin.sym} 920 700 0 1 {name=l176 lab=vdd}
T {bit complement} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=Minv3n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l177 lab=tb3}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l178 lab=t3}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l180 lab=vss}
T {bit complement} 1140 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=Mbit3_c l=0.5u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l181 lab=sum}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l182 lab=iref}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l183 lab=bit3_x}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l184 lab=vss}
T {cascode, holds the stack drain at ref} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=Mbit3_1 l=2.5u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l185 lab=bit3_x}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l186 lab=g3}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l187 lab=bit3_1}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l188 lab=vss}
T {8 lsb, 1 of 4, l 2.5 u, matching against speed} 1740 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=Mbit3_2 l=2.5u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l189 lab=bit3_1}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l190 lab=g3}
C {devices/lab_pin.sym} 2120 730 0 1 {name=l191 lab=bit3_2}
C {devices/lab_pin.sym} 2120 700 0 1 {name=l192 lab=vss}
T {8 lsb, 2 of 4, l 2.5 u, matching against speed} 2040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=Mbit3_3 l=2.5u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 1 {name=l193 lab=bit3_2}
C {devices/lab_pin.sym} -20 920 0 0 {name=l194 lab=g3}
C {devices/lab_pin.sym} 20 950 0 1 {name=l195 lab=bit3_3}
C {devices/lab_pin.sym} 20 920 0 1 {name=l196 lab=vss}
T {8 lsb, 3 of 4, l 2.5 u, matching against speed} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 920 0 0 {name=Mbit3_4 l=2.5u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 890 0 1 {name=l197 lab=bit3_3}
C {devices/lab_pin.sym} 280 920 0 0 {name=l198 lab=g3}
C {devices/lab_pin.sym} 320 950 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 320 920 0 1 {name=l200 lab=vss}
T {8 lsb, 4 of 4, l 2.5 u, matching against speed} 240 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=Mbit4pass l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 890 0 1 {name=l201 lab=g4}
C {devices/lab_pin.sym} 580 920 0 0 {name=l202 lab=t4}
C {devices/lab_pin.sym} 620 950 0 1 {name=l203 lab=ref}
C {devices/lab_pin.sym} 620 920 0 1 {name=l204 lab=vss}
T {gates on ref when the bit is set} 540 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 920 0 0 {name=Mbit4off l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 890 0 1 {name=l205 lab=g4}
C {devices/lab_pin.sym} 880 920 0 0 {name=l206 lab=tb4}
C {devices/lab_pin.sym} 920 950 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 920 920 0 1 {name=l208 lab=vss}
T {gates at ground when clear, so no off current} 840 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 920 0 0 {name=Minv4p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 890 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1180 920 0 0 {name=l210 lab=t4}
C {devices/lab_pin.sym} 1220 950 0 1 {name=l211 lab=tb4}
C {devices/lab_pin.sym} 1220 920 0 1 {name=l212 lab=vdd}
T {bit complement} 1140 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 920 0 0 {name=Minv4n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 890 0 1 {name=l213 lab=tb4}
C {devices/lab_pin.sym} 1480 920 0 0 {name=l214 lab=t4}
C {devices/lab_pin.sym} 1520 950 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1520 920 0 1 {name=l216 lab=vss}
T {bit complement} 1440 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 920 0 0 {name=Mbit4_c l=0.5u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 890 0 1 {name=l217 lab=sum}
C {devices/lab_pin.sym} 1780 920 0 0 {name=l218 lab=iref}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l219 lab=bit4_x}
C {devices/lab_pin.sym} 1820 920 0 1 {name=l220 lab=vss}
T {cascode, holds the stack drain at ref} 1740 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 920 0 0 {name=Mbit4_1 l=2.5u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 890 0 1 {name=l221 lab=bit4_x}
C {devices/lab_pin.sym} 2080 920 0 0 {name=l222 lab=g4}
C {devices/lab_pin.sym} 2120 950 0 1 {name=l223 lab=bit4_1}
C {devices/lab_pin.sym} 2120 920 0 1 {name=l224 lab=vss}
T {16 lsb, 1 of 4, l 2.5 u, matching against speed} 2040 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=Mbit4_2 l=2.5u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l225 lab=bit4_1}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l226 lab=g4}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l227 lab=bit4_2}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l228 lab=vss}
T {16 lsb, 2 of 4, l 2.5 u, matching against speed} -60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1140 0 0 {name=Mbit4_3 l=2.5u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l229 lab=bit4_2}
C {devices/lab_pin.sym} 280 1140 0 0 {name=l230 lab=g4}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l231 lab=bit4_3}
C {devices/lab_pin.sym} 320 1140 0 1 {name=l232 lab=vss}
T {16 lsb, 3 of 4, l 2.5 u, matching against speed} 240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1140 0 0 {name=Mbit4_4 l=2.5u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1110 0 1 {name=l233 lab=bit4_3}
C {devices/lab_pin.sym} 580 1140 0 0 {name=l234 lab=g4}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 620 1140 0 1 {name=l236 lab=vss}
T {16 lsb, 4 of 4, l 2.5 u, matching against speed} 540 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1140 0 0 {name=Mpump_c l=0.5u w=1.95u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1110 0 1 {name=l237 lab=pump}
C {devices/lab_pin.sym} 880 1140 0 0 {name=l238 lab=iref}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l239 lab=pump_x}
C {devices/lab_pin.sym} 920 1140 0 1 {name=l240 lab=vss}
T {cascode, holds the stack drain at ref} 840 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=Mpump_1 l=2.5u w=1.95u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1110 0 1 {name=l241 lab=pump_x}
C {devices/lab_pin.sym} 1180 1140 0 0 {name=l242 lab=ref}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l243 lab=pump_1}
C {devices/lab_pin.sym} 1220 1140 0 1 {name=l244 lab=vss}
T {13 fingers for 0.63 ua, 1 of 4, l 2.5 u, matching against speed} 1140 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1140 0 0 {name=Mpump_2 l=2.5u w=1.95u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1110 0 1 {name=l245 lab=pump_1}
C {devices/lab_pin.sym} 1480 1140 0 0 {name=l246 lab=ref}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l247 lab=pump_2}
C {devices/lab_pin.sym} 1520 1140 0 1 {name=l248 lab=vss}
T {13 fingers for 0.63 ua, 2 of 4, l 2.5 u, matching against speed} 1440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1140 0 0 {name=Mpump_3 l=2.5u w=1.95u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1110 0 1 {name=l249 lab=pump_2}
C {devices/lab_pin.sym} 1780 1140 0 0 {name=l250 lab=ref}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l251 lab=pump_3}
C {devices/lab_pin.sym} 1820 1140 0 1 {name=l252 lab=vss}
T {13 fingers for 0.63 ua, 3 of 4, l 2.5 u, matching against speed} 1740 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1140 0 0 {name=Mpump_4 l=2.5u w=1.95u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1110 0 1 {name=l253 lab=pump_3}
C {devices/lab_pin.sym} 2080 1140 0 0 {name=l254 lab=ref}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 2120 1140 0 1 {name=l256 lab=vss}
T {13 fingers for 0.63 ua, 4 of 4, l 2.5 u, matching against speed} 2040 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1360 0 0 {name=Ctimer model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 0 1390 0 1 {name=l258 lab=tc}
T {timing cap, follows vdd up with the supply} -60 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1360 0 0 {name=Mtimer l=2.5u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l259 lab=tc}
C {devices/lab_pin.sym} 280 1360 0 0 {name=l260 lab=tg}
C {devices/lab_pin.sym} 320 1390 0 1 {name=l261 lab=vss}
C {devices/lab_pin.sym} 320 1360 0 1 {name=l262 lab=vss}
T {5 diode fingers drain the timing cap at about 1 ua, st falls near 85 ns} 240 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1360 0 0 {name=Mtimerpass l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l263 lab=tg}
C {devices/lab_pin.sym} 580 1360 0 0 {name=l264 lab=stdd}
C {devices/lab_pin.sym} 620 1390 0 1 {name=l265 lab=ref}
C {devices/lab_pin.sym} 620 1360 0 1 {name=l266 lab=vss}
T {lets go of ref once the boost is over} 540 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1360 0 0 {name=Mtimeroff l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l267 lab=tg}
C {devices/lab_pin.sym} 880 1360 0 0 {name=l268 lab=stddb}
C {devices/lab_pin.sym} 920 1390 0 1 {name=l269 lab=vss}
C {devices/lab_pin.sym} 920 1360 0 1 {name=l270 lab=vss}
T {then holds the timer gate low} 840 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1360 0 0 {name=Mtimerdone l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l271 lab=tc}
C {devices/lab_pin.sym} 1180 1360 0 0 {name=l272 lab=stddb}
C {devices/lab_pin.sym} 1220 1390 0 1 {name=l273 lab=vss}
C {devices/lab_pin.sym} 1220 1360 0 1 {name=l274 lab=vss}
T {parks tc at ground, so the timer draws nothing} 1140 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1360 0 0 {name=Mistap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 1480 1360 0 0 {name=l276 lab=tc}
C {devices/lab_pin.sym} 1520 1390 0 1 {name=l277 lab=sta}
C {devices/lab_pin.sym} 1520 1360 0 1 {name=l278 lab=vdd}
T {minimum inverter} 1440 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1360 0 0 {name=Mistan l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l279 lab=sta}
C {devices/lab_pin.sym} 1780 1360 0 0 {name=l280 lab=tc}
C {devices/lab_pin.sym} 1820 1390 0 1 {name=l281 lab=vss}
C {devices/lab_pin.sym} 1820 1360 0 1 {name=l282 lab=vss}
T {minimum inverter} 1740 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1360 0 0 {name=Mistp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 2080 1360 0 0 {name=l284 lab=sta}
C {devices/lab_pin.sym} 2120 1390 0 1 {name=l285 lab=st}
C {devices/lab_pin.sym} 2120 1360 0 1 {name=l286 lab=vdd}
T {minimum inverter} 2040 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1580 0 0 {name=Mistn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l287 lab=st}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l288 lab=sta}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l289 lab=vss}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l290 lab=vss}
T {minimum inverter} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1580 0 0 {name=Mistbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1550 0 1 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 280 1580 0 0 {name=l292 lab=st}
C {devices/lab_pin.sym} 320 1610 0 1 {name=l293 lab=stb}
C {devices/lab_pin.sym} 320 1580 0 1 {name=l294 lab=vdd}
T {minimum inverter} 240 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1580 0 0 {name=Mistbn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1550 0 1 {name=l295 lab=stb}
C {devices/lab_pin.sym} 580 1580 0 0 {name=l296 lab=st}
C {devices/lab_pin.sym} 620 1610 0 1 {name=l297 lab=vss}
C {devices/lab_pin.sym} 620 1580 0 1 {name=l298 lab=vss}
T {minimum inverter} 540 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1580 0 0 {name=Mid1p l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1550 0 1 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 880 1580 0 0 {name=l300 lab=st}
C {devices/lab_pin.sym} 920 1610 0 1 {name=l301 lab=d1}
C {devices/lab_pin.sym} 920 1580 0 1 {name=l302 lab=vdd}
T {long l, slow edge into the delay cap} 840 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1580 0 0 {name=Mid1n l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1550 0 1 {name=l303 lab=d1}
C {devices/lab_pin.sym} 1180 1580 0 0 {name=l304 lab=st}
C {devices/lab_pin.sym} 1220 1610 0 1 {name=l305 lab=vss}
C {devices/lab_pin.sym} 1220 1580 0 1 {name=l306 lab=vss}
T {long l, slow edge into the delay cap} 1140 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1580 0 0 {name=Cd1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1550 0 1 {name=l307 lab=d1}
C {devices/lab_pin.sym} 1500 1610 0 1 {name=l308 lab=vss}
T {about 25 ff, std trails st by some ns} 1440 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1580 0 0 {name=Mistdp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1550 0 1 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 1780 1580 0 0 {name=l310 lab=d1}
C {devices/lab_pin.sym} 1820 1610 0 1 {name=l311 lab=std}
C {devices/lab_pin.sym} 1820 1580 0 1 {name=l312 lab=vdd}
T {minimum inverter} 1740 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1580 0 0 {name=Mistdn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1550 0 1 {name=l313 lab=std}
C {devices/lab_pin.sym} 2080 1580 0 0 {name=l314 lab=d1}
C {devices/lab_pin.sym} 2120 1610 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 2120 1580 0 1 {name=l316 lab=vss}
T {minimum inverter} 2040 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mistdbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l317 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l318 lab=std}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l319 lab=stdb}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l320 lab=vdd}
T {minimum inverter} -60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=Mistdbn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l321 lab=stdb}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l322 lab=std}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l324 lab=vss}
T {minimum inverter} 240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=Mid2p l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l326 lab=std}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l327 lab=d2}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l328 lab=vdd}
T {long l, slow edge into the delay cap} 540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=Mid2n l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l329 lab=d2}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l330 lab=std}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l332 lab=vss}
T {long l, slow edge into the delay cap} 840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=Cd2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l333 lab=d2}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l334 lab=vss}
T {about 25 ff, stdd trails std by some ns} 1140 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=Mistddp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l336 lab=d2}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l337 lab=stdd}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l338 lab=vdd}
T {minimum inverter} 1440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=Mistddn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l339 lab=stdd}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l340 lab=d2}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l341 lab=vss}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l342 lab=vss}
T {minimum inverter} 1740 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=Mistddbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l344 lab=stdd}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l345 lab=stddb}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l346 lab=vdd}
T {minimum inverter} 2040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2020 0 0 {name=Mistddbn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l347 lab=stddb}
C {devices/lab_pin.sym} -20 2020 0 0 {name=l348 lab=stdd}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l349 lab=vss}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l350 lab=vss}
T {minimum inverter} -60 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2020 0 0 {name=Mfineboost l=0.5u w=6u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1990 0 1 {name=l351 lab=vdd}
C {devices/lab_pin.sym} 280 2020 0 0 {name=l352 lab=fineg}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l353 lab=bfine}
C {devices/lab_pin.sym} 320 2020 0 1 {name=l354 lab=vdd}
T {3 x the fine output fingers, on only during start-up} 240 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2020 0 0 {name=Mfineboostreplica l=2u w=1.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1990 0 1 {name=l355 lab=bfine}
C {devices/lab_pin.sym} 580 2020 0 0 {name=l356 lab=finedg}
C {devices/lab_pin.sym} 620 2050 0 1 {name=l357 lab=vss}
C {devices/lab_pin.sym} 620 2020 0 1 {name=l358 lab=vss}
T {3 x the fine replica, so the boosted node keeps its voltage} 540 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2020 0 0 {name=Mfinegaten l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1990 0 1 {name=l359 lab=fineg}
C {devices/lab_pin.sym} 880 2020 0 0 {name=l360 lab=st}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l361 lab=sum}
C {devices/lab_pin.sym} 920 2020 0 1 {name=l362 lab=vss}
T {ties the boost gate to sum while st is high} 840 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2020 0 0 {name=Mfinegatep l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1990 0 1 {name=l363 lab=sum}
C {devices/lab_pin.sym} 1180 2020 0 0 {name=l364 lab=stb}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l365 lab=fineg}
C {devices/lab_pin.sym} 1220 2020 0 1 {name=l366 lab=vdd}
T {ties the boost gate to sum while st is high} 1140 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2020 0 0 {name=Mfinedgn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1990 0 1 {name=l367 lab=finedg}
C {devices/lab_pin.sym} 1480 2020 0 0 {name=l368 lab=std}
C {devices/lab_pin.sym} 1520 2050 0 1 {name=l369 lab=vfine}
C {devices/lab_pin.sym} 1520 2020 0 1 {name=l370 lab=vss}
T {ties the boost replica gate to the output, opens after st} 1440 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2020 0 0 {name=Mfinedgp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1990 0 1 {name=l371 lab=vfine}
C {devices/lab_pin.sym} 1780 2020 0 0 {name=l372 lab=stdb}
C {devices/lab_pin.sym} 1820 2050 0 1 {name=l373 lab=finedg}
C {devices/lab_pin.sym} 1820 2020 0 1 {name=l374 lab=vdd}
T {ties the boost replica gate to the output, opens after st} 1740 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2020 0 0 {name=Mfineoutn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1990 0 1 {name=l375 lab=bfine}
C {devices/lab_pin.sym} 2080 2020 0 0 {name=l376 lab=st}
C {devices/lab_pin.sym} 2120 2050 0 1 {name=l377 lab=vfine}
C {devices/lab_pin.sym} 2120 2020 0 1 {name=l378 lab=vss}
T {joins the boost leg to the output while st is high} 2040 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=Mfineoutp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l379 lab=vfine}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l380 lab=stb}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l381 lab=bfine}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l382 lab=vdd}
T {joins the boost leg to the output while st is high} -60 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2240 0 0 {name=Mfineoff l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2210 0 1 {name=l383 lab=vdd}
C {devices/lab_pin.sym} 280 2240 0 0 {name=l384 lab=stdd}
C {devices/lab_pin.sym} 320 2270 0 1 {name=l385 lab=fineg}
C {devices/lab_pin.sym} 320 2240 0 1 {name=l386 lab=vdd}
T {turns the boost pmos off after start-up} 240 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2240 0 0 {name=Mfinedgoff l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2210 0 1 {name=l387 lab=finedg}
C {devices/lab_pin.sym} 580 2240 0 0 {name=l388 lab=stddb}
C {devices/lab_pin.sym} 620 2270 0 1 {name=l389 lab=vss}
C {devices/lab_pin.sym} 620 2240 0 1 {name=l390 lab=vss}
T {turns the boost replica off after start-up} 540 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2240 0 0 {name=Mpresetboost l=0.5u w=10u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2210 0 1 {name=l391 lab=vdd}
C {devices/lab_pin.sym} 880 2240 0 0 {name=l392 lab=presetg}
C {devices/lab_pin.sym} 920 2270 0 1 {name=l393 lab=bpreset}
C {devices/lab_pin.sym} 920 2240 0 1 {name=l394 lab=vdd}
T {5 x the preset output fingers, on only during start-up} 840 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2240 0 0 {name=Mpresetboostreplica l=2u w=8.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2210 0 1 {name=l395 lab=bpreset}
C {devices/lab_pin.sym} 1180 2240 0 0 {name=l396 lab=presetdg}
C {devices/lab_pin.sym} 1220 2270 0 1 {name=l397 lab=vss}
C {devices/lab_pin.sym} 1220 2240 0 1 {name=l398 lab=vss}
T {5 x the preset replica, so the boosted node keeps its voltage} 1140 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2240 0 0 {name=Mpresetgaten l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2210 0 1 {name=l399 lab=presetg}
C {devices/lab_pin.sym} 1480 2240 0 0 {name=l400 lab=st}
C {devices/lab_pin.sym} 1520 2270 0 1 {name=l401 lab=sum}
C {devices/lab_pin.sym} 1520 2240 0 1 {name=l402 lab=vss}
T {ties the boost gate to sum while st is high} 1440 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2240 0 0 {name=Mpresetgatep l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2210 0 1 {name=l403 lab=sum}
C {devices/lab_pin.sym} 1780 2240 0 0 {name=l404 lab=stb}
C {devices/lab_pin.sym} 1820 2270 0 1 {name=l405 lab=presetg}
C {devices/lab_pin.sym} 1820 2240 0 1 {name=l406 lab=vdd}
T {ties the boost gate to sum while st is high} 1740 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2240 0 0 {name=Mpresetdgn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2210 0 1 {name=l407 lab=presetdg}
C {devices/lab_pin.sym} 2080 2240 0 0 {name=l408 lab=std}
C {devices/lab_pin.sym} 2120 2270 0 1 {name=l409 lab=vpreset}
C {devices/lab_pin.sym} 2120 2240 0 1 {name=l410 lab=vss}
T {ties the boost replica gate to the output, opens after st} 2040 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2460 0 0 {name=Mpresetdgp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l411 lab=vpreset}
C {devices/lab_pin.sym} -20 2460 0 0 {name=l412 lab=stdb}
C {devices/lab_pin.sym} 20 2490 0 1 {name=l413 lab=presetdg}
C {devices/lab_pin.sym} 20 2460 0 1 {name=l414 lab=vdd}
T {ties the boost replica gate to the output, opens after st} -60 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2460 0 0 {name=Mpresetoutn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l415 lab=bpreset}
C {devices/lab_pin.sym} 280 2460 0 0 {name=l416 lab=st}
C {devices/lab_pin.sym} 320 2490 0 1 {name=l417 lab=vpreset}
C {devices/lab_pin.sym} 320 2460 0 1 {name=l418 lab=vss}
T {joins the boost leg to the output while st is high} 240 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2460 0 0 {name=Mpresetoutp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l419 lab=vpreset}
C {devices/lab_pin.sym} 580 2460 0 0 {name=l420 lab=stb}
C {devices/lab_pin.sym} 620 2490 0 1 {name=l421 lab=bpreset}
C {devices/lab_pin.sym} 620 2460 0 1 {name=l422 lab=vdd}
T {joins the boost leg to the output while st is high} 540 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2460 0 0 {name=Mpresetoff l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l423 lab=vdd}
C {devices/lab_pin.sym} 880 2460 0 0 {name=l424 lab=stdd}
C {devices/lab_pin.sym} 920 2490 0 1 {name=l425 lab=presetg}
C {devices/lab_pin.sym} 920 2460 0 1 {name=l426 lab=vdd}
T {turns the boost pmos off after start-up} 840 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2460 0 0 {name=Mpresetdgoff l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l427 lab=presetdg}
C {devices/lab_pin.sym} 1180 2460 0 0 {name=l428 lab=stddb}
C {devices/lab_pin.sym} 1220 2490 0 1 {name=l429 lab=vss}
C {devices/lab_pin.sym} 1220 2460 0 1 {name=l430 lab=vss}
T {turns the boost replica off after start-up} 1140 2500 0 0 0.2 0.2 {}
T {unit finger 0.15u x 2.5u, an lsb is four in series (1.5 um2 of gate)} -420 -760 0 0 0.2 0.2 {}
