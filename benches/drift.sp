* one try of the bisection: the macro from vctrl at vtry, and the change of vctrl's mean from its
* first to its second whole period. A mean over the period keeps the kicks of the coarse cells,
* which last some nanoseconds after each edge, out of the reading
set tstop = 2u
.include $ROOT/benches/hold.sp
stop when v(xdut.phi) < $half
resume
delete all
let t1 = time[length(time) - 1]
stop when v(xdut.phi) > $half
resume
delete all
stop when v(xdut.phi) < $half
resume
delete all
let t2 = time[length(time) - 1]
stop when v(xdut.phi) > $half
resume
delete all
stop when v(xdut.phi) < $half
resume
delete all
let t3 = time[length(time) - 1]
meas tran first avg v(xdut.vctrl) from=$&t1 to=$&t2
meas tran second avg v(xdut.vctrl) from=$&t2 to=$&t3
let drift = second - first
echo "start $vtry, drift $&drift"
