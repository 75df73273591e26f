* the locked vctrl is the start from which the macro's own filter comes back to itself over a
* whole period, so segment 3's load and charge are in it. Each try starts the macro with its
* filter held at the try and compares the mean of vctrl over its first two periods. A bracket
* of 160 mV around the preset is narrowed by two false-position steps and the zero taken on the
* last bracket
let lov = $preset - 0.08
let hiv = $preset + 0.08
set lo = "$&lov"
set hi = "$&hiv"

* both ends first, so that a bracket without a zero stops the bench after two tries
set vtry = $lo
.include $ROOT/benches/drift.sp
set qlo = "$&drift"
set dlo = $qlo
set vtry = $hi
.include $ROOT/benches/drift.sp
set qhi = "$&drift"
set dhi = $qhi
if $qlo < 0
  echo "no zero of the filter drift inside the bracket, the locked vctrl is below $lo"
  quit 1
end
if $qhi > 0
  echo "no zero of the filter drift inside the bracket, the locked vctrl is above $hi"
  quit 1
end

* false position, with the kept end's drift halved for the next try so that one end cannot stick
set kept = 0
repeat 2
  let m = $lo + ($hi - $lo) * $qlo / ($qlo - $qhi)
  set vtry = "$&m"
.include $ROOT/benches/drift.sp
  if drift > 0
    set lo = $vtry
    set qlo = "$&drift"
    set dlo = $qlo
    if $kept = -1
      let half_q = $qhi / 2
      set qhi = "$&half_q"
    end
    set kept = -1
  else
    set hi = $vtry
    set qhi = "$&drift"
    set dhi = $qhi
    if $kept = 1
      let half_q = $qlo / 2
      set qlo = "$&half_q"
    end
    set kept = 1
  end
end

* the zero on the last bracket uses the measured drifts, not the halved ones
let share = $dlo / ($dlo - $dhi)
let vz = $lo + ($hi - $lo) * share
set vlock = "$&vz"
echo "vctrl_locked_v = $vlock"
