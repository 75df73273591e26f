v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p_in0 lab=in0}
C {devices/ipin.sym} -400 -310 0 0 {name=p_in1 lab=in1}
C {devices/ipin.sym} -400 -280 0 0 {name=p_in2 lab=in2}
C {devices/ipin.sym} -400 -250 0 0 {name=p_in3 lab=in3}
C {devices/ipin.sym} -400 -220 0 0 {name=p_s0 lab=s0}
C {devices/ipin.sym} -400 -190 0 0 {name=p_s1 lab=s1}
C {devices/ipin.sym} -400 -160 0 0 {name=p_s2 lab=s2}
C {devices/ipin.sym} -400 -130 0 0 {name=p_s3 lab=s3}
C {devices/ipin.sym} -400 -100 0 0 {name=p_sb0 lab=sb0}
C {devices/ipin.sym} -400 -70 0 0 {name=p_sb1 lab=sb1}
C {devices/ipin.sym} -400 -40 0 0 {name=p_sb2 lab=sb2}
C {devices/ipin.sym} -400 -10 0 0 {name=p_sb3 lab=sb3}
C {devices/ipin.sym} -400 20 0 0 {name=p_phi lab=phi}
C {devices/opin.sym} -400 50 0 0 {name=p_out lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mpass0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {pass gate, same load on every tap} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=Mpassp0 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l5 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l7 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {pass gate} 30 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mpass1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {pass gate} 230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=Mpassp1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l13 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l14 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l15 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {pass gate} 230 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mpass2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {pass gate} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=Mpassp2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l21 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l22 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l23 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {pass gate} 430 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mpass3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 620 30 0 0 {name=l27 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {pass gate} 630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=Mpassp3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l29 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l30 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l31 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {pass gate} 630 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Mclear l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l33 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -20 250 0 0 {name=l34 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 20 280 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l36 sig_type=std_logic lab=vss}
T {clears m while the select lines move} 30 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=Mbuf1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 250 0 0 {name=l38 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 220 280 0 0 {name=l39 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 220 250 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {light first stage on m} 230 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mbuf1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l41 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 180 400 0 0 {name=l42 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 220 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {light first stage on m} 230 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=Mbuf2p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 250 0 0 {name=l46 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 420 280 0 0 {name=l47 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 250 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {drives the next mux or a cell input} 430 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mbuf2n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 400 0 0 {name=l50 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 420 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {drives the next mux or a cell input} 430 380 0 0 0.2 0.2 {}
