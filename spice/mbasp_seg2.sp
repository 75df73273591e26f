.subckt mbasp_seg2 vdd vss m3 phi phib vctrl s0 s1 s2 s3 sb0 sb1 sb2 sb3 cal m2

* input stage, alike in segment 1 so that the loop compares the cells alone
xstage vdd vss m3 phib c0 tap0 mbasp_stage

* four 4-lsb cells
xcell0 vdd vss c0 phib vctrl c1 tap1 mbasp_cell
xcell1 vdd vss c1 phib vctrl c2 tap2 mbasp_cell
xcell2 vdd vss c2 phib vctrl c3 tap3 mbasp_cell
xcell3 vdd vss c3 phib vctrl cal tapcal mbasp_cell

* wires
xwire0 tap0 vss cparasitic c=2f
xwire1 tap1 vss cparasitic c=2f
xwire2 tap2 vss cparasitic c=2f
xwire3 tap3 vss cparasitic c=2f
xwirecal cal vss cparasitic c=3f

xmux vdd vss tap0 tap1 tap2 tap3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi m2 mbasp_mux4
xwirem2 m2 vss cparasitic c=3f
.ends
