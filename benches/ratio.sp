mbasp segment 3 coarse intervals against segment 2
.include $ROOT/spice/mbasp_seg3.sp
.include $ROOT/spice/mbasp_seg2.sp
.include $ROOT/spice/mbasp_seg1.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply, reference and trim at code 11, near 390 ps a fine cell
vdd vdd 0 {vdd}
iref vdd iref 10u
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
xtrim vdd 0 iref t0 t1 t2 t3 t4 vfine vpreset icp mbasp_trim
xicp icp icp 0 0 sg13_lv_nmos w=2u l=2u

* control voltage under search
vctrl vctrl 0 0.44

* precharge clock with real edges
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1n 200n)
xb1 phi clk vdd 0 sg13g2_buf_4
xb2 phib clk vdd 0 sg13g2_inv_8
xwirephib phib 0 cparasitic c=60f

* launch biased from vdd and tap 0 cell as in the reset block, with the set flop on tap 0; segment 3 at tap 0 for
* the search and at tap 3 for the intervals, so taps 0 to 2 carry equal loads
xlaunch vdd 0 phib phib vdd start launchtap mbasp_cell
xtap0 vdd 0 phib phib vctrl tap0out tap0 mbasp_tap0
xsetload setq setqn tap0 vdd vdd vdd 0 sg13g2_dfrbp_1
vs0 s0 0 {vdd}
vs3 s3 0 0
vsb0 sb0 0 0
vsb3 sb3 0 {vdd}
xseg3 vdd 0 start tap0 phi phib vctrl s0 0 0 s3 sb0 vdd vdd sb3 vdd 0 0 0 0 vdd vdd vdd end m3 mbasp_seg3
xseg2 vdd 0 m3 phi phib vctrl vdd 0 0 0 0 vdd vdd vdd cal m2 mbasp_seg2
xseg1 vdd 0 m3 phib vfine row mbasp_seg1
xload m2 0 cparasitic c=10f

.control
set num_threads=1
save v(xseg3.c1) v(xseg3.c2) v(xseg3.c3) v(xseg3.c4) v(xseg3.c5) v(xseg3.c6) v(xseg3.c7) v(xseg3.c8) v(xseg3.c9) v(xseg3.c10) v(xseg3.c11) v(xseg3.c12) v(xseg3.c13) v(xseg3.c14) v(xseg3.c15) v(vdd) v(start) v(tap0) v(m3) v(cal) v(row) v(end) v(xseg3.tap1) v(xseg3.tap2) v(xseg3.tap3) v(xseg3.tap4) v(xseg3.tap5) v(xseg3.tap6) v(xseg3.tap7) v(xseg3.tap8) v(xseg3.tap9) v(xseg3.tap10) v(xseg3.tap11) v(xseg3.tap12) v(xseg3.tap13) v(xseg3.tap14) v(xseg3.tap15)
op
let h = v(vdd) / 2
let hv = v(vdd) - 0.25
let hl = v(vdd) * 0.2
let hh = v(vdd) * 0.8
set half = "$&h"
let vr = v(vdd)
set vddv = "$&vr"
set low = "$&hl"
set high = "$&hh"
set hi = "$&hv"

* bisection on vctrl for cal at row, each try stopped once row has risen after the precharge
set lo = 0.25
repeat 12
  let m = ($lo + $hi) / 2
  set mid = "$&m"
  alter vctrl $mid
  stop when time > 4n
  tran 50p 20n
  delete all
  stop when v(row) > $high
  resume
  delete all
  meas tran trow when v(row)=$half rise=1
  meas tran calatrow find v(cal) at=trow
  if calatrow < $half
    set lo = $mid
  else
    set hi = $mid
  end
end
let m = ($lo + $hi) / 2
set vlock = "$&m"
alter vctrl $vlock
alter vs0 dc = 0
alter vsb0 dc = $vddv
alter vs3 dc = $vddv
alter vsb3 dc = 0

* the run ends once the end edge is past, whatever the corner makes of segment 3; end
* sits high at the operating point, so the edge is looked for only after 40 ns
stop when time > 40n
tran 50p 400n
delete all
stop when v(end) > $high
resume
delete all
meas tran tm3 when v(m3)=$half rise=1
meas tran tcal when v(cal)=$half rise=1
meas tran trow when v(row)=$half rise=1
meas tran tap0 when v(tap0)=$half rise=1
meas tran tap1 when v(xseg3.tap1)=$half rise=1
meas tran tap2 when v(xseg3.tap2)=$half rise=1
meas tran tap3 when v(xseg3.tap3)=$half rise=1
meas tran tap4 when v(xseg3.tap4)=$half rise=1
meas tran tap5 when v(xseg3.tap5)=$half rise=1
meas tran tap6 when v(xseg3.tap6)=$half rise=1
meas tran tap7 when v(xseg3.tap7)=$half rise=1
meas tran tap8 when v(xseg3.tap8)=$half rise=1
meas tran tap9 when v(xseg3.tap9)=$half rise=1
meas tran tap10 when v(xseg3.tap10)=$half rise=1
meas tran tap11 when v(xseg3.tap11)=$half rise=1
meas tran tap12 when v(xseg3.tap12)=$half rise=1
meas tran tap13 when v(xseg3.tap13)=$half rise=1
meas tran tap14 when v(xseg3.tap14)=$half rise=1
meas tran tap15 when v(xseg3.tap15)=$half rise=1
meas tran out1 when v(xseg3.c1)=$half rise=1
meas tran out2 when v(xseg3.c2)=$half rise=1
meas tran out3 when v(xseg3.c3)=$half rise=1
meas tran out4 when v(xseg3.c4)=$half rise=1
meas tran out5 when v(xseg3.c5)=$half rise=1
meas tran out6 when v(xseg3.c6)=$half rise=1
meas tran out7 when v(xseg3.c7)=$half rise=1
meas tran out8 when v(xseg3.c8)=$half rise=1
meas tran out9 when v(xseg3.c9)=$half rise=1
meas tran out10 when v(xseg3.c10)=$half rise=1
meas tran out11 when v(xseg3.c11)=$half rise=1
meas tran out12 when v(xseg3.c12)=$half rise=1
meas tran out13 when v(xseg3.c13)=$half rise=1
meas tran out14 when v(xseg3.c14)=$half rise=1
meas tran out15 when v(xseg3.c15)=$half rise=1
meas tran out16 when v(end)=$half rise=1
meas tran edge1 trig v(xseg3.tap1) val=$low rise=1 targ v(xseg3.tap1) val=$high rise=1
meas tran edge2 trig v(xseg3.tap2) val=$low rise=1 targ v(xseg3.tap2) val=$high rise=1
let t2x4 = (tcal - tm3) * 1e9
let t1x16 = (trow - tm3) * 1e9
echo "vctrl_v = $vlock"
echo "seg2_4cells_ns = $&t2x4"
echo "seg1_16cells_ns = $&t1x16"

* coarse intervals, chain side, over four segment 2 cells; the last cell only ends the period
let chain = vector(16)
let chain[0] = out1
let chain[1] = out2
let chain[2] = out3
let chain[3] = out4
let chain[4] = out5
let chain[5] = out6
let chain[6] = out7
let chain[7] = out8
let chain[8] = out9
let chain[9] = out10
let chain[10] = out11
let chain[11] = out12
let chain[12] = out13
let chain[13] = out14
let chain[14] = out15
let chain[15] = out16
let steps = chain[1,14] - chain[0,13]
let ratio = steps / t2x4 * 1e9
let ratio_err = abs(ratio - 1) * 100
let ratio_min = vecmin(ratio)
let ratio_max = vecmax(ratio)
let ratio_err_max = vecmax(ratio_err)
let lsb = t1x16 / 16
let step01 = (tap1 - tap0) * 1e12
let step12 = (tap2 - tap1) * 1e12
let tap0_lsb = (step01 - step12) / (lsb * 1e3)
let rise1 = edge1 * 1e12
let rise2 = edge2 * 1e12
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "ratio_err_max_pct = $&ratio_err_max"
echo "step01_ps = $&step01"
echo "step12_ps = $&step12"
echo "tap0_step_error_lsb = $&tap0_lsb"
echo "edge times, 20 to 80 percent, ps: tap1 $&rise1 tap2 $&rise2"
print ratio
.endc
.end
