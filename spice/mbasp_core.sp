.subckt mbasp_core vdd vss iref en d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 pwm sync

* bias
xtrim vdd vss iref t0 t1 t2 t3 t4 vfine vpreset icp mbasp_trim

* delay line and its calibration loop
xseg3 vdd vss start tap0 phi phib vctrl c0 c1 c2 c3 cb0 cb1 cb2 cb3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 end m3 mbasp_seg3
xloop vdd vss m3 phi phib vfine vpreset icp en enb b0 b1 b2 b3 bb0 bb1 bb2 bb3 vctrl cal row m2 mbasp_loop
xseg0 vdd vss m2 phi phib vfine a0 a1 a2 a3 ab0 ab1 ab2 ab3 m0 mbasp_seg0

* period reset and output; the set is phib rising, one launch ahead of tap 0, which puts the
* pulse offset near half the dead time
xreset vdd vss en end row cal m0 phi phib vctrl enb start tap0 mbasp_reset
xout vdd vss en enb phi phib m0 d0 d1 d2 d3 d4 d5 d6 d7
+ a0 a1 a2 a3 ab0 ab1 ab2 ab3 b0 b1 b2 b3 bb0 bb1 bb2 bb3
+ c0 c1 c2 c3 cb0 cb1 cb2 cb3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 pwm sync mbasp_out

* wires
xwirevctrl vctrl vss cparasitic c=20f
xwirevfine vfine vss cparasitic c=30f
xwirem3 m3 vss cparasitic c=4f
.ends
