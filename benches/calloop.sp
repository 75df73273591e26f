.subckt calloop vdd vss clk t0 t1 t2 t3 t4 vctrl cal row

* bias at the macro's trim code
iref vdd iref 10u
xtrim vdd vss iref t0 t1 t2 t3 t4 vfine vpreset icp mbasp_trim

* precharge clock
xphi phi clk vdd vss sg13g2_buf_4
xphib phib clk vdd vss sg13g2_inv_8

* launch through the segment 3 mux path at tap 0
xlaunch vdd vss phib phib vfine start tap0 mbasp_cell
xgroup vdd vss tap0 vss vss vss vdd vss vss vss vss vdd vdd vdd phi group0 mbasp_mux4
xtop vdd vss group0 vss vss vss vdd vss vss vss vss vdd vdd vdd phi m3 mbasp_mux4

* segments 2 and 1, detector and pump, enabled
xloop vdd vss m3 phi phib vfine vpreset icp vdd vss vdd vss vss vss vss vdd vdd vdd vctrl cal row m2 mbasp_loop
xloadm2 m2 vss cparasitic c=10f
.ends
