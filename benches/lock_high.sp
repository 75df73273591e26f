mbasp lock at code 255 from enable with vctrl 100 mV above its preset
.include $ROOT/spice/mbasp_core.sp
.include $ROOT/spice/mbasp_seg3.sp
.include $ROOT/spice/mbasp_seg2.sp
.include $ROOT/spice/mbasp_seg1.sp
.include $ROOT/spice/mbasp_loop.sp
.include $ROOT/spice/mbasp_seg0.sp
.include $ROOT/spice/mbasp_reset.sp
.include $ROOT/spice/mbasp_out.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=255 trim=16 enable=0 supply0=1 tramp=1n rise=1 ten=2n
.include $ROOT/benches/macro.sp

* vctrl hold, a bench source that the deck sets and then opens by raising rhold
vhold hold 0 pwl(0 0 1n 0)
rhold hold xdut.vctrl 1e12

.control
set num_threads=1
save v(ref) v(en) v(xdut.phi) v(xdut.cal) v(xdut.row) v(pwm) v(sync) v(xdut.vctrl) v(xdut.vpreset)
* hold from the preset at 0.2 ns, ramped to 100 mV above it; ngspice finds no transient
* operating point at ss_cold after a separate op, or with the hold closed, so the hold is set
* and closed on the stopped transient
stop when time > 0.2n
tran 100p 6u
let h = v(ref)[length(v(ref)) - 1] / 2
set half = "$&h"
let vp = v(xdut.vpreset)[length(v(xdut.vpreset)) - 1]
let vhigh = vp + 0.1
print vp vhigh
alter @vhold[pwl] = [ 0 $&vp 4e-10 $&vp 1.4e-9 $&vhigh ]
alter rhold resistance = 1

* the source vrise starts en at ten = 2 ns, when the hold opens
delete all
stop when time > 2n
resume
alter rhold resistance = 1e12
let vctrl_en_v = v(xdut.vctrl)[length(v(xdut.vctrl)) - 1]
let vpreset_en_v = v(xdut.vpreset)[length(v(xdut.vpreset)) - 1]
print vctrl_en_v vpreset_en_v

* 48 periods at code 255; post_lock.py judges lock by its first-order fit over the run
set rising = 1
repeat 48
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
wrdata lock_high.txt v(en) phi cal row v(pwm) vctrl
.endc
.end
