mbasp calibration loop gain from three events
.include $ROOT/spice/mbasp_seg2.sp
.include $ROOT/spice/mbasp_seg1.sp
.include $ROOT/spice/mbasp_loop.sp
.include $ROOT/spice/mbasp_seg3.sp
.include $ROOT/benches/calloop.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 pwl(0 0 5n {vdd})
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* three calibration events on a free filter, started 20 mV under the preset; the period is as long
* as the macro's at ss_cold, so that segment 3 reaches tap 8 in every event at every corner. The
* events begin at 400 ns, once the bias has started from the supply ramp
vclk clk 0 pulse(0 {vdd} 400n 100p 100p 1n 200n)
xrep vdd 0 clk t0 t1 t2 t3 t4 vctrl cal row calloop
xwirevctrl vctrl 0 cparasitic c=20f

* vctrl hold, a bench source that holds the filter while the bias starts and opens just before the
* first precharge
vhold hold 0 pwl(0 0 5n {0.42*vdd})
rhold hold vctrl 1

.control
set num_threads=1
save v(vdd) v(xrep.vpreset) v(xrep.phi) v(cal) v(row) v(vctrl)

* supply ramp from zero, because with a reversed detector the deck has no operating point at ss_cold
stop when time > 390n
tran 50p 1010n uic
let tnow = time[length(time) - 1]
let vnow = v(vctrl)[length(time) - 1]
let vs = v(xrep.vpreset)[length(time) - 1] - 0.02
let tstart = tnow + 0.4n
let tpulled = tnow + 1.4n
alter @vhold[pwl] = [ 0 $&vnow $&tstart $&vnow $&tpulled $&vs ]
delete all
stop when time > 399.5n
resume
alter rhold resistance = 1e12
delete all
resume
rusage time
let phi = v(xrep.phi)
set wr_singlescale
set wr_vecnames
wrdata loop.txt phi v(cal) v(row) v(vctrl)
.endc
.end
