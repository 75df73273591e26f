Corner crossings and review finding 11
======================================

These runs were made once, outside CI, on the crossings configuration, which has the same cells as the models configuration and simulates segment 3 from its extracted layout. Each bench ran with ``signoff sim`` at one corner at a time. No circuit and no bench that CI runs was changed for them. The crossings are the corners that the specification's supply and temperature ranges allow beyond the three corners of CI, and the resistor and capacitor corners set against the transistor corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot_high
     - ss
     - 1.32
     - 105
     - wcs
   * - ff_cold_low
     - ff
     - 1.08
     - -40
     - bcs
   * - sf
     - sf
     - 1.2
     - 27
     - typical
   * - fs
     - fs
     - 1.2
     - 27
     - typical
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32
     - 105
     - wcs

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_high
     - ff_cold_low
     - sf
     - fs
     - ss_cold_bcs
     - ff_hot_wcs
   * - segments 2 and 3, locked vctrl (V)
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - 0.4541
   * - coarse interval over four segment 2 cells, worst error (%), stretch row 1.0
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - 36.77
   * - tap 0 step error (LSB), stretch row within 0.25
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - 5.4609
   * - loop, first error (ps)
     - 130.64
     - 993.23
     - 612.62
     - 433.91
     - no figure
     - 790.11
   * - loop gain per period, row 0.02 to 1
     - 0.14701
     - 0.14267
     - 0.093768
     - 0.035253
     - no figure
     - 0.18643
   * - trim DAC, fine current at code 16 (uA)
     - 10.078
     - 10.168
     - 10.044
     - 10.167
     - 9.6421
     - 10.503
   * - trim DAC smallest step (%), row 0.5 or more
     - 1.8371
     - 1.8444
     - 1.8219
     - 1.8655
     - 1.7299
     - 1.8977
   * - trim DAC largest step (%), row 2.0
     - 1.9188
     - 1.9333
     - 1.9113
     - 1.9346
     - 1.8316
     - 2.0324
   * - pump up current (uA)
     - 5.149
     - 5.034
     - 5.097
     - 5.0629
     - 4.8999
     - 5.2662
   * - pump down current (uA)
     - 5.0843
     - 5.0334
     - 5.0445
     - 5.0667
     - 4.9375
     - 5.1705
   * - pump up against down (%)
     - 1.265
     - 0.010369
     - 1.0348
     - -0.075137
     - -0.76565
     - 1.8344
   * - detector and pump charge per ps of skew (fC)
     - 0.0051378
     - 0.0050482
     - 0.0050867
     - 0.0050763
     - 0.004931
     - 0.0052463
   * - detector and pump offset (ps)
     - -9.4689
     - -7.7649
     - -11.137
     - -3.75
     - -10.843
     - 0.37474
   * - capture setup (ps)
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - capture hold (ps)
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - capture, mixed codes
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - sync after phi (ps)
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run

The crossings ran on the benches of commit 8302d3f, a configuration that also has no figure rows, so only the rows of the models configuration named in the first column judge them. A run that a failed measure voided prints no figure. The capture bench was not run at the crossings, because the time ran out.

Segment 3 missed at every crossing that finished. At ss_hot_high, ff_cold_low, sf, fs and ss_cold_bcs the ratio bench gave no figure, because the last taps and the end of segment 3 did not come inside its 130 ns window. At ff_hot_wcs all sixteen taps came and the bench printed a worst error of 36.77% and a tap 0 step error of 5.46 LSB, both far outside their stretch rows. The taps that did come show why. One coarse interval was 9.80 ns against 6.54 ns for four segment 2 cells at ss_hot_high, 10.28 ns against 6.84 ns at ff_cold_low 9.36 ns against 6.26 ns at sf and 10.81 ns against 7.17 ns at fs, a ratio of about 1.50, and 12.76 ns against 7.81 ns (1.63) at ss_cold_bcs. Segment 3 in these runs is the extracted netlist of its layout. The ratio bench was not run at tt with the extracted segment 3 here, so it is not known whether the 1.5 comes from the crossings or from the extraction at every corner. The loop bench stopped at ss_cold_bcs, where ngspice found no transient operating point (timestep too small) and the run gave no figure. The trim DAC missed its largest-step row at ff_hot_wcs with 2.0324% against 2.0%, as it does at ff_hot in CI. Its steps stayed between 1.73% and 1.94% at the other five crossings. The loop gain stayed between 0.035 (fs) and 0.186 (ff_hot_wcs) at the other five crossings, inside its row. The detector and pump and the other blocks worked at every crossing.

Review finding 11
-----------------

The lock bench of finding 11 is the lock bench at code 255 with vctrl held 100 mV above the preset until en rises. A bench source with a resistor on vctrl follows the preset from 0.2 ns, ramps to 100 mV above it by 1.4 ns, and is opened by raising the resistor from 1 ohm to 1e12 ohm when en starts to rise at 2 ns. The hold level is 100 mV above the preset that the macro sets itself. While the hold pulls vctrl up, the preset gate pulls the preset node up as well, so at the rising edge of en vctrl sits 40 to 90 mV above the preset node, as the table gives. The run is 32 periods long to save time, and lock is judged against the run's own last eight periods, so a loop that has not settled by then prints 81, as the lock bench of CI does.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - preset before the hold (V)
     - 0.4945
     - 0.53093
     - 0.46557
   * - vctrl when en rises (V)
     - 0.59443
     - 0.63087
     - 0.5655
   * - preset node when en rises (V)
     - 0.54049
     - 0.54521
     - 0.52449
   * - first period after enable (ns)
     - 75.51
     - 86.079
     - 67.132
   * - lock_periods, row 80
     - 81
     - 81
     - 81
   * - error of period 1 (ns)
     - -3.289
     - -4.409
     - -2.284
   * - mean error of periods 25 to 32 (ns)
     - -1.1296
     - -1.2384
     - -0.024655
   * - error of period 32 (ns)
     - -0.896
     - -0.933
     - 0.027
   * - vctrl at the end of period 32 (V)
     - 0.55715
     - 0.55886
     - 0.54381

Lock was not reached inside the 32 periods at any of the three corners, so all print 81. At tt the error fell by about 75 ps a period, from -3.29 ns in period 1 to -0.90 ns in period 32, with no sign of the exponential settling of a linear loop, which is the slow lock of finding 11. At ff_hot it fell by about 100 ps a period and began to settle after period 24, but its last eight periods still moved by more than 0.05 LSB. At ss_cold it fell by about 110 ps a period, from -4.41 ns to -0.93 ns, as at tt. The tt and ff_hot runs used the deck of commit 4e0677e, which takes the hold level from a separate op. ngspice found no transient operating point at ss_cold after that op, so the ss_cold run used the deck of commit d9dde41, which takes the same level from the stopped transient at 0.2 ns.

Capture window
--------------

The capture bench steps d from 127 to 128 in 25 ps steps from 350 ps before the rising edge of phi to 350 ps after it, and prints the setup and hold window of the code register, the number of steps that gave a code other than 127 or 128, and the delay from phi to sync. It ran again at the three corners of CI for this record.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - capture setup (ps)
     - 78.71
     - 105.61
     - 64.2
   * - capture hold (ps)
     - -78.33
     - -114.19
     - -57.7
   * - capture, mixed codes
     - 0
     - 0
     - 0
   * - sync after phi (ps)
     - 294.76
     - 485.7
     - 207.19

All three came from commit 8302d3f.
