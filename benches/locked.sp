mbasp locked linearity, ripple and supply current
.include $ROOT/spice/mbasp_core.sp
.include $ROOT/spice/mbasp_seg3.sp
.include $ROOT/spice/mbasp_seg2.sp
.include $ROOT/spice/mbasp_seg1.sp
.include $ROOT/spice/mbasp_loop.sp
.include $ROOT/spice/mbasp_seg0.sp
.include $ROOT/spice/mbasp_reset.sp
.include $ROOT/spice/mbasp_out.sp
.include $ROOT/benches/calloop.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=128 trim=16 enable=0 supply0=1 tramp=1n
.include $ROOT/benches/macro.sp

* calibration loop replica for the locked start, its pump held at vhold; two events,
* then its clock stays low so that it costs no time steps in the long run
vclkr clkr 0 pwl(0 0 2n 0 2.1n {vdd} 3.1n {vdd} 3.2n 0 14n 0 14.1n {vdd} 15.1n {vdd} 15.2n 0)
vhold vhold 0 0.45
xrep vdd 0 clkr t0 t1 t2 t3 t4 vhold calr rowr calloop

.control
set num_threads=1
save v(ref) v(xrep.vpreset) v(xdut.phi) v(xdut.start) v(xdut.end) v(pwm) v(sync) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vdd) v(calr) v(rowr) i(vhold) v(xdut.vctrl)
op
let h = v(ref) / 2
let vr = v(ref)
set vddv = "$&vr"
set half = "$&h"
* net pump charge per period is zero at the locked vctrl; a bracket of 160 mV around
* the preset, halved eight times, then the zero and its error taken on the last bracket
let vp = v(xrep.vpreset)
let lov = vp - 0.08
let hiv = vp + 0.08
set lo = "$&lov"
set hi = "$&hiv"
set qlo = 0
set qhi = 0
set elo = 0
set ehi = 0
repeat 8
  let m = ($lo + $hi) / 2
  set mid = "$&m"
  alter vhold dc = $mid
  tran 50p 16n
  meas tran charge integ i(vhold) from=3.1n to=15.6n
  meas tran tcal when v(calr)=$half rise=1
  meas tran trow when v(rowr)=$half rise=1
  let err = (tcal - trow) * 1e9
  if charge > 0
    set lo = $mid
    set qlo = "$&charge"
    set elo = "$&err"
  else
    set hi = $mid
    set qhi = "$&charge"
    set ehi = "$&err"
  end
end
let share = $qlo / ($qlo - $qhi)
let vz = $lo + ($hi - $lo) * share
let ezero = $elo + ($ehi - $elo) * share
set vlock = "$&vz"
echo "vctrl_locked_v = $vlock"
echo "e_zero_ns = $&ezero"

* whole macro from its preset, en rises at 2 ns, settles 10 periods before anything is judged
* ngspice finds no operating point with .ic on vctrl, so the run starts from vpreset and the
* bisection's vctrl and error are printed for comparison with the settled loop
stop when time > 2n
tran 50p 5u
alter ven dc = $vddv
set rising = 1
foreach c 128 128 128 128 128 128 128 128 128 128 128 128 128 128 128 128 0 3 4 15 16 63 64 127 128 191 192 255 255 255
  delete all
  if $rising = 1
    stop when v(sync) > $half
    set rising = 0
  else
    stop when v(sync) < $half
    set rising = 1
  end
  resume
  foreach k 0 1 2 3 4 5 6 7
    let level = (floor($c / 2^$k) - 2 * floor($c / 2^($k + 1))) * $vddv
    alter vd$k dc = $&level
  end
end

* one more launch closes the last period
delete all
stop when v(pwm) > $half
resume
delete all

let phi = v(xdut.phi)
let start = v(xdut.start)
let end = v(xdut.end)
set wr_singlescale
set wr_vecnames
wrdata locked.txt v(pwm) phi start end v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vdd)
.endc
.end
