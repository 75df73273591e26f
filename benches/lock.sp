mbasp lock from enable with vctrl at its preset
.include $ROOT/spice/mbasp_core.sp
.include $ROOT/spice/mbasp_seg3.sp
.include $ROOT/spice/mbasp_seg2.sp
.include $ROOT/spice/mbasp_seg1.sp
.include $ROOT/spice/mbasp_seg0.sp
.include $ROOT/spice/mbasp_reset.sp
.include $ROOT/spice/mbasp_out.sp
.include $ROOT/benches/calloop.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=128 trim=16 enable=0 supply0=1 tramp=1n
.include $ROOT/benches/macro.sp

* calibration loop replica, its pump held at vhold, finds the locked error
vclkr clkr 0 pulse(0 {vdd} 2n 100p 100p 1n 12n)
vhold vhold 0 0.45
xloop vdd 0 clkr t0 t1 t2 t3 t4 vhold calr rowr upr dnr calloop

.control
set num_threads=1
save v(ref) v(en) v(xdut.phi) v(xdut.cal) v(xdut.row) v(pwm) v(sync) v(calr) v(rowr) i(vhold) v(xdut.vctrl)
op
let h = v(ref) / 2
let top = v(ref) - 0.25
let vr = v(ref)
set vddv = "$&vr"
set half = "$&h"
set lo = 0.25
set hi = "$&top"

* net pump charge per period is zero at the locked vctrl
repeat 14
  let m = ($lo + $hi) / 2
  set mid = "$&m"
  alter vhold dc = $mid
  tran 50p 16n
  meas tran charge integ i(vhold) from=3.1n to=15.6n
  if charge > 0
    set lo = $mid
  else
    set hi = $mid
  end
end
let m = ($lo + $hi) / 2
set vlock = "$&m"
alter vhold dc = $vlock
tran 50p 16n
meas tran tcal when v(calr)=$half rise=1
meas tran trow when v(rowr)=$half rise=1
meas tran charge integ i(vhold) from=3.1n to=15.6n
let ezero = (tcal - trow) * 1e9
echo "vctrl_locked_v = $vlock"
echo "e_zero_ns = $&ezero"
echo "e_zero_ns = $&ezero" > lock_ref.txt

* whole macro from its preset, en rises at 2 ns, 64 periods at code 128
stop when time > 2n
tran 50p 10u
alter ven dc = $vddv
set rising = 1
repeat 64
  delete all
  if $rising = 1
    stop when v(sync) > $half
    set rising = 0
  else
    stop when v(sync) < $half
    set rising = 1
  end
  resume
end

* one more launch closes the last period
delete all
stop when v(pwm) > $half
resume
delete all

let phi = v(xdut.phi)
let cal = v(xdut.cal)
let row = v(xdut.row)
let vctrl = v(xdut.vctrl)
set wr_singlescale
set wr_vecnames
wrdata lock.txt v(en) phi cal row v(pwm) vctrl
.endc
.end
