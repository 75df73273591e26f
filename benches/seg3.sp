mbasp segment 3 alone at a fixed vctrl, tap to tap through the mux tree
.include $ROOT/spice/mbasp_seg3.sp
.include $ROOT/build/xschem/mbasp_cell.spice
.include $ROOT/build/xschem/mbasp_tap0.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* control voltage through 10k onto the filter capacitor of the pump, set below
vctrlset vset 0 0.6
rctrl vset vctrl 10k
xcf vctrl 0 cap_cmim w=18.2u l=18.2u m=1

* precharge pulse with real edges, through the reset path's own drivers
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 1n 1u)
rclk clk_src clk 1k
xb1 phi clk vdd 0 sg13g2_buf_4
xb2 phib clk vdd 0 sg13g2_inv_8

* launch and tap 0 as in the reset block, a fine cell biased from vdd and a tap 0 cell starved by vctrl, both fired by phib
xlaunch vdd 0 phib phib vdd start launchtap mbasp_cell
xtap0 vdd 0 phib phib vctrl tap0out tap0 mbasp_tap0

* select lines through 1k and a buffer, as the code register drives them
vs0 s0_src 0 0
vs1 s1_src 0 0
vs2 s2_src 0 0
vs3 s3_src 0 0
vu0 u0_src 0 0
vu1 u1_src 0 0
vu2 u2_src 0 0
vu3 u3_src 0 0
rs0 s0_src s0_in 1k
rs1 s1_src s1_in 1k
rs2 s2_src s2_in 1k
rs3 s3_src s3_in 1k
ru0 u0_src u0_in 1k
ru1 u1_src u1_in 1k
ru2 u2_src u2_in 1k
ru3 u3_src u3_in 1k
xs0 s0 s0_in vdd 0 sg13g2_buf_2
xs1 s1 s1_in vdd 0 sg13g2_buf_2
xs2 s2 s2_in vdd 0 sg13g2_buf_2
xs3 s3 s3_in vdd 0 sg13g2_buf_2
xsb0 sb0 s0_in vdd 0 sg13g2_inv_2
xsb1 sb1 s1_in vdd 0 sg13g2_inv_2
xsb2 sb2 s2_in vdd 0 sg13g2_inv_2
xsb3 sb3 s3_in vdd 0 sg13g2_inv_2
xu0 u0 u0_in vdd 0 sg13g2_buf_2
xu1 u1 u1_in vdd 0 sg13g2_buf_2
xu2 u2 u2_in vdd 0 sg13g2_buf_2
xu3 u3 u3_in vdd 0 sg13g2_buf_2
xub0 ub0 u0_in vdd 0 sg13g2_inv_2
xub1 ub1 u1_in vdd 0 sg13g2_inv_2
xub2 ub2 u2_in vdd 0 sg13g2_inv_2
xub3 ub3 u3_in vdd 0 sg13g2_inv_2

* segment 3 and the first cells of segments 2 and 1, which m3 drives
xseg3 vdd 0 start tap0 phi phib vctrl s0 s1 s2 s3 sb0 sb1 sb2 sb3 u0 u1 u2 u3 ub0 ub1 ub2 ub3 end m3 mbasp_seg3
xnext2 vdd 0 m3 phib vctrl next2 nexttap2 mbasp_cell
xnext1 vdd 0 m3 phib vctrl next1 nexttap1 mbasp_cell

.control
set num_threads=1
save v(vdd) v(vctrl) v(start) v(m3) v(xseg3.tap1) v(xseg3.tap2)
op
let vr = v(vdd)
set vddv = "$&vr"
let h = v(vdd) / 2
set half = "$&h"

* vctrl for the nominal coarse interval of 16 LSB at 10 MHz, from the interval between taps 1 and 2:
* a guess from a square law and the interval at 0.6 V, then one secant step
* 100 ps steps moved step_error_max_lsb by 0.006 LSB and no interval by more than 0.013 LSB from
* 50 ps steps at tt, in 61% of the CPU time
tran 100p 50n
meas tran ta when v(xseg3.tap1)=$half rise=1
meas tran tb when v(xseg3.tap2)=$half rise=1
let t0 = tb - ta
let v1 = 0.35 + 0.25 * sqrt(t0 / 6.25e-9)
set t0s = "$&t0"
set v1s = "$&v1"
alter vctrlset dc = $v1s
tran 100p 30n
meas tran ta when v(xseg3.tap1)=$half rise=1
meas tran tb when v(xseg3.tap2)=$half rise=1
let t1 = tb - ta
let slope = (1 / t1 - 1 / $t0s) / ($v1s - 0.6)
let v2 = $v1s + (1 / 6.25e-9 - 1 / t1) / slope
set vctrlv = "$&v2"
alter vctrlset dc = $vctrlv

* one precharge and one launch a code, timed from the launch's chain output, which no select loads;
* each run ends about one interval after the selected tap, since every step beyond m3 costs time
set delays = ( )
set first = 0
set interval = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let low = $code - 4 * floor($code / 4)
  let high = floor($code / 4)
  foreach i 0 1 2 3
    let sv = (low eq $i) * $vddv
    let uv = (high eq $i) * $vddv
    alter vs$i dc = $&sv
    alter vu$i dc = $&uv
  end
  if $code < 2
    set tstop = 25n
  else
    let stop = 5e-9 + ($code + 1) * $interval
    set tstop = "$&stop"
  end
  tran 100p $tstop
  meas tran tlaunch when v(start)=$half rise=1
  meas tran tsel when v(m3)=$half rise=1
  let delay = tsel - tlaunch
  set delays = ( $delays $&delay )
  if $code = 0
    set first = "$&delay"
  end
  if $code = 1
    let step = delay - $first
    set interval = "$&step"
  end
end

* intervals against their mean, which is taken as 16 LSB
compose t values $delays
let steps = t[1,15] - t[0,14]
let average = mean(steps)
let lsb = average / 16
let error = (steps - average) / lsb
let step_error_max = vecmax(abs(error))
let average_ns = average * 1e9
rusage time
echo "vctrl_v = $vctrlv"
echo "interval_mean_ns = $&average_ns"
echo "step_error_max_lsb = $&step_error_max"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let e = error[$k]
  echo "interval from tap $k, error in LSB: $&e"
end
.endc
.end
