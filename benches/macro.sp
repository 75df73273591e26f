* supply and reference
vdd vdd 0 pwl(0 {supply0*vdd} {tramp} {vdd})
vref ref 0 {vdd}
iref vdd iref 10u

* pins through 1k and a buffer, as a controller would drive them
* en is held by ven, which a deck alters, and raised once at ten with a 100 ps edge by vrise
* when rise is 1; an altered source steps in zero time, which 200 ps steps do not always survive
ven en_src en_step {enable*vdd}
vrise en_step 0 pwl(0 0 {ten} 0 {ten+100p} {rise*vdd})
ren en_src en_in 1k
xen en en_in vdd 0 sg13g2_buf_1
vd0 d0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd6 d6_src 0 {vdd*(floor(code/64)-2*floor(code/128))}
vd7 d7_src 0 {vdd*(floor(code/128)-2*floor(code/256))}
rd0 d0_src d0_in 1k
rd1 d1_src d1_in 1k
rd2 d2_src d2_in 1k
rd3 d3_src d3_in 1k
rd4 d4_src d4_in 1k
rd5 d5_src d5_in 1k
rd6 d6_src d6_in 1k
rd7 d7_src d7_in 1k
xd0 d0 d0_in vdd 0 sg13g2_buf_1
xd1 d1 d1_in vdd 0 sg13g2_buf_1
xd2 d2 d2_in vdd 0 sg13g2_buf_1
xd3 d3 d3_in vdd 0 sg13g2_buf_1
xd4 d4 d4_in vdd 0 sg13g2_buf_1
xd5 d5 d5_in vdd 0 sg13g2_buf_1
xd6 d6 d6_in vdd 0 sg13g2_buf_1
xd7 d7 d7_in vdd 0 sg13g2_buf_1
vt0 t0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt4 t4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}

* macro and its loads
xdut vdd 0 iref en d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 pwm sync mbasp_core
xpwmload pwm_load pwm vdd 0 sg13g2_inv_1
xsyncload sync_load sync vdd 0 sg13g2_inv_1
xwirepwm pwm 0 cparasitic c=20f
xwiresync sync 0 cparasitic c=20f
