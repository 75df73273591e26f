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
.param code=128 trim=16 enable=0 supply0=0 tramp=5n rise=1 ten=340n
.include $ROOT/benches/macro.sp

* vctrl hold, a bench source that pulls the filter to each try while en is low and opens once en
* has risen; during the bias start it holds vctrl near mid supply
vhold hold 0 pwl(0 0 {tramp} {0.42*vdd})
rhold hold xdut.vctrl 1

.control
set num_threads=1
* the coarse chain, for the mean of vctrl over each coarse cell
save v(xdut.xseg3.c0) v(xdut.xseg3.c1) v(xdut.xseg3.c2) v(xdut.xseg3.c3) v(xdut.xseg3.c4) v(xdut.xseg3.c5) v(xdut.xseg3.c6) v(xdut.xseg3.c7) v(xdut.xseg3.c8) v(xdut.xseg3.c9) v(xdut.xseg3.c10) v(xdut.xseg3.c11) v(xdut.xseg3.c12) v(xdut.xseg3.c13) v(xdut.xseg3.c14) v(xdut.xseg3.c15)
save v(ref) v(en) v(xdut.vpreset) v(xdut.phi) v(xdut.start) v(xdut.end) v(pwm) v(sync) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vdd) v(xdut.vctrl)
save v(xdut.xseg3.c0)

* supply ramp from zero, because the whole macro has no operating point at ss_cold; en stays low
* while the bias starts and rises for the last 60 ns, so that vpreset settles as the line runs
stop when time > 400n
tran 50p 20u uic
rusage time
let h = v(ref)[length(time) - 1] / 2
let vr = v(ref)[length(time) - 1]
let vp = v(xdut.vpreset)[length(time) - 1]
set vddv = "$&vr"
set half = "$&h"
set preset = "$&vp"
echo "preset $preset"
.include $ROOT/benches/bisect.sp

* the measured run from the zero
set vtry = $vlock
.include $ROOT/benches/hold.sp
set rising = 1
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
wrdata locked.txt v(en) v(pwm) phi start end vctrl v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vdd)
let c0 = v(xdut.xseg3.c0)
let c1 = v(xdut.xseg3.c1)
let c2 = v(xdut.xseg3.c2)
let c3 = v(xdut.xseg3.c3)
let c4 = v(xdut.xseg3.c4)
let c5 = v(xdut.xseg3.c5)
let c6 = v(xdut.xseg3.c6)
let c7 = v(xdut.xseg3.c7)
let c8 = v(xdut.xseg3.c8)
let c9 = v(xdut.xseg3.c9)
let c10 = v(xdut.xseg3.c10)
let c11 = v(xdut.xseg3.c11)
let c12 = v(xdut.xseg3.c12)
let c13 = v(xdut.xseg3.c13)
let c14 = v(xdut.xseg3.c14)
let c15 = v(xdut.xseg3.c15)
wrdata locked_chain.txt vctrl c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 end
.endc
.end
