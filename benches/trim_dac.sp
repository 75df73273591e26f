mbasp trim dac over its 32 codes

* supply ramp and reference as in the macro benches, which the operating points ignore
vdd vdd 0 dc {vdd} pwl(0 0 5n {vdd})
vext ext 0 dc {vdd} pwl(0 0 5n {vdd})
iref ext iref 10u
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
x1 vdd 0 iref t0 t1 t2 t3 t4 vfine vpreset icp mbasp_trim

* twenty fine starving gates
xload1 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload2 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload3 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload4 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload5 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload6 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload7 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload8 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload9 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload10 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload11 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload12 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload13 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload14 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload15 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload16 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload17 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload18 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload19 0 vfine 0 0 sg13_lv_nmos w=2u l=2u
xload20 0 vfine 0 0 sg13_lv_nmos w=2u l=2u

* loop filter, 1.8 pf
xfilter vpreset 0 cap_cmim w=34u l=34u

* charge pump input diode
vicp icp pumpin 0
xpump pumpin pumpin 0 0 sg13_lv_nmos w=2u l=2u

.option method=gear reltol=1e-4 noinit

.control
set num_threads=1
save vdd vfine vpreset vdd#branch vicp#branch
op
set point = $curplot
setplot new
set results = $curplot
let supply = {$point}.vdd
let inom = 10e-6
let ifine = vector(32)
let vfine = vector(32)
let vpreset = vector(32)
let idd = vector(32)
let icp = vector(32)
let c = 0
while c < 32
  let level = floor(c / 1) % 2 * supply
  alter vt0 dc = $&level
  let level = floor(c / 2) % 2 * supply
  alter vt1 dc = $&level
  let level = floor(c / 4) % 2 * supply
  alter vt2 dc = $&level
  let level = floor(c / 8) % 2 * supply
  alter vt3 dc = $&level
  let level = floor(c / 16) % 2 * supply
  alter vt4 dc = $&level
  op
  set point = $curplot
  setplot $results
  let ifine[$&c] = @n.x1.xmfinereplica.nsg13_lv_nmos[ids]
  let vfine[$&c] = {$point}.vfine
  let vpreset[$&c] = {$point}.vpreset
  let idd[$&c] = -{$point}.vdd#branch
  let icp[$&c] = {$point}.vicp#branch
  destroy $point
  let c = c + 1
end

* steps in percent of the nominal current
let step = vector(32) * 0
let c = 1
while c < 32
  let step[$&c] = (ifine[$&c] - ifine[$&c - 1]) / inom * 100
  let c = c + 1
end
let steps = step[1,31]

echo code i_fine_ua step_pct vfine_v vpreset_v idd_ua
let c = 0
while c < 32
  let a = ifine[$&c] * 1e6
  let b = step[$&c]
  let d = vfine[$&c]
  let e = vpreset[$&c]
  let f = idd[$&c] * 1e6
  echo $&c $&a $&b $&d $&e $&f
  let c = c + 1
end

let i_fine_min_ua = vecmin(ifine) * 1e6
let i_fine_max_ua = vecmax(ifine) * 1e6
let i_fine_16_ua = ifine[16] * 1e6
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let range_pct = (ifine[31] - ifine[0]) / (ifine[31] + ifine[0]) * 200
let vfine_16_v = vfine[16]
let vpreset_16_v = vpreset[16]
let icp_ua = icp[16] * 1e6
let idd_ua = idd[16] * 1e6
print i_fine_min_ua i_fine_max_ua i_fine_16_ua step_min_pct step_max_pct range_pct
print vfine_16_v vpreset_16_v icp_ua idd_ua

* start-up at code 16 from the supply ramp with every node at zero, as the macro benches start.
* Each settling time runs from the start of the ramp to the last time outside 0.1% of the
* operating point at code 16, so a run that never settles prints the run's length.
let vfine_final = vfine[16]
let vpreset_final = vpreset[16]
let level = supply
alter vt4 dc = $&level
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 pwl = [ 0 0 5n $&level ]
tran 0.5n 500n 0 1n uic
let final = {$results}.vfine_final
let late = abs(vfine - final) gt 1e-3 * final
let vfine_settle_ns = vecmax(time * late) * 1e9
let final = {$results}.vpreset_final
let late = abs(vpreset - final) gt 1e-3 * final
let vpreset_settle_ns = vecmax(time * late) * 1e9
print vfine_settle_ns vpreset_settle_ns
.endc

.end
