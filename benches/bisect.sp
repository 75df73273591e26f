* the locked vctrl is the start from which the macro's own filter comes back to itself over a
* whole period, so segment 3's load and charge are in it. A secant from the preset takes three
* tries, and the zero is taken on the last two
set vtry = $preset
.include $ROOT/benches/drift.sp
let try0 = $vtry
let drift0 = drift
if drift0 > 0
  let try1 = try0 + 0.03
else
  let try1 = try0 - 0.03
end
set vtry = "$&try1"
.include $ROOT/benches/drift.sp
let drift1 = drift

* the drift must fall as vctrl rises, or the loop is not a loop
let slope = (drift1 - drift0) / (try1 - try0)
if slope >= 0
  echo "the drift does not fall as vctrl rises, $&drift0 at $&try0 V and $&drift1 at $&try1 V"
  quit 1
end

* secant, each step kept within 100 mV
let try2 = try1 - drift1 / slope
if try2 > try1 + 0.1
  let try2 = try1 + 0.1
end
if try2 < try1 - 0.1
  let try2 = try1 - 0.1
end
set vtry = "$&try2"
.include $ROOT/benches/drift.sp
let drift2 = drift
let slope = (drift2 - drift1) / (try2 - try1)
if slope >= 0
  echo "the drift does not fall as vctrl rises, $&drift1 at $&try1 V and $&drift2 at $&try2 V"
  quit 1
end
let zero = try2 - drift2 / slope
if zero > try2 + 0.1
  let zero = try2 + 0.1
end
if zero < try2 - 0.1
  let zero = try2 - 0.1
end
set vlock = "$&zero"
let last_mv = drift2 * 1e3
echo "vctrl_locked_v = $vlock"
echo "drift_last_try_mv = $&last_mv"
