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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mpre l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {four segment 2 precharges in one device, the same drain area on x} 30 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mkeep l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {the segment 2 keeper, same current} 430 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mhold l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {four segment 2 holds in one device, the same coupling from in and drain area on x} 830 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=Mkeepd l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l14 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {three keeper halves from o to x, its drain and the half of its channel on x} 1230 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mkeepg l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {three keeper halves from o to vdd, one finger of the same gate area} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l23 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {the segment 2 input switch, same conductance} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Minx l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {three input switch halves on x, its gate, drain and channel on x} 830 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Minn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l29 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l31 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {three input switch halves on n1, its source and channel on n1} 1230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mstarve1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {the segment 2 starving nmos itself, so that the current and its corner drift are the same; a stack of two wider devices gave 10 to 13% more current, moving with the corner} 30 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mstarve2 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {three more starving gates on vb, so that the filter sees four segment 2 gates as before} 430 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mstarved l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l41 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {three more starving drains on n1 in one device, off and long enough not to leak} 830 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Msnap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l45 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l47 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {the segment 2 snap} 1230 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Msnapd l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {three snap drains on x} 30 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Msnapg l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 420 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {three snap gates on o, one finger} 430 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mfoot l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {opens the snap path during precharge} 830 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Mload l=1u w=2.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {four segment 2 loads less a trim on the ratio bench at tt and ss cold, schematic with estimated wiring; to be trimmed on the extraction} 1230 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mchainp l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {the segment 2 inverter on x} 30 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mchainn l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l69 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 630 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {the segment 2 inverter on x} 430 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Mgatep l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 630 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {three inverter pmos halves from x to vdd} 830 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mgaten l=0.13u w=0.375u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l80 sig_type=std_logic lab=vss}
T {three inverter nmos halves from x to vss} 1230 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mchainpd l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l81 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 830 0 0 {name=l83 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 20 800 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {three inverter pmos halves from x to o, its drain and its miller charge} 30 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Mchainnd l=0.13u w=0.375u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l85 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 380 800 0 0 {name=l86 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 830 0 0 {name=l87 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 420 800 0 0 {name=l88 sig_type=std_logic lab=vss}
T {three inverter nmos halves from x to o} 430 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=Ms1dp l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l90 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 820 830 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 800 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {three first stage pmos gates on o} 830 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=Ms1dn l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l94 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l96 sig_type=std_logic lab=vss}
T {three first stage nmos gates on o} 1230 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Ms11p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l98 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l99 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {segment 2 output stage 1, first gate, a nand with phib; small pmos, ob rises only in precharge} 30 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=Ms11q l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l102 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l103 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {segment 2 output stage 1, so that the next input falls before its x is high} 430 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=Ms11n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l105 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l106 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l107 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l108 sig_type=std_logic lab=vss}
T {segment 2 output stage 1, first gate; the nmos pair wide so that ob falls fast as o rises} 830 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Ms11m l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l109 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l110 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l112 sig_type=std_logic lab=vss}
T {segment 2 output stage 1, first gate, phib side} 1230 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Ms12p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l114 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l115 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {segment 2 output stage 1, second inverter, a strong pmos for a sharp rising out into the next input} 30 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Ms12n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l117 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l118 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l120 sig_type=std_logic lab=vss}
T {segment 2 output stage 1, second inverter, a weak nmos that resets out in precharge} 430 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mobd1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l122 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l124 sig_type=std_logic lab=vss}
T {a tap inverter's gate on ob1, as every segment 2 ob carries} 830 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mqd1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l126 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l128 sig_type=std_logic lab=vss}
T {the gates of a next input switch and hold on q1, as every segment 2 out carries} 1230 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Ms21p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l130 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l131 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {segment 2 output stage 2, first gate, a nand with phib; small pmos, ob rises only in precharge} 30 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=Ms21q l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l134 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l135 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {segment 2 output stage 2, so that the next input falls before its x is high} 430 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=Ms21n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l137 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l138 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l139 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l140 sig_type=std_logic lab=vss}
T {segment 2 output stage 2, first gate; the nmos pair wide so that ob falls fast as o rises} 830 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=Ms21m l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l141 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l142 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l144 sig_type=std_logic lab=vss}
T {segment 2 output stage 2, first gate, phib side} 1230 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Ms22p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l146 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l147 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {segment 2 output stage 2, second inverter, a strong pmos for a sharp rising out into the next input} 30 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=Ms22n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l149 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l150 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l152 sig_type=std_logic lab=vss}
T {segment 2 output stage 2, second inverter, a weak nmos that resets out in precharge} 430 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=Mobd2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l154 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l156 sig_type=std_logic lab=vss}
T {a tap inverter's gate on ob2, as every segment 2 ob carries} 830 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=Mqd2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l158 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l160 sig_type=std_logic lab=vss}
T {the gates of a next input switch and hold on q2, as every segment 2 out carries} 1230 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Ms31p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l162 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l163 sig_type=std_logic lab=ob3}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {segment 2 output stage 3, first gate, a nand with phib; small pmos, ob rises only in precharge} 30 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=Ms31q l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l166 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l167 sig_type=std_logic lab=ob3}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {segment 2 output stage 3, so that the next input falls before its x is high} 430 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=Ms31n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l169 sig_type=std_logic lab=ob3}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l170 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l171 sig_type=std_logic lab=sn3}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l172 sig_type=std_logic lab=vss}
T {segment 2 output stage 3, first gate; the nmos pair wide so that ob falls fast as o rises} 830 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=Ms31m l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l173 sig_type=std_logic lab=sn3}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l174 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l176 sig_type=std_logic lab=vss}
T {segment 2 output stage 3, first gate, phib side} 1230 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=Ms32p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l178 sig_type=std_logic lab=ob3}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l179 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {segment 2 output stage 3, second inverter, a strong pmos for a sharp rising out into the next input} 30 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=Ms32n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l181 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l182 sig_type=std_logic lab=ob3}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l184 sig_type=std_logic lab=vss}
T {segment 2 output stage 3, second inverter, a weak nmos that resets out in precharge} 430 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=Mobd3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l186 sig_type=std_logic lab=ob3}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l188 sig_type=std_logic lab=vss}
T {a tap inverter's gate on ob3, as every segment 2 ob carries} 830 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=Mqd3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l190 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l192 sig_type=std_logic lab=vss}
T {the gates of a next input switch and hold on q3, as every segment 2 out carries} 1230 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=Ms41p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l194 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l195 sig_type=std_logic lab=ob4}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {segment 2 output stage 4, first gate, a nand with phib; small pmos, ob rises only in precharge} 30 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=Ms41q l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l198 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l199 sig_type=std_logic lab=ob4}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {segment 2 output stage 4, so that the next input falls before its x is high} 430 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=Ms41n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2170 0 0 {name=l201 sig_type=std_logic lab=ob4}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l202 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 820 2230 0 0 {name=l203 sig_type=std_logic lab=sn4}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l204 sig_type=std_logic lab=vss}
T {segment 2 output stage 4, first gate; the nmos pair wide so that ob falls fast as o rises} 830 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=Ms41m l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l205 sig_type=std_logic lab=sn4}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l206 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l208 sig_type=std_logic lab=vss}
T {segment 2 output stage 4, first gate, phib side} 1230 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Ms42p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l210 sig_type=std_logic lab=ob4}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l211 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {segment 2 output stage 4, second inverter, a strong pmos for a sharp rising out into the next input} 30 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=Ms42n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l213 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l214 sig_type=std_logic lab=ob4}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l216 sig_type=std_logic lab=vss}
T {segment 2 output stage 4, second inverter, a weak nmos that resets out in precharge} 430 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=Mtapp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l218 sig_type=std_logic lab=ob4}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l219 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {tap inverter on ob, so tap rises and the mux load stays off the chain; strong pmos for a sharp rising tap} 830 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=Mtapn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l221 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l222 sig_type=std_logic lab=ob4}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l224 sig_type=std_logic lab=vss}
T {tap inverter} 1230 2380 0 0 0.2 0.2 {}
