mbasp locked linearity, ripple and supply current
.include $ROOT/spice/mbasp_core.sp
.include $ROOT/spice/mbasp_seg3.sp
.include $ROOT/spice/mbasp_seg2.sp
.include $ROOT/spice/mbasp_seg1.sp
.include $ROOT/spice/mbasp_loop.sp
.include $ROOT/spice/mbasp_seg0.sp
.include $ROOT/spice/mbasp_reset.sp
.include $ROOT/spice/mbasp_out.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=128 trim=16 enable=0 supply0=1 tramp=1n rise=0 ten=2n
.include $ROOT/benches/macro.sp

* vctrl hold, a bench source that each run closes on the stopped transient while en is low and
* opens once en has risen; ngspice finds no operating point with an .ic on vctrl while en is low
vhold hold 0 pwl(0 0 1n 0)
rhold hold xdut.vctrl 1e12

.control
set num_threads=1
save v(ref) v(xdut.vpreset) v(xdut.phi) v(xdut.start) v(xdut.end) v(pwm) v(sync) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vdd) v(xdut.vctrl)

* supply and preset from the first transient point, with en low
tran 10p 20p
let h = v(ref)[0] / 2
let vr = v(ref)[0]
let vp = v(xdut.vpreset)[0]
set vddv = "$&vr"
set half = "$&h"
set preset = "$&vp"
alterparam rise = 1
.include $ROOT/benches/bisect.sp

* the measured run from the zero
set vtry = $vlock
set tstop = 8u
.include $ROOT/benches/hold.sp
let sync = v(sync)
let now = sync[length(sync) - 1]
if now > $half
  set rising = 0
else
  set rising = 1
end
* a code set here is used two periods later, so the last two entries only close the run
foreach c 128 128 128 128 128 128 128 0 3 4 15 16 63 64 127 191 192 255 255 255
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
