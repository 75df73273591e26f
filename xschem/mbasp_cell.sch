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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mpre l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {precharge on phib, small so that its kick on x and the charge it lets into n1 stay small} 30 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mkeep l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {weak keeper, holds x at ff hot} 430 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mhold l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {holds x at vdd while in is low, so that the precharge kick is gone within a few hundred ps} 830 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l14 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l15 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {input switch, wide so n1 follows x} 1230 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mstarve l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {starving; its source on vss keeps its gate charge off vb} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Msnap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 420 30 0 0 {name=l23 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {snaps x low once o rises, wide enough for a quick regeneration} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mfoot l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {opens the snap path during precharge} 830 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mload l=1u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {mos load on x, sized for about 377 ps a fine cell at trim code 16 at tt with the 2 um nand pair} 1230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mchainp l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {inverter on x, the only gate on the slow ramp; a strong pmos so that it switches early and o rises fast} 30 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mchainn l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {inverter on x, a weak nmos that only resets o in precharge} 430 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Ms1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l42 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 820 230 0 0 {name=l43 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 820 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {output stage, first gate, a nand with phib; small pmos, ob rises only in precharge} 830 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Ms1q l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l47 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {raises ob at once in precharge, so that the next input falls before its x is high} 1230 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Ms1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {output stage, first gate; the nmos pair at 2 um so that ob falls as soon as o passes the stack threshold, which is most of the stage delay at ss cold} 30 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Ms1m l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l53 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 420 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {output stage, first gate, phib side} 430 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=Ms2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {output stage, second inverter, a strong pmos for a sharp rising out into the next input} 830 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Ms2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {output stage, second inverter, a weak nmos that resets out in precharge} 1230 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mtapp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {tap inverter on ob, so tap rises and the mux load stays off the chain; strong pmos for a sharp rising tap} 30 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mtapn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l69 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 420 630 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {tap inverter} 430 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=Cwx model=cparasitic C=3.15f spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l73 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 800 630 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wiring estimate on x, a quarter of the last coarse drawing; each copy in the coarse cell must be drawn to the same} 830 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=Cwn1 model=cparasitic C=0.8f spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l75 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wiring estimate on n1, as on x} 1230 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=Cwo model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l77 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 0 830 0 0 {name=l78 sig_type=std_logic lab=vss}
T {wiring estimate on o, as on x} 30 780 0 0 0.2 0.2 {}
