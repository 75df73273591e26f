* the macro from a fresh operating point with en low, its filter pulled to vtry by the hold from
* 0.4 ns to 1.4 ns, en rising at 2 ns and the hold open at 2.2 ns, before the first launch
reset
stop when time > 0.2n
tran 50p $tstop
let vnow = v(xdut.vctrl)[length(v(xdut.vctrl)) - 1]
alter @vhold[pwl] = [ 0 $&vnow 4e-10 $&vnow 1.4e-9 $vtry ]
alter rhold resistance = 1
delete all
stop when time > 2.2n
resume
alter rhold resistance = 1e12
delete all
