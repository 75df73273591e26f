* en falls, the hold pulls vctrl to vtry while the line sits in precharge, then en rises and the
* hold opens before the first launch, so every try and the measured run start alike. en is high
* on entry
let tnow = time[length(time) - 1]
let vnow = v(xdut.vctrl)[length(time) - 1]
let tfall = tnow + 100p
let tpulled = tnow + 1.4n
let trise = tnow + 10n
let tup = trise + 100p
let topen = trise + 0.2n
alter @vrise[pwl] = [ 0 $vddv $&tnow $vddv $&tfall 0 ]
alter @vhold[pwl] = [ 0 $&vnow $&tfall $&vnow $&tpulled $vtry ]
alter rhold resistance = 1
delete all
stop when time > $&trise
resume
alter @vrise[pwl] = [ 0 0 $&trise 0 $&tup $vddv ]
delete all
stop when time > $&topen
resume
alter rhold resistance = 1e12
delete all
