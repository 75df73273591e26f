pfd and charge pump, charge per event against skew

* supplies, bias and preset replica
vdd vdd 0 {vdd}
ibias vdd ibias 5u
ipreset vdd vpreset 10u
xpreset vpreset vpreset 0 0 sg13_lv_nmos w=1.75u l=2u ng=1 m=1
ven en 0 pwl(0 0 0.3n 0 0.36n {vdd})
venb enb 0 pwl(0 {vdd} 0.3n {vdd} 0.36n 0)

* edge sources, each through two inverters
vrow rowsrc 0 pwl(0.000n 0 9.500n 0 9.560n {vdd} 10.350n {vdd} 10.410n 0 13.500n 0 13.560n {vdd}
+ 14.350n {vdd} 14.410n 0 17.500n 0 17.560n {vdd} 18.350n {vdd} 18.410n 0 21.500n 0 21.560n {vdd}
+ 22.350n {vdd} 22.410n 0 25.500n 0 25.560n {vdd} 26.350n {vdd} 26.410n 0 29.500n 0 29.560n {vdd}
+ 30.370n {vdd} 30.430n 0 33.500n 0 33.560n {vdd} 34.400n {vdd} 34.460n 0 37.500n 0 37.560n {vdd}
+ 38.450n {vdd} 38.510n 0 41.500n 0 41.560n {vdd} 42.550n {vdd} 42.610n 0 45.500n 0 45.560n {vdd}
+ 46.100n {vdd} 46.160n 0 57.500n 0 57.560n {vdd} 58.350n {vdd} 58.410n 0 61.500n 0 61.560n {vdd}
+ 62.350n {vdd} 62.410n 0 65.500n 0 65.560n {vdd} 66.400n {vdd} 66.460n 0)
vcal calsrc 0 pwl(0.000n 0 9.300n 0 9.360n {vdd} 10.350n {vdd} 10.410n 0 13.400n 0 13.460n {vdd}
+ 14.350n {vdd} 14.410n 0 17.450n 0 17.510n {vdd} 18.350n {vdd} 18.410n 0 21.480n 0 21.540n {vdd}
+ 22.350n {vdd} 22.410n 0 25.500n 0 25.560n {vdd} 26.350n {vdd} 26.410n 0 29.520n 0 29.580n {vdd}
+ 30.370n {vdd} 30.430n 0 33.550n 0 33.610n {vdd} 34.400n {vdd} 34.460n 0 37.600n 0 37.660n {vdd}
+ 38.450n {vdd} 38.510n 0 41.700n 0 41.760n {vdd} 42.550n {vdd} 42.610n 0 45.900n 0 45.960n {vdd}
+ 46.100n {vdd} 46.160n 0 57.450n 0 57.510n {vdd} 58.350n {vdd} 58.410n 0 61.500n 0 61.560n {vdd}
+ 62.350n {vdd} 62.410n 0 65.550n 0 65.610n {vdd} 66.400n {vdd} 66.460n 0)
vphi phisrc 0 pwl(0.000n {vdd} 0.500n {vdd} 0.560n 0 10.200n 0 10.260n {vdd} 10.600n {vdd} 10.660n 0
+ 14.200n 0 14.260n {vdd} 14.600n {vdd} 14.660n 0 18.200n 0 18.260n {vdd} 18.600n {vdd} 18.660n 0
+ 22.200n 0 22.260n {vdd} 22.600n {vdd} 22.660n 0 26.200n 0 26.260n {vdd} 26.600n {vdd} 26.660n 0
+ 30.220n 0 30.280n {vdd} 30.620n {vdd} 30.680n 0 34.250n 0 34.310n {vdd} 34.650n {vdd} 34.710n 0
+ 38.300n 0 38.360n {vdd} 38.700n {vdd} 38.760n 0 42.400n 0 42.460n {vdd} 42.800n {vdd} 42.860n 0
+ 45.800n 0 45.860n {vdd} 46.300n {vdd} 46.360n 0 58.200n 0 58.260n {vdd} 58.600n {vdd} 58.660n 0
+ 62.200n 0 62.260n {vdd} 62.600n {vdd} 62.660n 0 66.250n 0 66.310n {vdd} 66.650n {vdd} 66.710n 0)
xrowmidp rowmid rowsrc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xrowmidn rowmid rowsrc 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xrowp row rowmid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrown row rowmid 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xcalmidp calmid calsrc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xcalmidn calmid calsrc 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xcalp cal calmid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcaln cal calmid 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xphimidp phimid phisrc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xphimidn phimid phisrc 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xphip phi phimid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xphin phi phimid 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* detector, pump and the starving gates on vctrl
xpfd vdd 0 row cal phi up upb dn dnb mbasp_pfd
* vfine on ground keeps the start-up pull off in this bench
xcp vdd 0 up upb dn dnb en enb ibias vpreset 0 vctrl mbasp_cp
xload vctrl 0 cap_cmim w=29.4u l=29.4u m=1

* known charge into vctrl for the capacitance, then vctrl pulled below vpreset
icalibrate 0 vctrl pulse(0 5u 1.5n 20p 20p 1n 1)
ishift vctrl 0 pulse(0 100u 49.5n 20p 20p 1.8n 1)

* pump currents against a held vctrl, one pump steered up and one down
ibiasup vdd ibiasup 5u
ibiasdn vdd ibiasdn 5u
vpresetdc presetdc 0 0.55
vhold hold 0 0.55
vmeterup hold heldup 0
vmeterdn hold helddn 0
xcpup vdd 0 vdd 0 0 vdd vdd 0 ibiasup presetdc 0 heldup mbasp_cp
xcpdn vdd 0 0 vdd vdd 0 vdd 0 ibiasdn presetdc 0 helddn mbasp_cp

* preset switch resistance, vctrl held 50 mV above vpreset
ibiaspre vdd ibiaspre 5u
vpresettest heldpre 0 0.6
xcppre vdd 0 0 vdd 0 vdd 0 vdd ibiaspre presetdc 0 heldpre mbasp_cp

.option method=gear reltol=1e-4

.control
save vctrl vpreset row cal phi up upb dn dnb vdd hold vmeterup#branch vmeterdn#branch vpresettest#branch

* currents, compliance and preset switch
dc vhold 0 1.3 0.005
let iup = -i(vmeterup)
let idn = i(vmeterdn)
let ipreset = i(vpresettest)
let vc = v(hold)
let mid = 110
let last = length(vc)-1
let i_up_ua = iup[mid]*1e6
let i_dn_ua = idn[mid]*1e6
let up_dn_mismatch_pct = 200*(iup[mid]-idn[mid])/(iup[mid]+idn[mid])
let preset_ron_kohm = 0.05/abs(ipreset[mid])/1e3
set ron = "$&preset_ron_kohm"
print i_up_ua i_dn_ua up_dn_mismatch_pct preset_ron_kohm

let ipump = iup
let k = mid
while k > 0
  if abs(ipump[k-1]/ipump[mid]-1) > 0.1
    break
  end
  let k = k-1
end
let vctrl_min_up_v = vc[k]
let k = mid
while k < last
  if abs(ipump[k+1]/ipump[mid]-1) > 0.1
    break
  end
  let k = k+1
end
let vctrl_max_up_v = vc[k]

let ipump = idn
let k = mid
while k > 0
  if abs(ipump[k-1]/ipump[mid]-1) > 0.1
    break
  end
  let k = k-1
end
let vctrl_min_dn_v = vc[k]
let k = mid
while k < last
  if abs(ipump[k+1]/ipump[mid]-1) > 0.1
    break
  end
  let k = k+1
end
let vctrl_max_dn_v = vc[k]
let vctrl_min_v = (vctrl_min_up_v+vctrl_min_dn_v+abs(vctrl_min_up_v-vctrl_min_dn_v))/2
let vctrl_max_v = (vctrl_max_up_v+vctrl_max_dn_v-abs(vctrl_max_up_v-vctrl_max_dn_v))/2
print vctrl_min_up_v vctrl_max_up_v vctrl_min_dn_v vctrl_max_dn_v vctrl_min_v vctrl_max_v

* charge per event
tran 2p 69.0n
let halfvdd = 0.5*v(vdd)
meas tran vs0 find v(vctrl) at=0.95n
meas tran vs1 find v(vctrl) at=4.95n
meas tran vs2 find v(vctrl) at=8.95n
meas tran vs3 find v(vctrl) at=12.95n
meas tran vs4 find v(vctrl) at=16.95n
meas tran vs5 find v(vctrl) at=20.95n
meas tran vs6 find v(vctrl) at=24.95n
meas tran vs7 find v(vctrl) at=28.95n
meas tran vs8 find v(vctrl) at=32.95n
meas tran vs9 find v(vctrl) at=36.95n
meas tran vs10 find v(vctrl) at=40.95n
meas tran vs11 find v(vctrl) at=44.95n
meas tran vs12 find v(vctrl) at=48.95n
meas tran vs13 find v(vctrl) at=52.95n
meas tran vs14 find v(vctrl) at=56.95n
meas tran vs15 find v(vctrl) at=60.95n
meas tran vs16 find v(vctrl) at=64.95n
meas tran vs17 find v(vctrl) at=68.95n
meas tran vpreset_low find v(vpreset) at=56.95n
let cfil = 5.1e-15/((vs1-vs0)-(vs2-vs1))
let c_total_pf = cfil*1e12
let drift_fc = (vs2-vs1)*cfil*1e15
let preset_tau_ns = $ron*1e3*cfil*1e9
print c_total_pf drift_fc preset_tau_ns
let q_m200_fc = ((vs3-vs2)-(vs2-vs1))*cfil*1e15
let q_m100_fc = ((vs4-vs3)-(vs2-vs1))*cfil*1e15
let q_m50_fc = ((vs5-vs4)-(vs2-vs1))*cfil*1e15
let q_m20_fc = ((vs6-vs5)-(vs2-vs1))*cfil*1e15
let q_p0_fc = ((vs7-vs6)-(vs2-vs1))*cfil*1e15
let q_p20_fc = ((vs8-vs7)-(vs2-vs1))*cfil*1e15
let q_p50_fc = ((vs9-vs8)-(vs2-vs1))*cfil*1e15
let q_p100_fc = ((vs10-vs9)-(vs2-vs1))*cfil*1e15
let q_p200_fc = ((vs11-vs10)-(vs2-vs1))*cfil*1e15
print q_m200_fc q_m100_fc q_m50_fc q_m20_fc q_p0_fc q_p20_fc q_p50_fc q_p100_fc q_p200_fc
let charge_per_ps_fc = (q_p200_fc-q_m200_fc)/400
let skew = unitvec(5)
let charge = unitvec(5)
let skew[0] = -50
let charge[0] = q_m50_fc
let skew[1] = -20
let charge[1] = q_m20_fc
let skew[2] = 0
let charge[2] = q_p0_fc
let skew[3] = 20
let charge[3] = q_p20_fc
let skew[4] = 50
let charge[4] = q_p50_fc
let dskew = skew-mean(skew)
let slope = mean(dskew*(charge-mean(charge)))/mean(dskew*dskew)
let offset_ps = mean(skew)-mean(charge)/slope
let deadzone_gain_50 = (q_p50_fc-q_m50_fc)/(100*charge_per_ps_fc)
let deadzone_gain_20 = (q_p20_fc-q_m20_fc)/(40*charge_per_ps_fc)
let linearity_err_pct = 100*(slope/charge_per_ps_fc-1)
print charge_per_ps_fc offset_ps deadzone_gain_50 deadzone_gain_20 linearity_err_pct

* offset with vctrl below vpreset, as charge sharing on the steered nodes moves it
let drift_low_fc = (vs14-vs13)*cfil*1e15
let q_low_m50_fc = (vs15-vs14)*cfil*1e15-drift_low_fc
let q_low_p0_fc = (vs16-vs15)*cfil*1e15-drift_low_fc
let q_low_p50_fc = (vs17-vs16)*cfil*1e15-drift_low_fc
let vctrl_below_mv = (vpreset_low-vs14)*1e3
let offset_low_ps = -q_low_p0_fc*100/(q_low_p50_fc-q_low_m50_fc)
let offset_ps_per_mv = (offset_ps-offset_low_ps)/vctrl_below_mv
print drift_low_fc vctrl_below_mv offset_low_ps offset_ps_per_mv

* reset pulse, steering crossings and the phi clear
meas tran up_rise when v(up)=halfvdd rise=1 from=25.50n
meas tran up_fall when v(up)=halfvdd fall=1 from=25.50n
let reset_ps = (up_fall-up_rise)*1e12
meas tran cross_up_on find v(up) when v(up)=v(upb) cross=1 from=25.50n
meas tran cross_up_off find v(up) when v(up)=v(upb) cross=2 from=25.50n
meas tran cross_dn_on find v(dn) when v(dn)=v(dnb) cross=1 from=25.50n
meas tran cross_dn_off find v(dn) when v(dn)=v(dnb) cross=2 from=25.50n
print reset_ps cross_up_on cross_up_off cross_dn_on cross_dn_off
meas tran phi_rise when v(phi)=halfvdd rise=1 from=45.70n
meas tran phi_fall when v(phi)=halfvdd fall=1 from=45.80n
meas tran up_clear when v(up)=halfvdd fall=1 from=45.70n
let phi_clear_ps = (up_clear-phi_rise)*1e12
let late = phi_rise+350e-12
meas tran up_late max v(up) from=$&late to=$&phi_fall
meas tran dn_late max v(dn) from=$&late to=$&phi_fall
let phi_leak_v = (up_late+dn_late+abs(up_late-dn_late))/2
print phi_clear_ps phi_leak_v
.endc

.end
