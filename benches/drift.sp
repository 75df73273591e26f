* one try of the search: the macro from vctrl at vtry, and the change of vctrl over its first whole
* period, read 20 ns after the first and the second launch. There the precharge kick has faded and
* the pump has not yet acted, and any start-up step of the first period lies before both readings
.include $ROOT/benches/hold.sp
stop when v(xdut.phi) < $half
resume
delete all
let tread = time[length(time) - 1] + 20n
stop when time > $&tread
resume
delete all
let first = v(xdut.vctrl)[length(time) - 1]
stop when v(xdut.phi) > $half
resume
delete all
stop when v(xdut.phi) < $half
resume
delete all
let tread = time[length(time) - 1] + 20n
stop when time > $&tread
resume
delete all
let second = v(xdut.vctrl)[length(time) - 1]
let drift = second - first
echo "start $vtry, drift $&drift"
rusage time
