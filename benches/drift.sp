* one try of the search: the macro from vctrl at vtry, and the change of vctrl's mean from its
* first to its second whole period. A mean over the period keeps the kicks of the coarse cells,
* which last some nanoseconds after each edge, out of the reading
.include $ROOT/benches/hold.sp
stop when v(xdut.phi) < $half
resume
delete all
let tfirst = time[length(time) - 1]
stop when v(xdut.phi) > $half
resume
delete all
stop when v(xdut.phi) < $half
resume
delete all
let tsecond = time[length(time) - 1]
stop when v(xdut.phi) > $half
resume
delete all
stop when v(xdut.phi) < $half
resume
delete all
let tthird = time[length(time) - 1]
meas tran first avg v(xdut.vctrl) from=$&tfirst to=$&tsecond
meas tran second avg v(xdut.vctrl) from=$&tsecond to=$&tthird
let drift = second - first
echo "start $vtry, drift $&drift"
rusage time
