mbasp calibration loop gain from three events
.include $ROOT/spice/mbasp_seg2.sp
.include $ROOT/spice/mbasp_seg1.sp
.include $ROOT/spice/mbasp_loop.sp
.include $ROOT/spice/mbasp_seg3.sp
.include $ROOT/benches/calloop.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vstart=0.45

vdd vdd 0 {vdd}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* three calibration events on a free filter, started 20 mV under the preset; the period is as long
* as the macro's at ss_cold, so that segment 3 reaches tap 8 in every event at every corner
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1n 200n)
xrep vdd 0 clk t0 t1 t2 t3 t4 vctrl cal row calloop
xwirevctrl vctrl 0 cparasitic c=20f
.ic v(vctrl)={vstart}

.control
set num_threads=1
save v(vdd) v(xrep.vpreset) v(xrep.phi) v(cal) v(row) v(vctrl)
op
let vs = v(xrep.vpreset) - 0.02
set vstart = "$&vs"
alterparam vstart = $vstart
reset
tran 50p 610n
rusage time
let phi = v(xrep.phi)
set wr_singlescale
set wr_vecnames
wrdata loop.txt phi v(cal) v(row) v(vctrl)
.endc
.end
