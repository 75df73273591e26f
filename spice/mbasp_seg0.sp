.subckt mbasp_seg0 vdd vss m2 phi phib vfine s0 s1 s2 s3 sb0 sb1 sb2 sb3 m0

* input stage, whose tap is tap 0
xstage vdd vss m2 phib c0 tap0 mbasp_stage

* four 1-lsb cells, the last one loads the third
xcell0 vdd vss c0 phib vfine c1 tap1 mbasp_cell
xcell1 vdd vss c1 phib vfine c2 tap2 mbasp_cell
xcell2 vdd vss c2 phib vfine c3 tap3 mbasp_cell
xcell3 vdd vss c3 phib vfine c4 tap4 mbasp_cell

* wires
xwire0 tap0 vss cparasitic c=2f
xwire1 tap1 vss cparasitic c=2f
xwire2 tap2 vss cparasitic c=2f
xwire3 tap3 vss cparasitic c=2f

xmux vdd vss tap0 tap1 tap2 tap3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi m0 mbasp_mux4
xwirem0 m0 vss cparasitic c=4f
.ends
