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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mpre_1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=x_1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {as in segment 2: precharge on phib, small so that its kick on x and the charge it lets into n1 stay small} 30 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mkeep_1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=o_1}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 sig_type=std_logic lab=x_1}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {as in segment 2: weak keeper, holds x at ff hot} 430 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mhold_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l11 sig_type=std_logic lab=x_1}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {as in segment 2: holds x at vdd while in is low, so that the precharge kick is gone within a few hundred ps} 830 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=Min_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l13 sig_type=std_logic lab=x_1}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l14 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l15 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {as in segment 2: input switch, wide so n1 follows x} 1230 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mstarve_1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {as in segment 2: starving; its source on vss keeps its gate charge off vb} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Msnap_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=x_1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=o_1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l23 sig_type=std_logic lab=foot_1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {as in segment 2: snaps x low once o rises, wide enough for a quick regeneration} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mfoot_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 sig_type=std_logic lab=foot_1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {as in segment 2: opens the snap path during precharge} 830 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mload_1 l=1u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=x_1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {as in segment 2: mos load on x, sized for about 377 ps a fine cell at trim code 16 at tt} 1230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mchainp_1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=x_1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=o_1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {as in segment 2: inverter on x, the only gate on the slow ramp; a strong pmos so that it switches early and o rises fast} 30 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mchainn_1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 sig_type=std_logic lab=o_1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 sig_type=std_logic lab=x_1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {as in segment 2: inverter on x, a weak nmos that only resets o in precharge} 430 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Ms1p_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l42 sig_type=std_logic lab=o_1}
C {devices/lab_pin.sym} 820 230 0 0 {name=l43 sig_type=std_logic lab=ob_1}
C {devices/lab_pin.sym} 820 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {as in segment 2: output stage, first gate, a nand with phib; small pmos, ob rises only in precharge} 830 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Ms1q_1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l47 sig_type=std_logic lab=ob_1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {as in segment 2: raises ob at once in precharge, so that the next input falls before its x is high} 1230 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Ms1n_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=ob_1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=o_1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=sn_1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {as in segment 2: output stage, first gate; the nmos pair at 2 um so that ob falls as soon as o passes the stack threshold} 30 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Ms1m_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l53 sig_type=std_logic lab=sn_1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 420 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {as in segment 2: output stage, first gate, phib side} 430 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=Ms2p_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=ob_1}
C {devices/lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {as in segment 2: output stage, second inverter, a strong pmos for a sharp rising out into the next input} 830 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Ms2n_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l61 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=ob_1}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {as in segment 2: output stage, second inverter, a weak nmos that resets out in precharge} 1230 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mtapp_1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=ob_1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {as in segment 2: tap inverter on ob, so tap rises and the mux load stays off the chain; strong pmos for a sharp rising tap} 30 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mtapn_1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l69 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=ob_1}
C {devices/lab_pin.sym} 420 630 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {as in segment 2: tap inverter} 430 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mpre_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l75 sig_type=std_logic lab=x_2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {as in segment 2: precharge on phib, small so that its kick on x and the charge it lets into n1 stay small} 30 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mkeep_2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l78 sig_type=std_logic lab=o_2}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l79 sig_type=std_logic lab=x_2}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {as in segment 2: weak keeper, holds x at ff hot} 430 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=Mhold_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l82 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l83 sig_type=std_logic lab=x_2}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {as in segment 2: holds x at vdd while in is low, so that the precharge kick is gone within a few hundred ps} 830 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Min_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l85 sig_type=std_logic lab=x_2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l86 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l87 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {as in segment 2: input switch, wide so n1 follows x} 1230 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=Mstarve_2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l89 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l90 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l92 sig_type=std_logic lab=vss}
T {as in segment 2: starving; its source on vss keeps its gate charge off vb} 30 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=Msnap_2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l93 sig_type=std_logic lab=x_2}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l94 sig_type=std_logic lab=o_2}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l95 sig_type=std_logic lab=foot_2}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l96 sig_type=std_logic lab=vss}
T {as in segment 2: snaps x low once o rises, wide enough for a quick regeneration} 430 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=Mfoot_2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l97 sig_type=std_logic lab=foot_2}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l98 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l100 sig_type=std_logic lab=vss}
T {as in segment 2: opens the snap path during precharge} 830 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=Mload_2 l=1u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l102 sig_type=std_logic lab=x_2}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l104 sig_type=std_logic lab=vss}
T {as in segment 2: mos load on x, sized for about 377 ps a fine cell at trim code 16 at tt} 1230 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Mchainp_2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l106 sig_type=std_logic lab=x_2}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l107 sig_type=std_logic lab=o_2}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {as in segment 2: inverter on x, the only gate on the slow ramp; a strong pmos so that it switches early and o rises fast} 30 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=Mchainn_2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l109 sig_type=std_logic lab=o_2}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l110 sig_type=std_logic lab=x_2}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l112 sig_type=std_logic lab=vss}
T {as in segment 2: inverter on x, a weak nmos that only resets o in precharge} 430 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=Ms1p_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l114 sig_type=std_logic lab=o_2}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l115 sig_type=std_logic lab=ob_2}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {as in segment 2: output stage, first gate, a nand with phib; small pmos, ob rises only in precharge} 830 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=Ms1q_2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l118 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l119 sig_type=std_logic lab=ob_2}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {as in segment 2: raises ob at once in precharge, so that the next input falls before its x is high} 1230 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Ms1n_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l121 sig_type=std_logic lab=ob_2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l122 sig_type=std_logic lab=o_2}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l123 sig_type=std_logic lab=sn_2}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l124 sig_type=std_logic lab=vss}
T {as in segment 2: output stage, first gate; the nmos pair at 2 um so that ob falls as soon as o passes the stack threshold} 30 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=Ms1m_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l125 sig_type=std_logic lab=sn_2}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l126 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l128 sig_type=std_logic lab=vss}
T {as in segment 2: output stage, first gate, phib side} 430 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=Ms2p_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l130 sig_type=std_logic lab=ob_2}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l131 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {as in segment 2: output stage, second inverter, a strong pmos for a sharp rising out into the next input} 830 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=Ms2n_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l133 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l134 sig_type=std_logic lab=ob_2}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l136 sig_type=std_logic lab=vss}
T {as in segment 2: output stage, second inverter, a weak nmos that resets out in precharge} 1230 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=Mtapp_2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l138 sig_type=std_logic lab=ob_2}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l139 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {as in segment 2: tap inverter on ob, so tap rises and the mux load stays off the chain; strong pmos for a sharp rising tap} 30 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=Mtapn_2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l141 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l142 sig_type=std_logic lab=ob_2}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l144 sig_type=std_logic lab=vss}
T {as in segment 2: tap inverter} 430 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=Mpre_3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l146 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l147 sig_type=std_logic lab=x_3}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {as in segment 2: precharge on phib, small so that its kick on x and the charge it lets into n1 stay small} 30 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=Mkeep_3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l150 sig_type=std_logic lab=o_3}
C {devices/lab_pin.sym} 420 2630 0 0 {name=l151 sig_type=std_logic lab=x_3}
C {devices/lab_pin.sym} 420 2600 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {as in segment 2: weak keeper, holds x at ff hot} 430 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=Mhold_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2570 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l154 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 820 2630 0 0 {name=l155 sig_type=std_logic lab=x_3}
C {devices/lab_pin.sym} 820 2600 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {as in segment 2: holds x at vdd while in is low, so that the precharge kick is gone within a few hundred ps} 830 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=Min_3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 0 {name=l157 sig_type=std_logic lab=x_3}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l158 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1220 2630 0 0 {name=l159 sig_type=std_logic lab=n1_3}
C {devices/lab_pin.sym} 1220 2600 0 0 {name=l160 sig_type=std_logic lab=vss}
T {as in segment 2: input switch, wide so n1 follows x} 1230 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=Mstarve_3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l161 sig_type=std_logic lab=n1_3}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l162 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l164 sig_type=std_logic lab=vss}
T {as in segment 2: starving; its source on vss keeps its gate charge off vb} 30 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=Msnap_3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 0 {name=l165 sig_type=std_logic lab=x_3}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l166 sig_type=std_logic lab=o_3}
C {devices/lab_pin.sym} 420 2830 0 0 {name=l167 sig_type=std_logic lab=foot_3}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l168 sig_type=std_logic lab=vss}
T {as in segment 2: snaps x low once o rises, wide enough for a quick regeneration} 430 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=Mfoot_3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2770 0 0 {name=l169 sig_type=std_logic lab=foot_3}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l170 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 820 2830 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 2800 0 0 {name=l172 sig_type=std_logic lab=vss}
T {as in segment 2: opens the snap path during precharge} 830 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=Mload_3 l=1u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l174 sig_type=std_logic lab=x_3}
C {devices/lab_pin.sym} 1220 2830 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2800 0 0 {name=l176 sig_type=std_logic lab=vss}
T {as in segment 2: mos load on x, sized for about 377 ps a fine cell at trim code 16 at tt} 1230 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=Mchainp_3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l178 sig_type=std_logic lab=x_3}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l179 sig_type=std_logic lab=o_3}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {as in segment 2: inverter on x, the only gate on the slow ramp; a strong pmos so that it switches early and o rises fast} 30 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=Mchainn_3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l181 sig_type=std_logic lab=o_3}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l182 sig_type=std_logic lab=x_3}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l184 sig_type=std_logic lab=vss}
T {as in segment 2: inverter on x, a weak nmos that only resets o in precharge} 430 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=Ms1p_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2970 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l186 sig_type=std_logic lab=o_3}
C {devices/lab_pin.sym} 820 3030 0 0 {name=l187 sig_type=std_logic lab=ob_3}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {as in segment 2: output stage, first gate, a nand with phib; small pmos, ob rises only in precharge} 830 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=Ms1q_3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l190 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l191 sig_type=std_logic lab=ob_3}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {as in segment 2: raises ob at once in precharge, so that the next input falls before its x is high} 1230 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=Ms1n_3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l193 sig_type=std_logic lab=ob_3}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l194 sig_type=std_logic lab=o_3}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l195 sig_type=std_logic lab=sn_3}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l196 sig_type=std_logic lab=vss}
T {as in segment 2: output stage, first gate; the nmos pair at 2 um so that ob falls as soon as o passes the stack threshold} 30 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=Ms1m_3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3170 0 0 {name=l197 sig_type=std_logic lab=sn_3}
C {devices/lab_pin.sym} 380 3200 0 0 {name=l198 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 420 3230 0 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 3200 0 0 {name=l200 sig_type=std_logic lab=vss}
T {as in segment 2: output stage, first gate, phib side} 430 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3200 0 0 {name=Ms2p_3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3170 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l202 sig_type=std_logic lab=ob_3}
C {devices/lab_pin.sym} 820 3230 0 0 {name=l203 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 820 3200 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {as in segment 2: output stage, second inverter, a strong pmos for a sharp rising out into the next input} 830 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=Ms2n_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3170 0 0 {name=l205 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l206 sig_type=std_logic lab=ob_3}
C {devices/lab_pin.sym} 1220 3230 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 3200 0 0 {name=l208 sig_type=std_logic lab=vss}
T {as in segment 2: output stage, second inverter, a weak nmos that resets out in precharge} 1230 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=Mtapp_3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l210 sig_type=std_logic lab=ob_3}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l211 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {as in segment 2: tap inverter on ob, so tap rises and the mux load stays off the chain; strong pmos for a sharp rising tap} 30 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3400 0 0 {name=Mtapn_3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 0 {name=l213 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 380 3400 0 0 {name=l214 sig_type=std_logic lab=ob_3}
C {devices/lab_pin.sym} 420 3430 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 3400 0 0 {name=l216 sig_type=std_logic lab=vss}
T {as in segment 2: tap inverter} 430 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=Mpre_4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l218 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 20 4030 0 0 {name=l219 sig_type=std_logic lab=x_4}
C {devices/lab_pin.sym} 20 4000 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {as in segment 2: precharge on phib, small so that its kick on x and the charge it lets into n1 stay small} 30 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4000 0 0 {name=Mkeep_4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3970 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 4000 0 0 {name=l222 sig_type=std_logic lab=o_4}
C {devices/lab_pin.sym} 420 4030 0 0 {name=l223 sig_type=std_logic lab=x_4}
C {devices/lab_pin.sym} 420 4000 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {as in segment 2: weak keeper, holds x at ff hot} 430 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4000 0 0 {name=Mhold_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3970 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 4000 0 0 {name=l226 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 820 4030 0 0 {name=l227 sig_type=std_logic lab=x_4}
C {devices/lab_pin.sym} 820 4000 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {as in segment 2: holds x at vdd while in is low, so that the precharge kick is gone within a few hundred ps} 830 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4000 0 0 {name=Min_4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3970 0 0 {name=l229 sig_type=std_logic lab=x_4}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l230 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1220 4030 0 0 {name=l231 sig_type=std_logic lab=n1_4}
C {devices/lab_pin.sym} 1220 4000 0 0 {name=l232 sig_type=std_logic lab=vss}
T {as in segment 2: input switch, wide so n1 follows x} 1230 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=Mstarve_4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 0 0 {name=l233 sig_type=std_logic lab=n1_4}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l234 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 4230 0 0 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 4200 0 0 {name=l236 sig_type=std_logic lab=vss}
T {as in segment 2: starving; its source on vss keeps its gate charge off vb} 30 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4200 0 0 {name=Msnap_4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4170 0 0 {name=l237 sig_type=std_logic lab=x_4}
C {devices/lab_pin.sym} 380 4200 0 0 {name=l238 sig_type=std_logic lab=o_4}
C {devices/lab_pin.sym} 420 4230 0 0 {name=l239 sig_type=std_logic lab=foot_4}
C {devices/lab_pin.sym} 420 4200 0 0 {name=l240 sig_type=std_logic lab=vss}
T {as in segment 2: snaps x low once o rises, wide enough for a quick regeneration} 430 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4200 0 0 {name=Mfoot_4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 4170 0 0 {name=l241 sig_type=std_logic lab=foot_4}
C {devices/lab_pin.sym} 780 4200 0 0 {name=l242 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 820 4230 0 0 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 4200 0 0 {name=l244 sig_type=std_logic lab=vss}
T {as in segment 2: opens the snap path during precharge} 830 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4200 0 0 {name=Mload_4 l=1u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4170 0 0 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 4200 0 0 {name=l246 sig_type=std_logic lab=x_4}
C {devices/lab_pin.sym} 1220 4230 0 0 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 4200 0 0 {name=l248 sig_type=std_logic lab=vss}
T {as in segment 2: mos load on x, sized for about 377 ps a fine cell at trim code 16 at tt} 1230 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=Mchainp_4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4370 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l250 sig_type=std_logic lab=x_4}
C {devices/lab_pin.sym} 20 4430 0 0 {name=l251 sig_type=std_logic lab=o_4}
C {devices/lab_pin.sym} 20 4400 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {as in segment 2: inverter on x, the only gate on the slow ramp; a strong pmos so that it switches early and o rises fast} 30 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4400 0 0 {name=Mchainn_4 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4370 0 0 {name=l253 sig_type=std_logic lab=o_4}
C {devices/lab_pin.sym} 380 4400 0 0 {name=l254 sig_type=std_logic lab=x_4}
C {devices/lab_pin.sym} 420 4430 0 0 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 4400 0 0 {name=l256 sig_type=std_logic lab=vss}
T {as in segment 2: inverter on x, a weak nmos that only resets o in precharge} 430 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4400 0 0 {name=Ms1p_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 4370 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 4400 0 0 {name=l258 sig_type=std_logic lab=o_4}
C {devices/lab_pin.sym} 820 4430 0 0 {name=l259 sig_type=std_logic lab=ob_4}
C {devices/lab_pin.sym} 820 4400 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {as in segment 2: output stage, first gate, a nand with phib; small pmos, ob rises only in precharge} 830 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4400 0 0 {name=Ms1q_4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4370 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 4400 0 0 {name=l262 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1220 4430 0 0 {name=l263 sig_type=std_logic lab=ob_4}
C {devices/lab_pin.sym} 1220 4400 0 0 {name=l264 sig_type=std_logic lab=vdd}
T {as in segment 2: raises ob at once in precharge, so that the next input falls before its x is high} 1230 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4600 0 0 {name=Ms1n_4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4570 0 0 {name=l265 sig_type=std_logic lab=ob_4}
C {devices/lab_pin.sym} -20 4600 0 0 {name=l266 sig_type=std_logic lab=o_4}
C {devices/lab_pin.sym} 20 4630 0 0 {name=l267 sig_type=std_logic lab=sn_4}
C {devices/lab_pin.sym} 20 4600 0 0 {name=l268 sig_type=std_logic lab=vss}
T {as in segment 2: output stage, first gate; the nmos pair at 2 um so that ob falls as soon as o passes the stack threshold} 30 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4600 0 0 {name=Ms1m_4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4570 0 0 {name=l269 sig_type=std_logic lab=sn_4}
C {devices/lab_pin.sym} 380 4600 0 0 {name=l270 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 420 4630 0 0 {name=l271 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 4600 0 0 {name=l272 sig_type=std_logic lab=vss}
T {as in segment 2: output stage, first gate, phib side} 430 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4600 0 0 {name=Ms2p_4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 4570 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 4600 0 0 {name=l274 sig_type=std_logic lab=ob_4}
C {devices/lab_pin.sym} 820 4630 0 0 {name=l275 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 4600 0 0 {name=l276 sig_type=std_logic lab=vdd}
T {as in segment 2: output stage, second inverter, a strong pmos for a sharp rising out into the next input} 830 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4600 0 0 {name=Ms2n_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4570 0 0 {name=l277 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 4600 0 0 {name=l278 sig_type=std_logic lab=ob_4}
C {devices/lab_pin.sym} 1220 4630 0 0 {name=l279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 4600 0 0 {name=l280 sig_type=std_logic lab=vss}
T {as in segment 2: output stage, second inverter, a weak nmos that resets out in precharge} 1230 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=Mtapp_4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4770 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l282 sig_type=std_logic lab=ob_4}
C {devices/lab_pin.sym} 20 4830 0 0 {name=l283 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 20 4800 0 0 {name=l284 sig_type=std_logic lab=vdd}
T {as in segment 2: tap inverter on ob, so tap rises and the mux load stays off the chain; strong pmos for a sharp rising tap} 30 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4800 0 0 {name=Mtapn_4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4770 0 0 {name=l285 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 380 4800 0 0 {name=l286 sig_type=std_logic lab=ob_4}
C {devices/lab_pin.sym} 420 4830 0 0 {name=l287 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 4800 0 0 {name=l288 sig_type=std_logic lab=vss}
T {as in segment 2: tap inverter} 430 4780 0 0 0.2 0.2 {}
T {four segment 2 cells in series, so that the coarse interval is four segment 2 intervals at every corner and its mismatch averages over four starving devices; the inner taps stay as loads} -400 -380 0 0 0.25 0.25 {}
