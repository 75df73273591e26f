.subckt mbasp_seg3 vdd vss start tap0 phi phib vctrl s0 s1 s2 s3 sb0 sb1 sb2 sb3 u0 u1 u2 u3 ub0 ub1 ub2 ub3 end m3

* coarse cells
xcell0 vdd vss start phib vctrl c1 tap1 mbasp_cell_x4
xcell1 vdd vss c1 phib vctrl c2 tap2 mbasp_cell_x4
xcell2 vdd vss c2 phib vctrl c3 tap3 mbasp_cell_x4
xcell3 vdd vss c3 phib vctrl c4 tap4 mbasp_cell_x4
xcell4 vdd vss c4 phib vctrl c5 tap5 mbasp_cell_x4
xcell5 vdd vss c5 phib vctrl c6 tap6 mbasp_cell_x4
xcell6 vdd vss c6 phib vctrl c7 tap7 mbasp_cell_x4
xcell7 vdd vss c7 phib vctrl c8 tap8 mbasp_cell_x4
xcell8 vdd vss c8 phib vctrl c9 tap9 mbasp_cell_x4
xcell9 vdd vss c9 phib vctrl c10 tap10 mbasp_cell_x4
xcell10 vdd vss c10 phib vctrl c11 tap11 mbasp_cell_x4
xcell11 vdd vss c11 phib vctrl c12 tap12 mbasp_cell_x4
xcell12 vdd vss c12 phib vctrl c13 tap13 mbasp_cell_x4
xcell13 vdd vss c13 phib vctrl c14 tap14 mbasp_cell_x4
xcell14 vdd vss c14 phib vctrl c15 tap15 mbasp_cell_x4
xcell15 vdd vss c15 phib vctrl end tapend mbasp_cell_x4

* tap wires, equal length
xwire0 tap0 vss cparasitic c=4f
xwire1 tap1 vss cparasitic c=4f
xwire2 tap2 vss cparasitic c=4f
xwire3 tap3 vss cparasitic c=4f
xwire4 tap4 vss cparasitic c=4f
xwire5 tap5 vss cparasitic c=4f
xwire6 tap6 vss cparasitic c=4f
xwire7 tap7 vss cparasitic c=4f
xwire8 tap8 vss cparasitic c=4f
xwire9 tap9 vss cparasitic c=4f
xwire10 tap10 vss cparasitic c=4f
xwire11 tap11 vss cparasitic c=4f
xwire12 tap12 vss cparasitic c=4f
xwire13 tap13 vss cparasitic c=4f
xwire14 tap14 vss cparasitic c=4f
xwire15 tap15 vss cparasitic c=4f
xwireend tapend vss cparasitic c=4f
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

* first level, shared select
xmux0 vdd vss tap0 tap1 tap2 tap3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi group0 mbasp_mux4
xmux1 vdd vss tap4 tap5 tap6 tap7 s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi group1 mbasp_mux4
xmux2 vdd vss tap8 tap9 tap10 tap11 s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi group2 mbasp_mux4
xmux3 vdd vss tap12 tap13 tap14 tap15 s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi group3 mbasp_mux4

* second level
xmuxtop vdd vss group0 group1 group2 group3 u0 u1 u2 u3 ub0 ub1 ub2 ub3 phi m3 mbasp_mux4
xwireend_m3 m3 vss cparasitic c=6f
.ends
