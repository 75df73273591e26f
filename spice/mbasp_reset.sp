.subckt mbasp_reset vdd vss en end row cal m0 phi phib vctrl enb start tap0

* end through a replica of the longest mux path
xrep0 vdd vss end vss vss vss vdd vss vss vss vss vdd vdd vdd phi rep1 mbasp_mux4
xrep1 vdd vss rep1 vss vss vss vdd vss vss vss vss vdd vdd vdd phi rep2 mbasp_mux4
xrep2 vdd vss rep2 vss vss vss vdd vss vss vss vss vdd vdd vdd phi rep3 mbasp_mux4
xrep3 vdd vss rep3 vss vss vss vdd vss vss vss vss vdd vdd vdd phi endrep mbasp_mux4

* precharge when every edge is in
xready ready endrep row cal m0 vdd vss sg13g2_and4_1
xhold readyhold ready vdd vss sg13g2_buf_1
xenb enb en vdd vss sg13g2_inv_1
xphiraw phiraw ready readyhold enb vdd vss sg13g2_or3_2
xphi phi phiraw vdd vss sg13g2_buf_4
xphib phib phiraw vdd vss sg13g2_inv_8
xwirephi phi vss cparasitic c=40f
xwirephib phib vss cparasitic c=60f

* launch through a cell's own output pair, biased from vdd so that it adds little dead time
xlaunch vdd vss phib phib vdd start launchtap mbasp_cell

* tap 0 from a cell fired with the launch and starved by vctrl, so that its tap inverter sees a
* slow ramp as every coarse tap inverter does
xtap0 vdd vss phib phib vctrl tap0out tap0 mbasp_tap0

.ends
