mbasp coarse cell against four segment 2 cells, block level
.include $ROOT/build/xschem/mbasp_stage.spice

* supply, precharge on ideal edges and the control voltage under search
vdd vdd 0 {vdd}
vphib phib 0 pwl(0 {vdd} 2n {vdd} 2.08n 0 3n 0 3.08n {vdd})
vphi phi 0 pwl(0 0 2n 0 2.08n {vdd} 3n {vdd} 3.08n 0)
vctrl vctrl 0 0.5

* one launch for each chain, biased from vdd as in the reset block
xla vdd 0 phib phib vdd sa lta mbasp_cell
xlb vdd 0 phib phib vdd sb ltb mbasp_cell

* segment 2 chain behind its input stage; cells 1 to 4 are measured and the last only loads
xsta vdd 0 sa phib a0 atap0 mbasp_stage
xa0 vdd 0 a0 phib vctrl a1 atap1 mbasp_cell
xa1 vdd 0 a1 phib vctrl a2 atap2 mbasp_cell
xa2 vdd 0 a2 phib vctrl a3 atap3 mbasp_cell
xa3 vdd 0 a3 phib vctrl a4 atap4 mbasp_cell
xa4 vdd 0 a4 phib vctrl a5 atap5 mbasp_cell
xa5 vdd 0 a5 phib vctrl a6 atap6 mbasp_cell
xa6 vdd 0 a6 phib vctrl a7 atap7 mbasp_cell

* segment 2 taps on 2 fF of wire and a mux input
xwa0 atap0 0 cparasitic c=2f
xwa1 atap1 0 cparasitic c=2f
xwa2 atap2 0 cparasitic c=2f
xwa3 atap3 0 cparasitic c=2f
xwa4 atap4 0 cparasitic c=2f
xwa5 atap5 0 cparasitic c=2f
xwa6 atap6 0 cparasitic c=2f
xwa7 atap7 0 cparasitic c=2f
xma0 vdd 0 atap0 atap1 atap2 atap3 0 0 0 0 vdd vdd vdd vdd phi ma0 mbasp_mux4
xma1 vdd 0 atap4 atap5 atap6 atap7 0 0 0 0 vdd vdd vdd vdd phi ma1 mbasp_mux4

* coarse chain behind segment 3's input stage; cells 1 and 2 are measured and the last only loads
xstb vdd 0 sb phib b0 btap0 mbasp_stage
xb0 vdd 0 b0 phib vctrl b1 btap1 mbasp_cell_x4
xb1 vdd 0 b1 phib vctrl b2 btap2 mbasp_cell_x4
xb2 vdd 0 b2 phib vctrl b3 btap3 mbasp_cell_x4
xb3 vdd 0 b3 phib vctrl b4 btap4 mbasp_cell_x4

* each copy in a coarse cell carries the wiring estimate of a segment 2 cell until the cell is drawn
xwb0x1 xb0.x_1 0 cparasitic c=3.15f
xwb0n1 xb0.n1_1 0 cparasitic c=0.8f
xwb0o1 xb0.o_1 0 cparasitic c=1.2f
xwb0x2 xb0.x_2 0 cparasitic c=3.15f
xwb0n2 xb0.n1_2 0 cparasitic c=0.8f
xwb0o2 xb0.o_2 0 cparasitic c=1.2f
xwb0x3 xb0.x_3 0 cparasitic c=3.15f
xwb0n3 xb0.n1_3 0 cparasitic c=0.8f
xwb0o3 xb0.o_3 0 cparasitic c=1.2f
xwb0x4 xb0.x_4 0 cparasitic c=3.15f
xwb0n4 xb0.n1_4 0 cparasitic c=0.8f
xwb0o4 xb0.o_4 0 cparasitic c=1.2f
xwb1x1 xb1.x_1 0 cparasitic c=3.15f
xwb1n1 xb1.n1_1 0 cparasitic c=0.8f
xwb1o1 xb1.o_1 0 cparasitic c=1.2f
xwb1x2 xb1.x_2 0 cparasitic c=3.15f
xwb1n2 xb1.n1_2 0 cparasitic c=0.8f
xwb1o2 xb1.o_2 0 cparasitic c=1.2f
xwb1x3 xb1.x_3 0 cparasitic c=3.15f
xwb1n3 xb1.n1_3 0 cparasitic c=0.8f
xwb1o3 xb1.o_3 0 cparasitic c=1.2f
xwb1x4 xb1.x_4 0 cparasitic c=3.15f
xwb1n4 xb1.n1_4 0 cparasitic c=0.8f
xwb1o4 xb1.o_4 0 cparasitic c=1.2f
xwb2x1 xb2.x_1 0 cparasitic c=3.15f
xwb2n1 xb2.n1_1 0 cparasitic c=0.8f
xwb2o1 xb2.o_1 0 cparasitic c=1.2f
xwb2x2 xb2.x_2 0 cparasitic c=3.15f
xwb2n2 xb2.n1_2 0 cparasitic c=0.8f
xwb2o2 xb2.o_2 0 cparasitic c=1.2f
xwb2x3 xb2.x_3 0 cparasitic c=3.15f
xwb2n3 xb2.n1_3 0 cparasitic c=0.8f
xwb2o3 xb2.o_3 0 cparasitic c=1.2f
xwb2x4 xb2.x_4 0 cparasitic c=3.15f
xwb2n4 xb2.n1_4 0 cparasitic c=0.8f
xwb2o4 xb2.o_4 0 cparasitic c=1.2f
xwb3x1 xb3.x_1 0 cparasitic c=3.15f
xwb3n1 xb3.n1_1 0 cparasitic c=0.8f
xwb3o1 xb3.o_1 0 cparasitic c=1.2f
xwb3x2 xb3.x_2 0 cparasitic c=3.15f
xwb3n2 xb3.n1_2 0 cparasitic c=0.8f
xwb3o2 xb3.o_2 0 cparasitic c=1.2f
xwb3x3 xb3.x_3 0 cparasitic c=3.15f
xwb3n3 xb3.n1_3 0 cparasitic c=0.8f
xwb3o3 xb3.o_3 0 cparasitic c=1.2f
xwb3x4 xb3.x_4 0 cparasitic c=3.15f
xwb3n4 xb3.n1_4 0 cparasitic c=0.8f
xwb3o4 xb3.o_4 0 cparasitic c=1.2f

* coarse taps on the drawn tap wire of segment 3 and a mux input
xwb0 btap0 0 cparasitic c=34.4f
xwb1 btap1 0 cparasitic c=34.4f
xwb2 btap2 0 cparasitic c=34.4f
xwb3 btap3 0 cparasitic c=34.4f
xwb4 btap4 0 cparasitic c=34.4f
xmb0 vdd 0 btap0 btap1 btap2 btap3 0 0 0 0 vdd vdd vdd vdd phi mb0 mbasp_mux4
xmb1 vdd 0 btap4 0 0 0 0 0 0 0 vdd vdd vdd vdd phi mb1 mbasp_mux4

.control
set num_threads=1
* the supply from its source, because the operating point of the launch latch fails at ss_cold
let h = @vdd[dc] / 2
set half = "$&h"
let top = @vdd[dc] - 0.25
set hi = "$&top"
set lo = 0.25

* bisection on vctrl for 1.5625 ns a segment 2 cell: a5 is read five cells after the input
* stage, so that a chain too slow to reach it still gives a figure
save v(a0) v(a5)
repeat 14
  let m = ($lo + $hi) / 2
  set mid = "$&m"
  alter vctrl $mid
  tran 20p 14n
  meas tran ta0 when v(a0)=$half rise=1
  let tlock = ta0 + 5 * 1.5625e-9
  set tl = "$&tlock"
  meas tran va5 find v(a5) at=$tl
  if va5 > $half
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let m = ($lo + $hi) / 2
set vlock = "$&m"
alter vctrl $vlock

* the locked run; the last coarse cell fires near 29 ns at ss_cold
save v(a1) v(a5) v(b1) v(b2) v(b3) v(btap0) v(btap1) v(btap2) v(btap3)
tran 10p 34n
meas tran ta1 when v(a1)=$half rise=1
meas tran ta5 when v(a5)=$half rise=1
meas tran tb1 when v(b1)=$half rise=1
meas tran tb2 when v(b2)=$half rise=1
meas tran tb3 when v(b3)=$half rise=1
meas tran tap0 when v(btap0)=$half rise=1
meas tran tap1 when v(btap1)=$half rise=1
meas tran tap2 when v(btap2)=$half rise=1
meas tran tap3 when v(btap3)=$half rise=1
let seg2_4 = ta5 - ta1
let ratio1 = (tb2 - tb1) / seg2_4
let ratio2 = (tb3 - tb2) / seg2_4
let ratio_err_max_pct = 100 * max(abs(ratio1 - 1), abs(ratio2 - 1))
let seg2_ps = seg2_4 / 4 * 1e12
let step01_ps = (tap1 - tap0) * 1e12
let step12_ps = (tap2 - tap1) * 1e12
let tap0_step_ps = step01_ps - step12_ps
let tap0_step_lsb = tap0_step_ps / 390.625
echo "vctrl_v = $vlock"
echo "seg2_cell_ps = $&seg2_ps"
echo "ratio_cell1 = $&ratio1"
echo "ratio_cell2 = $&ratio2"
echo "ratio_err_max_pct = $&ratio_err_max_pct"
echo "step01_ps = $&step01_ps"
echo "step12_ps = $&step12_ps"
echo "tap0_step_lsb = $&tap0_step_lsb"
.endc
.end
