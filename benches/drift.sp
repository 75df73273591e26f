* one try of the bisection: the macro from an .ic of vctrl at vtry, and the drift of vctrl
* between the ends of its first and second evaluations, which are the rises of phi
alterparam vstart = $vtry
reset
stop when v(xdut.phi) < $half
tran 50p 2u
delete all
stop when v(xdut.phi) > $half
resume
delete all
let vfirst = v(xdut.vctrl)[length(v(xdut.vctrl)) - 1]
stop when v(xdut.phi) < $half
resume
delete all
stop when v(xdut.phi) > $half
resume
delete all
let drift = v(xdut.vctrl)[length(v(xdut.vctrl)) - 1] - vfirst
echo "start $vtry, drift $&drift"
