mbasp pulse widths with vctrl held at its locked value, for the simulator's floor and time step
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

* benches/step_study.py defines vlock and tstep ahead of this deck
.csparam tstep={tstep}

* vctrl held at the locked value for the whole run, so the loop is open and vctrl is exact
vhold hold 0 pwl(0 0 {tramp} {vlock})
rhold hold xdut.vctrl 1

.control
set num_threads=1
save v(ref) v(en) v(xdut.phi) v(xdut.cal) v(xdut.row) v(pwm) v(sync) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.vctrl)

* supply ramp from zero with uic as in the product benches, en rises at 340 ns
stop when time > 341n
tran $&tstep 4u uic
let h = v(ref)[length(time) - 1] / 2
let vr = v(ref)[length(time) - 1]
set vddv = "$&vr"
set half = "$&h"
.include $ROOT/benches/sync_level.sp

* settling and floor periods at 128, then one period of each other code, from benches/step_study.py
foreach c $SEQUENCE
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
rusage all

let phi = v(xdut.phi)
let cal = v(xdut.cal)
let row = v(xdut.row)
let vctrl = v(xdut.vctrl)
set wr_singlescale
set wr_vecnames
wrdata step_study.txt v(en) v(pwm) phi cal row vctrl v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
