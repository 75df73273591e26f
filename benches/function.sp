mbasp power-up, disable, lock, code steps and disable mid-pulse
.include $ROOT/spice/mbasp_core.sp
.include $ROOT/spice/mbasp_seg3.sp
.include $ROOT/spice/mbasp_seg2.sp
.include $ROOT/spice/mbasp_seg1.sp
.include $ROOT/spice/mbasp_seg0.sp
.include $ROOT/spice/mbasp_loop.sp
.include $ROOT/spice/mbasp_reset.sp
.include $ROOT/spice/mbasp_out.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=255 trim=16 enable=1 supply0=0 tramp=100n rise=0 ten=2n
.include $ROOT/benches/macro.sp

.control
set num_threads=1
save v(ref) v(en) v(xdut.phi) v(pwm) v(sync) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
op
let h = v(ref) / 2
let vr = v(ref)
set half = "$&h"
set vddv = "$&vr"

* supply ramps with en high and the code at 255
stop when time > 150n
tran 100p 20u
.include $ROOT/benches/sync_level.sp
foreach c 255 255
.include $ROOT/benches/next_period.sp
end

* en low for 100 ns, which idles the line but costs a step at every maximum step
alter ven dc = 0
let tnext = time[length(time) - 1] + 100n
delete all
stop when time > $&tnext
resume

* en high, lock at 128, then the code steps
alter ven dc = $vddv
set rising = 1
foreach c 128 128 128 128 128 128 128 128 128 128 128 128 0 1 127 128 254 255 255 255
.include $ROOT/benches/next_period.sp
  foreach k 0 1 2 3 4 5 6 7
    let level = (floor($c / 2^$k) - 2 * floor($c / 2^($k + 1))) * $vddv
    alter vd$k dc = $&level
  end
end

* en falls 5 ns into a pulse
delete all
stop when v(pwm) > $half
resume
let tnext = time[length(time) - 1] + 5n
delete all
stop when time > $&tnext
resume
alter ven dc = 0
let tnext = time[length(time) - 1] + 50n
delete all
stop when time > $&tnext
resume

* en high again, two periods
alter ven dc = $vddv
set rising = 1
foreach c 255 255
.include $ROOT/benches/next_period.sp
end
delete all
stop when v(pwm) > $half
resume
delete all
rusage time

let phi = v(xdut.phi)
set wr_singlescale
set wr_vecnames
wrdata function.txt v(en) v(pwm) phi v(sync) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
