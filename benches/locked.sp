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
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=128 trim=16 enable=0 supply0=1 tramp=1n rise=0 ten=2n vstart=0.45
.include $ROOT/benches/macro.sp
.include $ROOT/benches/replica.sp

* the operating point of the macro run holds the filter at the bisection's zero
.ic v(xdut.vctrl)={vstart}

.control
set num_threads=1
save v(ref) v(xrep.vpreset) v(xdut.phi) v(xdut.start) v(xdut.end) v(pwm) v(sync) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vdd) i(vhold) v(xdut.vctrl)
op
let h = v(ref) / 2
let vr = v(ref)
set vddv = "$&vr"
set half = "$&h"
.include $ROOT/benches/bisect.sp

* whole macro from its operating point with en low and vctrl held at the zero, the replica
* unpowered; en rises at once, so the preset gate has no time to pull vctrl away
alterparam vstart = $vlock
alterparam replica = 0
alterparam rise = 1
alterparam ten = 1e-11
reset
stop when time > 1n
tran 50p 4u
let sync = v(sync)
let now = sync[length(sync) - 1]
if now > $half
  set rising = 0
else
  set rising = 1
end
foreach c 128 128 128 128 128 128 128 128 128 128 0 3 4 15 16 63 64 127 128 191 192 255 255 255
.include $ROOT/benches/next_period.sp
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
rusage time

let phi = v(xdut.phi)
let start = v(xdut.start)
let end = v(xdut.end)
let vctrl = v(xdut.vctrl)
set wr_singlescale
set wr_vecnames
wrdata locked.txt v(pwm) phi start end vctrl v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vdd)
.endc
.end
