mbasp locked linearity, ripple and supply current
.include $ROOT/spice/mbasp_core.sp
.include $ROOT/spice/mbasp_seg3.sp
.include $ROOT/spice/mbasp_seg2.sp
.include $ROOT/spice/mbasp_seg1.sp
.include $ROOT/spice/mbasp_loop.sp
.include $ROOT/spice/mbasp_seg0.sp
.include $ROOT/spice/mbasp_reset.sp
.include $ROOT/spice/mbasp_out.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=128 trim=16 enable=0 supply0=0 tramp=5n rise=1 ten=340n
.include $ROOT/benches/macro.sp

* vctrl hold, a bench source that pulls the filter to each try while en is low and opens once en
* has risen; during the bias start it holds vctrl near mid supply
vhold hold 0 pwl(0 0 {tramp} {0.42*vdd})
rhold hold xdut.vctrl 1

.control
set num_threads=1
save v(ref) v(en) v(xdut.vpreset) v(xdut.phi) v(xdut.start) v(xdut.end) v(pwm) v(sync) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vdd) v(xdut.vctrl)

* supply ramp from zero, because the whole macro has no operating point at ss_cold; en stays low
* while the bias starts and rises for the last 60 ns, so that vpreset settles as the line runs
stop when time > 400n
tran 50p 20u uic
rusage time
let h = v(ref)[length(time) - 1] / 2
let vr = v(ref)[length(time) - 1]
let vp = v(xdut.vpreset)[length(time) - 1]
set vddv = "$&vr"
set half = "$&h"
set preset = "$&vp"
echo "preset $preset"
.include $ROOT/benches/bisect.sp

* the measured run from the zero
set vtry = $vlock
.include $ROOT/benches/hold.sp
set rising = 1

* settle at code 128 until the drift left over the ripple window, the move of vctrl per period
* times (1 - G)/G, is under 0.02 LSB of pulse width, or for 16 periods at most. G = 0.3 lies under
* the loop bench's gain at every corner, and 1.55 LSB/mV is the pulse width's slope at code 128
* at tt. The move is the mean over the last two periods, and the settling ends no sooner, because
* a single move has 0.005 mV of reading noise at tt and more at ss_cold, which let ss_cold stop
* while vctrl still crept by 0.02 mV a period. post_locked.py reads the same moves with the same
* constants and prints a note for a run that stops on the count
let settle_gain = 0.3
let settle_lsb_per_mv = 1.55
let settle_periods = 1
.include $ROOT/benches/next_period.sp
.include $ROOT/benches/quiet.sp
let settle_last = quiet
let settle_before = quiet
let settle_left = 1
dowhile settle_periods < 16
  .include $ROOT/benches/next_period.sp
  .include $ROOT/benches/quiet.sp
  let settle_periods = settle_periods + 1
  if settle_periods > 2
    let settle_move = (quiet - settle_before) / 2
  else
    let settle_move = quiet - settle_last
  end
  let settle_left = abs(settle_move) * 1e3 * settle_lsb_per_mv * (1 - settle_gain) / settle_gain
  let settle_mv = settle_move * 1e3
  echo "settle period $&settle_periods, move $&settle_mv mV, leftover $&settle_left LSB"
  let settle_before = settle_last
  let settle_last = quiet
  if settle_periods > 2 and settle_left < 0.02
    break
  end
end
rusage time

* the ripple window starts at the launch after the phi rise that ended the last settling period
let ripple_from = tquiet
* a code set here is used two periods later, so the last two entries only close the run. The steps
* from 16 to 15 and from 127 to 3 move segment 3's first level onto tap 0, which the launch drives
* at once, and each is held for a second period to compare the first pulse with a settled one
foreach c 128 128 128 128 128 128 0 3 4 15 16 15 15 63 64 127 3 3 191 192 255 255 255
.include $ROOT/benches/next_period.sp
  foreach k 0 1 2 3 4 5 6 7
    let level = (floor($c / 2^$k) - 2 * floor($c / 2^($k + 1))) * $vddv
    alter vd$k dc = $&level
  end
end

* one more launch closes the last period
delete all
stop when v(pwm) > $half
resume
delete all
rusage time

let phi = v(xdut.phi)
let start = v(xdut.start)
let end = v(xdut.end)
let vctrl = v(xdut.vctrl)
let ripple = time ge ripple_from
set wr_singlescale
set wr_vecnames
wrdata locked.txt v(en) v(pwm) phi start end vctrl ripple v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vdd)
.endc
.end
