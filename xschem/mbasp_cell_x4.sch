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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mpre l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {four segment 2 precharges in one device, the same drain area on x} 30 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mkeep l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {the segment 2 keeper, same current} 430 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mkeepd l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {three keeper halves from out to x, its drain and the half of its channel on x} 830 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=Mkeepg l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {three keeper halves from out to vdd, one finger of the same gate area} 1230 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {the segment 2 input switch, same conductance} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Minx l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l23 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {three input switch halves on x, its gate, drain and channel on x} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Minn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {three input switch halves on n1, its source and channel on n1} 830 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mstarve1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l29 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l31 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {upper half of a stack of two segment 2 starving nmos side by side, which carries one device's current with four times its channel charge} 1230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mstarve2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {lower half of the stack} 30 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mstarved l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {two more starving drains on n1 in one device, off and long enough not to leak} 430 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Msnap l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 200 0 0 {name=l42 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 230 0 0 {name=l43 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 820 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {the segment 2 snap} 830 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Msnapd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l45 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {three snap drains on x} 1230 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Msnapg l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {three snap gates on out, one finger} 30 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mfoot l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l53 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 420 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {opens the snap path during precharge} 430 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mload l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {four segment 2 loads, which with the drawn wiring of x give four segment 2 intervals at tt on the extracted cell without its junction fault} 830 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=Mchainp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l63 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {the segment 2 chain inverter} 1230 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mchainn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {the segment 2 chain inverter} 30 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mgatep l=0.13u w=1.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 630 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {three chain (0.9 um) and three tap (0.75 um) inverter pmos halves from x to vdd} 430 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mgaten l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {three chain (0.6 um) and three tap (0.45 um) inverter nmos halves from x to vss} 830 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=Mchainpd l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l77 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l79 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {three chain inverter pmos halves from x to out, its drain and its miller charge} 1230 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mchainnd l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l81 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 830 0 0 {name=l83 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 800 0 0 {name=l84 sig_type=std_logic lab=vss}
T {three chain inverter nmos halves from x to out} 30 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=Mtapp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l86 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 830 0 0 {name=l87 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 420 800 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {the segment 2 tap inverter} 430 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=Mtapn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l89 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 780 800 0 0 {name=l90 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 830 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l92 sig_type=std_logic lab=vss}
T {the segment 2 tap inverter} 830 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=Mtappd l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l93 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l94 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l95 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {three tap inverter pmos halves from x to tap} 1230 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mtapnd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l97 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l98 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l99 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l100 sig_type=std_logic lab=vss}
T {three tap inverter nmos halves from x to tap} 30 980 0 0 0.2 0.2 {}
