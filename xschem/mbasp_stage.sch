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
C {devices/opin.sym} -400 -180 0 0 {name=p_out lab=out}
C {devices/opin.sym} -400 -150 0 0 {name=p_tap lab=tap}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Ms1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {output stage, first gate, a nand with phib; small pmos, ob rises only in precharge} 30 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Ms1q l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {raises ob at once in precharge, so that the next input falls before its x is high} 430 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=Ms1n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l9 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l11 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {output stage, first gate; the nmos pair wide so that ob falls fast as o rises} 830 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=Ms1m l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l13 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l14 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {output stage, first gate, phib side} 1230 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Ms2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {output stage, second inverter, a strong pmos for a sharp rising out into the next input} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Ms2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 420 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {output stage, second inverter, a weak nmos that resets out in precharge} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mtapp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {tap inverter on ob, so tap rises and the mux load stays off the chain; strong pmos for a sharp rising tap} 830 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mtapn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l29 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {tap inverter} 1230 -20 0 0 0.2 0.2 {}
