* calibration loop replica on its own supply with its pump held at vhold. It runs one period from
* the end of one precharge to the end of the next, so that the charge that the precharge couples
* into vctrl comes back inside the window. Its supply falls to zero for the macro run
.param replica=1 vhold=0.45
vddr vddr 0 {replica*vdd}
vclkr clkr 0 pwl(0 0 2n 0 2.1n {replica*vdd} 3.1n {replica*vdd} 3.2n 0 102n 0 102.1n {replica*vdd} 103.1n {replica*vdd} 103.2n 0)
vhold vhold 0 {vhold}
xrep vddr 0 clkr t0 t1 t2 t3 t4 vhold calr rowr calloop
