* the locked vctrl is the start from which the macro's own filter comes back to itself over a
* whole period, so segment 3's load and charge are in it. A secant from the preset takes three
* tries, and the zero is taken on the last two
set vtry = $preset
.include $ROOT/benches/drift.sp
let v0 = $vtry
let d0 = drift
if d0 > 0
  let v1 = v0 + 0.03
else
  let v1 = v0 - 0.03
end
set vtry = "$&v1"
.include $ROOT/benches/drift.sp
let d1 = drift

* the drift must fall as vctrl rises, or the loop is not a loop
let slope = (d1 - d0) / (v1 - v0)
if slope >= 0
  echo "the drift does not fall as vctrl rises, $&d0 at $&v0 V and $&d1 at $&v1 V"
  quit 1
end

* secant, each step kept within 100 mV
let v2 = v1 - d1 * (v1 - v0) / (d1 - d0)
if v2 > v1 + 0.1
  let v2 = v1 + 0.1
end
if v2 < v1 - 0.1
  let v2 = v1 - 0.1
end
set vtry = "$&v2"
.include $ROOT/benches/drift.sp
let d2 = drift
if d2 - d1 = 0
  echo "equal drifts at $&v1 V and $&v2 V, no secant"
  quit 1
end
let vz = v2 - d2 * (v2 - v1) / (d2 - d1)
if vz > v2 + 0.1
  let vz = v2 + 0.1
end
if vz < v2 - 0.1
  let vz = v2 - 0.1
end
set vlock = "$&vz"
let last_mv = d2 * 1e3
echo "vctrl_locked_v = $vlock"
echo "drift_last_try_mv = $&last_mv"
