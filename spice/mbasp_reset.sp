.subckt mbasp_reset vdd vss en end row cal m0 phi phib enb start

* end through a copy of the slowest selected path: a tap into its wire, the segment 3 tree, an
* input stage and the two muxes of segments 2 and 0, so that row, cal and m0 at d = 255 arrive
* first at every corner; without the wires the replica ran 0.4 ns ahead of m0 at tt
xrs0 vdd vss end rs0 rt0 mbasp_stage
xwiretap rt0 vss cparasitic c=48f
xrep0 vdd vss rt0 vss vss vss vdd vss vss vss vss vdd vdd vdd phi rep1 mbasp_mux4
xwiregroup rep1 vss cparasitic c=77f
xrep1 vdd vss rep1 vss vss vss vdd vss vss vss vss vdd vdd vdd phi rep2 mbasp_mux4
xwirem3 rep2 vss cparasitic c=4f
xrs1 vdd vss rep2 rs1 rt1 mbasp_stage
xrep2 vdd vss rt1 vss vss vss vdd vss vss vss vss vdd vdd vdd phi rep3 mbasp_mux4
xrep3 vdd vss rep3 vss vss vss vdd vss vss vss vss vdd vdd vdd phi endrep mbasp_mux4

* precharge while every edge is in; nand gates, one level each, and no hold, because phi clears
* the muxes and the precharge of X is done before ready can fall
xready readyb endrep row cal m0 vdd vss sg13g2_nand4_1
xenb enb en vdd vss sg13g2_inv_1
xphiraw phiraw readyb en vdd vss sg13g2_nand2_2
xphi phi phiraw vdd vss sg13g2_buf_4
xphib phib phiraw vdd vss sg13g2_inv_8
xwirephi phi vss cparasitic c=40f
xwirephib phib vss cparasitic c=60f

* launch, a buffer on phib; segment 3's input stage makes the edge that tap 0 and the first cell see
xlaunch start phib vdd vss sg13g2_buf_2

.ends
