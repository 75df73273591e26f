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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mpre l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {precharges x and the mos load in a few hundred ps} 30 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Mkeep l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {weak keeper, holds x at ff hot} 230 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input switch, wide so n1 follows x} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mstarve l=2u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {starved by vctrl, 4.5u puts tap about 0.7 lsb behind the launch at every corner} 30 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Msnap l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 30 0 0 {name=l19 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {snaps x low once out rises} 230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mfoot l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l21 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 220 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {opens the snap path during precharge} 230 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mload l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {mos load on x, keeps the charge shared with n1 a small part of the ramp} 430 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mchainp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l30 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {chain inverter} 430 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mchainn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {chain inverter} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=Mtapp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l38 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l39 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {tap inverter keeps mux load off the chain} 630 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mtapn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l41 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 580 0 0 0 {name=l42 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {tap inverter} 630 -20 0 0 0.2 0.2 {}
