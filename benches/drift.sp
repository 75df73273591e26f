* one try of the search: the macro from vctrl at vtry, and the move of vctrl over its second
* period, read at the same point of the first and the second period. en low clears the code
* register, so the first period runs code 0 and the second code 128. A difference of the two
* period means also spanned the start from the hold, and from that zero vctrl still fell by
* 1.2 mV at this reading over the first nine periods at tt on commit ee5a606
.include $ROOT/benches/hold.sp
stop when v(xdut.phi) < $half
resume
delete all
stop when v(xdut.phi) > $half
resume
delete all
.include $ROOT/benches/quiet.sp
let first = quiet
stop when v(xdut.phi) < $half
resume
delete all
stop when v(xdut.phi) > $half
resume
delete all
.include $ROOT/benches/quiet.sp
let drift = quiet - first
echo "start $vtry, drift $&drift"
* run on to the next launch, so that en falls in an evaluation as before
stop when v(xdut.phi) < $half
resume
delete all
rusage time
