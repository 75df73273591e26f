.subckt mbasp_seg1 vdd vss m3 phib vfine row

* input stage as in segment 2, its tap loaded as segment 2's tap 0
xstage vdd vss m3 phib c0 tap0 mbasp_stage
xwire0 tap0 vss cparasitic c=2f
xmuxin tap0 vss cparasitic c=2f

* sixteen 1-lsb reference cells
xcell0 vdd vss c0 phib vfine c1 tap1 mbasp_cell
xcell1 vdd vss c1 phib vfine c2 tap2 mbasp_cell
xcell2 vdd vss c2 phib vfine c3 tap3 mbasp_cell
xcell3 vdd vss c3 phib vfine c4 tap4 mbasp_cell
xcell4 vdd vss c4 phib vfine c5 tap5 mbasp_cell
xcell5 vdd vss c5 phib vfine c6 tap6 mbasp_cell
xcell6 vdd vss c6 phib vfine c7 tap7 mbasp_cell
xcell7 vdd vss c7 phib vfine c8 tap8 mbasp_cell
xcell8 vdd vss c8 phib vfine c9 tap9 mbasp_cell
xcell9 vdd vss c9 phib vfine c10 tap10 mbasp_cell
xcell10 vdd vss c10 phib vfine c11 tap11 mbasp_cell
xcell11 vdd vss c11 phib vfine c12 tap12 mbasp_cell
xcell12 vdd vss c12 phib vfine c13 tap13 mbasp_cell
xcell13 vdd vss c13 phib vfine c14 tap14 mbasp_cell
xcell14 vdd vss c14 phib vfine c15 tap15 mbasp_cell
xcell15 vdd vss c15 phib vfine row tap16 mbasp_cell

* wires
xlink1 c1 vss cparasitic c=1f
xlink2 c2 vss cparasitic c=1f
xlink3 c3 vss cparasitic c=1f
xlink4 c4 vss cparasitic c=1f
xlink5 c5 vss cparasitic c=1f
xlink6 c6 vss cparasitic c=1f
xlink7 c7 vss cparasitic c=1f
xlink8 c8 vss cparasitic c=1f
xlink9 c9 vss cparasitic c=1f
xlink10 c10 vss cparasitic c=1f
xlink11 c11 vss cparasitic c=1f
xlink12 c12 vss cparasitic c=1f
xlink13 c13 vss cparasitic c=1f
xlink14 c14 vss cparasitic c=1f
xlink15 c15 vss cparasitic c=1f
xwirerow row vss cparasitic c=3f
.ends
