mbasp code register capture window around phi rising
.include $ROOT/spice/mbasp_out.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* phi as the reset drives it, two rising edges, the second one judged
vclk clk 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0)
xphi phi clk vdd 0 sg13g2_buf_4
xwirephi phi 0 cparasitic c=40f
ven en 0 {vdd}
xenb enb en vdd 0 sg13g2_inv_1

* d steps from 127 to 128 in every bit, through 1k and a buffer as a controller drives it
vfall fall_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
vrise rise_src 0 pwl(0 0 10n 0 10.05n {vdd})
rfall fall_src fall_in 1k
rrise rise_src rise_in 1k
xd0 d0 fall_in vdd 0 sg13g2_buf_1
xd1 d1 fall_in vdd 0 sg13g2_buf_1
xd2 d2 fall_in vdd 0 sg13g2_buf_1
xd3 d3 fall_in vdd 0 sg13g2_buf_1
xd4 d4 fall_in vdd 0 sg13g2_buf_1
xd5 d5 fall_in vdd 0 sg13g2_buf_1
xd6 d6 fall_in vdd 0 sg13g2_buf_1
xd7 d7 rise_in vdd 0 sg13g2_buf_1

* register, decoders and output with a quiet set path
vsetp setp 0 0
vm0 m0 0 0
xout vdd 0 en enb phi setp m0 d0 d1 d2 d3 d4 d5 d6 d7
+ a0 a1 a2 a3 ab0 ab1 ab2 ab3 b0 b1 b2 b3 bb0 bb1 bb2 bb3
+ c0 c1 c2 c3 cb0 cb1 cb2 cb3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 pwm sync mbasp_out
xsyncload sync_load sync vdd 0 sg13g2_inv_1
xwiresync sync 0 cparasitic c=20f

.control
set num_threads=1
save v(vdd) v(phi) v(d0) v(d7) v(sync) v(xout.q0) v(xout.q1) v(xout.q2) v(xout.q3) v(xout.q4) v(xout.q5) v(xout.q6) v(xout.q7)
op
let h = v(vdd) / 2
let vh = v(vdd)
set half = "$&h"
set vhigh = "$&vh"

* the step from 350 ps before phi to 350 ps after it, in 25 ps steps; phi rises about 100 ps after clk
set setup = 9999
set hold = 9999
set mixed = 0
echo "step_ps code"
foreach step -350 -325 -300 -275 -250 -225 -200 -175 -150 -125 -100 -75 -50 -25 0 25 50 75 100 125 150 175 200 225 250 275 300 325 350
  let tstep = 10n + $step * 1p
  let tdone = tstep + 50p
  set ts = "$&tstep"
  set td = "$&tdone"
  alter @vfall[pwl] = [ 0 $vhigh $ts $vhigh $td 0 ]
  alter @vrise[pwl] = [ 0 0 $ts 0 $td $vhigh ]
  tran 20p 14n
  meas tran tphi when v(phi)=$half rise=2
  meas tran tsync when v(sync)=$half cross=2
  meas tran tfall when v(d0)=$half fall=1
  meas tran trise when v(d7)=$half rise=1
  meas tran q0 find v(xout.q0) at=13.5n
  meas tran q1 find v(xout.q1) at=13.5n
  meas tran q2 find v(xout.q2) at=13.5n
  meas tran q3 find v(xout.q3) at=13.5n
  meas tran q4 find v(xout.q4) at=13.5n
  meas tran q5 find v(xout.q5) at=13.5n
  meas tran q6 find v(xout.q6) at=13.5n
  meas tran q7 find v(xout.q7) at=13.5n
  let code = (q0 gt $half) + 2 * (q1 gt $half) + 4 * (q2 gt $half) + 8 * (q3 gt $half) + 16 * (q4 gt $half) + 32 * (q5 gt $half) + 64 * (q6 gt $half) + 128 * (q7 gt $half)
  let early = (tfall lt trise) * tfall + (tfall ge trise) * trise
  let late = (tfall gt trise) * tfall + (tfall le trise) * trise
  let before = (tphi - late) * 1e12
  let after = (early - tphi) * 1e12
  let syncdelay = (tsync - tphi) * 1e12
  echo "$&after $&code"
  if code = 128
    set setup = "$&before"
  end
  if code = 127
    if $hold gt 9000
      set hold = "$&after"
    end
  end
  if code ne 127
    if code ne 128
      let m = $mixed + 1
      set mixed = "$&m"
    end
  end
  set sdelay = "$&syncdelay"
end
echo "setup_ps = $setup"
echo "hold_ps = $hold"
echo "mixed_codes = $mixed"
echo "sync_after_phi_ps = $sdelay"
.endc
.end
