mbasp segment 2 and segment 3 cell delays under mismatch
.include $ROOT/spice/mbasp_seg2.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply and the typical locked control voltage, held so that each delay shows its own mismatch
vdd vdd 0 {vdd}
vctrl vctrl 0 0.48

* precharge clock with real edges
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1n 200n)
xphi phi clk vdd 0 sg13g2_buf_4
xphib phib clk vdd 0 sg13g2_inv_8
xwirephib phib 0 cparasitic c=60f

* launch as in the reset block, then six coarse cells; the first and the last only shape the edges
xlaunch vdd 0 phib phib vdd start ltap mbasp_cell
xc0 vdd 0 start phib vctrl c1 t1 mbasp_cell_x4
xc1 vdd 0 c1 phib vctrl c2 t2 mbasp_cell_x4
xc2 vdd 0 c2 phib vctrl c3 t3 mbasp_cell_x4
xc3 vdd 0 c3 phib vctrl c4 t4 mbasp_cell_x4
xc4 vdd 0 c4 phib vctrl c5 t5 mbasp_cell_x4
xc5 vdd 0 c5 phib vctrl c6 t6 mbasp_cell_x4
xlink1 c1 0 cparasitic c=1f
xlink2 c2 0 cparasitic c=1f
xlink3 c3 0 cparasitic c=1f
xlink4 c4 0 cparasitic c=1f
xlink5 c5 0 cparasitic c=1f

* tap loads, one first-level mux for the middle taps and wires on the rest
xmux vdd 0 t1 t2 t3 t4 0 0 0 vdd vdd vdd vdd 0 phi group mbasp_mux4
xwire1 t1 0 cparasitic c=4f
xwire2 t2 0 cparasitic c=4f
xwire3 t3 0 cparasitic c=4f
xwire4 t4 0 cparasitic c=4f
xwire5 t5 0 cparasitic c=4f
xwire6 t6 0 cparasitic c=4f

* segment 2 behind the coarse chain, as it sits behind the mux tree
xseg2 vdd 0 group phi phib vctrl vdd 0 0 0 0 vdd vdd vdd cal m2 mbasp_seg2
xload m2 0 cparasitic c=10f

.control
set num_threads=1
save v(vdd) v(start) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(group) v(xseg2.c1) v(xseg2.c2) v(xseg2.c3) v(cal)
op
let h = v(vdd) / 2
set half = "$&h"
tran 20p 45n
meas tran out1 when v(c1)=$half rise=1
meas tran out2 when v(c2)=$half rise=1
meas tran out3 when v(c3)=$half rise=1
meas tran out4 when v(c4)=$half rise=1
meas tran out5 when v(c5)=$half rise=1
meas tran in2 when v(group)=$half rise=1
meas tran s1 when v(xseg2.c1)=$half rise=1
meas tran s2 when v(xseg2.c2)=$half rise=1
meas tran s3 when v(xseg2.c3)=$half rise=1
meas tran s4 when v(cal)=$half rise=1

* coarse cells 1 to 4 have coarse cells on both sides, segment 2 cells 1 to 3 follow a cell
let seg3_cell1 = (out2 - out1) * 1e9
let seg3_cell2 = (out3 - out2) * 1e9
let seg3_cell3 = (out4 - out3) * 1e9
let seg3_cell4 = (out5 - out4) * 1e9
let seg2_cell1 = (s2 - s1) * 1e9
let seg2_cell2 = (s3 - s2) * 1e9
let seg2_cell3 = (s4 - s3) * 1e9
echo "seg3_cell1_ns = $&seg3_cell1"
echo "seg3_cell2_ns = $&seg3_cell2"
echo "seg3_cell3_ns = $&seg3_cell3"
echo "seg3_cell4_ns = $&seg3_cell4"
echo "seg2_cell1_ns = $&seg2_cell1"
echo "seg2_cell2_ns = $&seg2_cell2"
echo "seg2_cell3_ns = $&seg2_cell3"
.endc
.end
