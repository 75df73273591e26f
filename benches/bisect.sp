* net pump charge over one period is zero at the locked vctrl, segment 3's share included; a
* bracket of 160 mV around the preset is halved six times and the zero taken on the last bracket
let vp = v(xrep.vpreset)
let lov = vp - 0.08
let hiv = vp + 0.08
set lo = "$&lov"
set hi = "$&hiv"
set qlo = 0
set qhi = 0

* both ends first, so that a bracket without a zero stops the bench after two runs
alter vhold dc = $lo
tran 50p 103n
meas tran qlow integ i(vhold) from=2.75n to=102.75n
set qlowv = "$&qlow"
alter vhold dc = $hi
tran 50p 103n
meas tran qhigh integ i(vhold) from=2.75n to=102.75n
set qhighv = "$&qhigh"
if $qlowv < 0
  echo "no zero of the pump charge inside the bracket, the locked vctrl is below $lo"
  quit 1
end
if $qhighv > 0
  echo "no zero of the pump charge inside the bracket, the locked vctrl is above $hi"
  quit 1
end

repeat 6
  let m = ($lo + $hi) / 2
  set mid = "$&m"
  alter vhold dc = $mid
  tran 50p 103n
  meas tran charge integ i(vhold) from=2.75n to=102.75n
  if charge > 0
    set lo = $mid
    set qlo = "$&charge"
  else
    set hi = $mid
    set qhi = "$&charge"
  end
end

* a zero outside the bracket stops the bench
if $qlo = 0
  echo "no zero of the pump charge inside the bracket, the locked vctrl is below $lo"
  quit 1
end
if $qhi = 0
  echo "no zero of the pump charge inside the bracket, the locked vctrl is above $hi"
  quit 1
end
let share = $qlo / ($qlo - $qhi)
let vz = $lo + ($hi - $lo) * share
set vlock = "$&vz"
echo "vctrl_locked_v = $vlock"
