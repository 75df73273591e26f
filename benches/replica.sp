* calibration loop replica on its own supply with its pump held at vhold. It runs one period from
* late in one precharge to late in the next, so that the charge that the precharge couples into
* vctrl comes back inside the window. The precharge is 0.72 ns, the macro's own at tt.
* Its supply falls to zero for the macro run
.param replica=1 vhold=0.45
vddr vddr 0 {replica*vdd}
vclkr clkr 0 pwl(0 0 2n 0 2.1n {replica*vdd} 2.82n {replica*vdd} 2.92n 0 102n 0 102.1n {replica*vdd} 102.82n {replica*vdd} 102.92n 0)
vhold vhold 0 {vhold}
xrep vddr 0 clkr t0 t1 t2 t3 t4 vhold calr rowr calloop
