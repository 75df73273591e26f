v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -960 0 0 {name=p3 lab=up}
C {ipin.sym} 40 -940 0 0 {name=p4 lab=upb}
C {ipin.sym} 40 -920 0 0 {name=p5 lab=dn}
C {ipin.sym} 40 -900 0 0 {name=p6 lab=dnb}
C {ipin.sym} 40 -880 0 0 {name=p7 lab=en}
C {ipin.sym} 40 -860 0 0 {name=p8 lab=enb}
C {iopin.sym} 40 -840 0 0 {name=p9 lab=ibias}
C {iopin.sym} 40 -820 0 0 {name=p10 lab=vpreset}
C {ipin.sym} 40 -800 0 0 {name=p12 lab=vfine}
C {iopin.sym} 40 -780 0 0 {name=p11 lab=vctrl}
T {nmos reference and wide-swing cascode bias} 260 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -960 0 0 {name=R1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
T {cascode headroom drop, rppd holds it over corners} 330 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -990 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 300 -930 0 1 {name=l2 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -830 0 0 {name=MNC0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference cascode} 330 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -860 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 -830 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -800 0 1 {name=l5 sig_type=std_logic lab=n0}
C {lab_pin.sym} 320 -830 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -700 0 0 {name=MN0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference sink, long l for matching} 330 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -730 0 1 {name=l7 sig_type=std_logic lab=n0}
C {lab_pin.sym} 280 -700 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 -670 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -700 0 1 {name=l10 sig_type=std_logic lab=vss}
T {pmos reference} 520 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -960 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pmos reference sink, copy of mn0} 590 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -990 0 1 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 540 -960 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 -930 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -960 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -830 0 0 {name=MNC2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pmos reference cascode} 590 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -860 0 1 {name=l15 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 540 -830 0 0 {name=l16 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 -800 0 1 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 -830 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 560 -700 0 0 {name=R2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
T {pmos cascode headroom drop} 590 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -730 0 1 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 560 -670 0 1 {name=l20 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -570 0 0 {name=MPC2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos reference cascode} 590 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -540 0 1 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 -570 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 580 -600 0 1 {name=l23 sig_type=std_logic lab=p2}
C {lab_pin.sym} 580 -570 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -440 0 0 {name=MP2 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos reference, long l for matching} 590 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -410 0 1 {name=l25 sig_type=std_logic lab=p2}
C {lab_pin.sym} 540 -440 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 -470 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -440 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {pump source and sink} 780 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -960 0 0 {name=MP3 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pump source, 2.5 times mp2, so the gain holds with sixty-four coarse starving gates on vctrl} 850 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -930 0 1 {name=l29 sig_type=std_logic lab=p3}
C {lab_pin.sym} 800 -960 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 840 -990 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -960 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -830 0 0 {name=MPC3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source cascode, short for headroom, scaled with mp3} 850 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -800 0 1 {name=l33 sig_type=std_logic lab=sp}
C {lab_pin.sym} 800 -830 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 840 -860 0 1 {name=l35 sig_type=std_logic lab=p3}
C {lab_pin.sym} 840 -830 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -700 0 0 {name=MN1 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pump sink, 2.5 times mn0} 850 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -730 0 1 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 800 -700 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 840 -670 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -700 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -570 0 0 {name=MNC1 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink cascode, short for headroom, scaled with mn1} 850 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -600 0 1 {name=l41 sig_type=std_logic lab=sn}
C {lab_pin.sym} 800 -570 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 -540 0 1 {name=l43 sig_type=std_logic lab=n1}
C {lab_pin.sym} 840 -570 0 1 {name=l44 sig_type=std_logic lab=vss}
T {steering} 1040 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -960 0 0 {name=MSU1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up steering, small for little charge injection} 1110 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -930 0 1 {name=l45 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1060 -960 0 0 {name=l46 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1100 -990 0 1 {name=l47 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1100 -960 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -830 0 0 {name=MSU2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {idle steering into vpreset} 1110 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -800 0 1 {name=l49 sig_type=std_logic lab=vpreset}
C {lab_pin.sym} 1060 -830 0 0 {name=l50 sig_type=std_logic lab=up}
C {lab_pin.sym} 1100 -860 0 1 {name=l51 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1100 -830 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -700 0 0 {name=MSD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dn steering, small for little charge injection} 1110 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -730 0 1 {name=l53 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1060 -700 0 0 {name=l54 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1100 -670 0 1 {name=l55 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1100 -700 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -570 0 0 {name=MSD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {idle steering from vpreset} 1110 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -600 0 1 {name=l57 sig_type=std_logic lab=vpreset}
C {lab_pin.sym} 1060 -570 0 0 {name=l58 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1100 -540 0 1 {name=l59 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1100 -570 0 1 {name=l60 sig_type=std_logic lab=vss}
T {preset} 1300 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -960 0 0 {name=MTN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {preset gate, about 5 kohm with mtp} 1370 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -990 0 1 {name=l61 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1320 -960 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1360 -930 0 1 {name=l63 sig_type=std_logic lab=vpreset}
C {lab_pin.sym} 1360 -960 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -830 0 0 {name=MTP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {preset gate} 1370 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -800 0 1 {name=l65 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1320 -830 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 1360 -860 0 1 {name=l67 sig_type=std_logic lab=vpreset}
C {lab_pin.sym} 1360 -830 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {steady vpreset while the pump dumps into it} 1560 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -960 0 0 {name=C2 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
T {about 0.25 pf, holds vpreset while the pump dumps into it} 1630 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -990 0 1 {name=l69 sig_type=std_logic lab=vpreset}
C {lab_pin.sym} 1600 -930 0 1 {name=l70 sig_type=std_logic lab=vss}
T {filter} 1820 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -960 0 0 {name=C1 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
T {about 0.5 pf filter, the starving gates of segments 2 and 3 add several times more} 1890 -980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 -990 0 1 {name=l71 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1860 -930 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -600 0 0 {name=MSTART l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -630 0 0 {name=l950 lab=vpreset}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l951 lab=vfine}
C {devices/lab_pin.sym} 1360 -570 0 0 {name=l952 lab=vctrl}
C {devices/lab_pin.sym} 1360 -600 0 0 {name=l953 lab=vss}
T {start-up pull from vpreset, on only while vctrl is far below the fine bias, so a line that powered up with vctrl at ground still starts; near lock it is deep in subthreshold} 1380 -620 0 0 0.2 0.2 {}
