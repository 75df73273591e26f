mbasp locked vctrl by the locked bench's own search, for the step study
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

* the same hold and start as benches/locked.sp, up to the end of its search
vhold hold 0 pwl(0 0 {tramp} {0.42*vdd})
rhold hold xdut.vctrl 1

.control
set num_threads=1
save v(ref) v(en) v(xdut.vpreset) v(xdut.phi) v(sync) v(xdut.vctrl)
stop when time > 400n
tran 50p 5u uic
let h = v(ref)[length(time) - 1] / 2
let vr = v(ref)[length(time) - 1]
let vp = v(xdut.vpreset)[length(time) - 1]
set vddv = "$&vr"
set half = "$&h"
set preset = "$&vp"
echo "preset $preset"
.include $ROOT/benches/bisect.sp
rusage time
.endc
.end
