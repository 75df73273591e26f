.subckt mbasp_seg3 vdd vss start phi phib vctrl s0 s1 s2 s3 sb0 sb1 sb2 sb3 u0 u1 u2 u3 ub0 ub1 ub2 ub3 end m3

* end dummies, held in precharge by a low input
xdummy0 vdd vss vss phib vctrl dummy0_out dummy0_tap mbasp_cell_x4
xdummy1 vdd vss vss phib vctrl dummy1_out dummy1_tap mbasp_cell_x4

* input stage, whose tap is tap 0
xstage vdd vss start phib c0 tap0 mbasp_stage

* coarse cells
xcell0 vdd vss c0 phib vctrl c1 tap1 mbasp_cell_x4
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

* first level, shared select
xmux0 vdd vss tap0 tap1 tap2 tap3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi group0 mbasp_mux4
xmux1 vdd vss tap4 tap5 tap6 tap7 s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi group1 mbasp_mux4
xmux2 vdd vss tap8 tap9 tap10 tap11 s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi group2 mbasp_mux4
xmux3 vdd vss tap12 tap13 tap14 tap15 s0 s1 s2 s3 sb0 sb1 sb2 sb3 phi group3 mbasp_mux4

* second level
xmuxtop vdd vss group0 group1 group2 group3 u0 u1 u2 u3 ub0 ub1 ub2 ub3 phi m3 mbasp_mux4
.ends
