.subckt calloop vdd vss clk t0 t1 t2 t3 t4 vctrl cal row

* bias at the macro's trim code
iref vdd iref 10u
xtrim vdd vss iref t0 t1 t2 t3 t4 vfine vpreset icp mbasp_trim

* precharge clock
xphi phi clk vdd vss sg13g2_buf_4
xphib phib clk vdd vss sg13g2_inv_8

* launch, then segment 3 at tap 8 as for code 128, so that m3 follows a coarse cell's edge and
* all sixteen coarse cells fire on vctrl in every period, as in the macro
xlaunch vdd vss phib phib vdd start tap0 mbasp_cell
xseg3 vdd vss start tap0 phi phib vctrl vdd vss vss vss vss vdd vdd vdd vss vss vdd vss vdd vdd vss vdd end m3 mbasp_seg3
xendrep vdd vss end vss vss vss vdd vss vss vss vss vdd vdd vdd phi endrep mbasp_mux4

* segments 2 and 1, detector and pump, enabled
xloop vdd vss m3 phi phib vfine vpreset icp vdd vss vdd vss vss vss vss vdd vdd vdd vctrl cal row m2 mbasp_loop
xloadm2 m2 vss cparasitic c=10f
.ends
