.subckt mbasp_loop vdd vss m3 phi phib vfine vpreset icp en enb s0 s1 s2 s3 sb0 sb1 sb2 sb3 vctrl cal row m2

* segment 2 under calibration against the reference row
xseg2 vdd vss m3 phi phib vctrl s0 s1 s2 s3 sb0 sb1 sb2 sb3 cal m2 mbasp_seg2
xseg1 vdd vss m3 phib vfine row mbasp_seg1

* detector and pump
xpfd vdd vss row cal phi up upb dn dnb mbasp_pfd
xcp vdd vss up upb dn dnb en enb icp vpreset vfine vctrl mbasp_cp
.ends
