v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p_in lab=in}
C {devices/ipin.sym} -400 -210 0 0 {name=p_phib lab=phib}
C {devices/ipin.sym} -400 -180 0 0 {name=p_vb lab=vb}
C {devices/opin.sym} -400 -150 0 0 {name=p_out lab=out}
C {devices/opin.sym} -400 -120 0 0 {name=p_tap lab=tap}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mpre1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {four segment 2 precharges, separate so that each drain is a segment 2 drain} 30 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Mpre2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mpre3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=Mpre4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l14 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mkeep l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l19 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {the segment 2 keeper, same current} 830 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=Mkeepd1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l22 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l23 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {three keeper halves from out to x: its drain and the half of its channel on x} 1030 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mkeepd2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l25 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 30 0 0 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mkeepd3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l29 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 180 0 0 0 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 30 0 0 {name=l31 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mkeepg l=0.5u w=0.45u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {three keeper halves from out to vdd} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l37 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=l38 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 30 0 0 {name=l39 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {the segment 2 input switch, same conductance} 630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Minx1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 30 0 0 {name=l43 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {three input switch halves on x, drain and source together: its gate, drain and channel on x} 830 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Minx2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l45 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 980 0 0 0 {name=l46 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l47 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Minx3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l49 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 230 0 0 {name=l51 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Minn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l53 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l54 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 230 0 0 {name=l55 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {three input switch halves on n1: its source and channel on n1} 230 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Minn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l57 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l58 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 230 0 0 {name=l59 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Minn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l61 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l62 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 230 0 0 {name=l63 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mstarve1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l65 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l66 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 820 230 0 0 {name=l67 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 820 200 0 0 {name=l68 sig_type=std_logic lab=vss}
T {four segment 2 starving nmos, two in series and two in parallel: its current and four times its channel charge, 1 of 4} 830 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Mstarve2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l69 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l70 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {2 of 4} 1030 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mstarve3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l73 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l74 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 430 0 0 {name=l75 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l76 sig_type=std_logic lab=vss}
T {3 of 4} 30 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mstarve4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l77 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l78 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 220 430 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {4 of 4} 230 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mstarved1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l81 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 430 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l84 sig_type=std_logic lab=vss}
T {two more starving drains on n1, off and long enough not to leak} 430 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mstarved2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l85 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 430 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Msnap l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l89 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 400 0 0 {name=l90 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 430 0 0 {name=l91 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 820 400 0 0 {name=l92 sig_type=std_logic lab=vss}
T {the segment 2 snap} 830 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Msnapd1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l93 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 980 400 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l96 sig_type=std_logic lab=vss}
T {three snap drains on x} 1030 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Msnapd2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l97 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 630 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Msnapd3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l101 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 180 600 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 630 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Msnapg l=0.13u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l106 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 630 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l108 sig_type=std_logic lab=vss}
T {three snap gates on out} 430 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mfoot l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l109 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 580 600 0 0 {name=l110 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 620 630 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l112 sig_type=std_logic lab=vss}
T {opens the snap path during precharge} 630 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mload l=1u w=2.52u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l114 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 630 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l116 sig_type=std_logic lab=vss}
T {four segment 2 loads less the drawn wiring of x, which extracts at about 20 fF} 830 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mchainp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l118 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l119 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {the segment 2 chain inverter} 1030 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mchainn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l121 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 800 0 0 {name=l122 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 830 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l124 sig_type=std_logic lab=vss}
T {the segment 2 chain inverter} 30 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=Mchainpg l=0.13u w=0.9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l126 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 830 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 800 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {three chain inverter pmos halves from x to vdd} 230 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Mchainng l=0.13u w=0.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l130 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 830 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l132 sig_type=std_logic lab=vss}
T {three chain inverter nmos halves from x to vss} 430 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Mchainpd1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l133 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 800 0 0 {name=l134 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 830 0 0 {name=l135 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 800 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {three chain inverter pmos halves from x to out: its drain and its miller charge} 630 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=Mchainpd2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l137 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 800 0 0 {name=l138 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 830 0 0 {name=l139 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 800 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=Mchainpd3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l141 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 800 0 0 {name=l142 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l143 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mchainnd1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l145 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l146 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l147 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l148 sig_type=std_logic lab=vss}
T {three chain inverter nmos halves from x to out} 30 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=Mchainnd2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l149 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l150 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l151 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=Mchainnd3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l153 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l154 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l155 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=Mtapp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l158 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l159 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {the segment 2 tap inverter} 630 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=Mtapn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l161 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l162 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l164 sig_type=std_logic lab=vss}
T {the segment 2 tap inverter} 830 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=Mtappg l=0.13u w=0.75u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l166 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {three tap inverter pmos halves from x to vdd} 1030 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mtapng l=0.13u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l170 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l172 sig_type=std_logic lab=vss}
T {three tap inverter nmos halves from x to vss} 30 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=Mtappd1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l173 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l174 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l175 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {three tap inverter pmos halves from x to tap} 230 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mtappd2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l177 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l178 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l179 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=Mtappd3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l181 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l182 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l183 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mtapnd1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l185 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l186 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l187 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l188 sig_type=std_logic lab=vss}
T {three tap inverter nmos halves from x to tap} 830 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=Mtapnd2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l189 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l190 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l191 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=Mtapnd3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l193 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l194 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l195 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l196 sig_type=std_logic lab=vss}
