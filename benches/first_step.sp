mbasp first step of segments 2 and 0 through their muxes
.include $ROOT/spice/mbasp_seg2.sp
.include $ROOT/spice/mbasp_seg1.sp
.include $ROOT/spice/mbasp_seg0.sp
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

* the launch as in the reset block, a tap inverter behind an output stage as on a coarse cell, and
* two mux levels as in segment 3's tree, so that m3 is a mux output edge
xlaunch vdd 0 phib phib vdd start ltap mbasp_cell
xsrc vdd 0 start phib src srctap mbasp_stage
xsrcload src 0 cparasitic c=10f
xmuxa vdd 0 srctap 0 0 0 vdd 0 0 0 0 vdd vdd vdd phi group mbasp_mux4
xmuxb vdd 0 group 0 0 0 vdd 0 0 0 0 vdd vdd vdd phi m3 mbasp_mux4

* segments 2 and 0 on one select, segment 1 for the lsb and the search
vs0 s0 0 {vdd}
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vsb0 sb0 0 0
vsb1 sb1 0 {vdd}
vsb2 sb2 0 {vdd}
vsb3 sb3 0 {vdd}
xseg2 vdd 0 m3 phi phib vctrl s0 s1 s2 s3 sb0 sb1 sb2 sb3 cal m2 mbasp_seg2
xseg1 vdd 0 m3 phib vfine row mbasp_seg1
xseg0 vdd 0 m2 phi phib vfine s0 s1 s2 s3 sb0 sb1 sb2 sb3 m0 mbasp_seg0
xload m0 0 cparasitic c=10f

.control
set num_threads=1
save v(vdd) v(m3) v(m2) v(m0) v(cal) v(row) v(xseg1.c0)
op
let h = v(vdd) / 2
let hv = v(vdd) - 0.25
let hh = v(vdd) * 0.8
let vr = v(vdd)
set half = "$&h"
set hi = "$&hv"
set high = "$&hh"
set vddv = "$&vr"

* bisection on vctrl for cal at row, so that a segment 2 cell is four fine cells as in lock
set lo = 0.25
repeat 10
  let m = ($lo + $hi) / 2
  set mid = "$&m"
  alter vctrl $mid
  stop when time > 4n
  tran 20p 20n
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

* taps 0, 1 and 2 of both segments, one launch each
set d2 = ( )
set d0 = ( )
foreach k 0 1 2
  foreach i 0 1 2
    let sv = ($k eq $i) * $vddv
    let bv = $vddv - sv
    alter vs$i dc = $&sv
    alter vsb$i dc = $&bv
  end
  tran 20p 20n
  meas tran tm3 when v(m3)=$half rise=1
  meas tran tm2 when v(m2)=$half rise=1
  meas tran tm0 when v(m0)=$half rise=1
  meas tran tin1 when v(xseg1.c0)=$half rise=1
  meas tran trow when v(row)=$half rise=1
  let a = tm2 - tm3
  let b = tm0 - tm2
  set d2 = ( $d2 $&a )
  set d0 = ( $d0 $&b )
end
compose s2 values $d2
compose s0 values $d0
let lsb = (trow - tin1) / 16
let lsb_ps = lsb * 1e12
let s2_01 = (s2[1] - s2[0]) * 1e12
let s2_12 = (s2[2] - s2[1]) * 1e12
let s0_01 = (s0[1] - s0[0]) * 1e12
let s0_12 = (s0[2] - s0[1]) * 1e12
let e2 = (s2_01 - s2_12) / lsb_ps
let e0 = (s0_01 - s0_12) / lsb_ps
echo "vctrl_v = $vlock"
echo "lsb_ps = $&lsb_ps"
echo "seg2_step01_ps = $&s2_01"
echo "seg2_step12_ps = $&s2_12"
echo "seg0_step01_ps = $&s0_01"
echo "seg0_step12_ps = $&s0_12"
echo "seg2_first_step_lsb = $&e2"
echo "seg0_first_step_lsb = $&e0"
.endc
.end
