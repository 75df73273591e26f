mbasp lock from enable with vctrl at its preset
.include $ROOT/spice/mbasp_core.sp
.include $ROOT/spice/mbasp_seg3.sp
.include $ROOT/spice/mbasp_seg2.sp
.include $ROOT/spice/mbasp_seg1.sp
.include $ROOT/spice/mbasp_loop.sp
.include $ROOT/spice/mbasp_seg0.sp
.include $ROOT/spice/mbasp_reset.sp
.include $ROOT/spice/mbasp_out.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=128 trim=16 enable=0 supply0=0 tramp=5n rise=1 ten=340n
.include $ROOT/benches/macro.sp

.control
set num_threads=1
save v(ref) v(en) v(xdut.phi) v(xdut.cal) v(xdut.row) v(pwm) v(sync) v(xdut.vctrl)
* supply ramp from zero, because the whole macro has no operating point at ss_cold; en rises at
* 340 ns once the bias has started, then 24 periods at code 128. The run must last the lock period
* plus eight, so a loop that locks after period 16 prints 81. At a 100 ps step the error wandered
* by 0.125 LSB over the last eight periods at tt where 50 ps settled within 0.03 LSB
stop when time > 341n
tran 50p 8u uic
let h = v(ref)[length(time) - 1] / 2
let vr = v(ref)[length(time) - 1]
set vddv = "$&vr"
set half = "$&h"
.include $ROOT/benches/sync_level.sp
repeat 24
.include $ROOT/benches/next_period.sp
end

* one more launch closes the last period
delete all
stop when v(pwm) > $half
resume
delete all
rusage time

let phi = v(xdut.phi)
let cal = v(xdut.cal)
let row = v(xdut.row)
let vctrl = v(xdut.vctrl)
set wr_singlescale
set wr_vecnames
wrdata lock.txt v(en) phi cal row v(pwm) vctrl
.endc
.end
