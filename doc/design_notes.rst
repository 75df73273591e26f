Design notes
============

Each note records a first cut that failed in simulation, its cause and the fix that is in the design now. Figures come from the typical corner unless a note says otherwise.

Fine cell too slow with a 10 um2 starving NMOS
----------------------------------------------

The first domino cell put a W = 4 um, L = 2.5 um starving NMOS between X and the input switch. A fine cell then could not get below about 0.40 ns at any bias, against the 0.386 ns that segment 1 needs, because the input switch first had to pull the large source node of the starving device to ground and form its channel. The starving NMOS is now W = 2 um, L = 2 um (4 um2). Its threshold spread is about 2 mV, so a coarse cell spreads by roughly 2 to 3% where the plan assumed 1.4%. The model's INL row will show whether this is enough.

Cells that never re-armed
-------------------------

In the first netlist of the whole line the reference row and segment 2 stayed high after their first period. The snap NMOS tied X to the internal node while the output was still high, and the fine starving current, about 40 uA at vfine, outran the 0.3 um precharge PMOS during a 0.8 ns precharge. The snap path now has a footer that phib opens, and the fine precharge PMOS is 1 um wide.

Charge kicked into vctrl by every coarse cell
---------------------------------------------

With the starving NMOS on top, its source node idled at almost vctrl and fell to ground each time the cell fired. Each coarse cell moved 8.4 fC through the gate of its starving NMOS, which is about 6 mV on the filter, so every cell slowed the ones after it and the line bowed by several LSB. The starving NMOS now sits below the input switch with its source on ground, where its gate sees no swing, and a 1 um x 1 um MOS load on X keeps the charge that the internal node takes from X a small part of the ramp. The charge per firing fell to below 0.1 fC.

Coarse ratio
------------

The first coarse cell quadrupled the precharge PMOS, the snap NMOS, the input drains on X and the drains on the internal node, and carried a MOS load trimmed so that one coarse interval equalled four segment 2 cells at the typical lock. Its fixed delays did not scale with the load and moved with the corner, so the ratio of 1.005 at tt fell to 0.961 at ss_cold and rose to about 1.054 at ff_hot. An accumulation load, quadrupled inverter gates and two more stages in the chain path were each tried on a six-cell deck at the three corners, and none brought the spread under 5%.

The coarse cell is now a time-scaled copy of the segment 2 cell. It keeps one of each segment 2 device that carries current (keeper, input switch, snap, chain and tap inverters), and three dummy copies of every other device bring X, the internal node, the chain output and the tap output to four times their segment 2 capacitance. A first version with off dummies only gave a coarse interval 1.50 times four segment 2 cells at tt, because most of the early drop of X is charge shared into the internal node, and most of that charge is the channel of the starving NMOS, which sits in triode before the cell fires. The starving device is therefore four copies of the segment 2 starving NMOS, two in series and two in parallel, which carry 0.96 to 0.99 of one device's current with four times its channel charge. A single 4 um x 4 um device carried 1.21 to 1.41 times the current of the 2 um x 2 um one, because the threshold depends on L.

The steps on a chain deck of seven fine and five coarse cells gave these coarse intervals over four segment 2 cells.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss_cold
     - ff_hot
   * - stack of four, copies with several fingers
     - 0.826
     - 0.815
     - 0.811
   * - single-finger copies, because shared diffusion gave less junction
     - 0.902
     - 0.893
     - 0.884
   * - one input switch and half-width copies of its channel
     - 0.930
     - 0.919
     - 0.913
   * - half-width copies for the Miller charge of the inverters and the keeper
     - 0.993
     - 0.975
     - 0.990

On the ratio bench the worst coarse interval is now 1.24% off at tt, 1.26% at ss_cold and 2.35% at ff_hot, against 1.45%, 3.96% and 5.45% before. At ff_hot the bulk of the intervals sit about 2% below the typical ones, and no uniform trim brings all three corners inside 1.5%. This is open. The coarse cell has 49 devices instead of 15, which made each whole-macro period about 1.5 times as costly to simulate.

The interval of the last coarse cell is 3% short, because its output drives only the replica mux. It ends the period and is never a tap, so it does not enter the linearity.

Step from tap 0 to tap 1
------------------------

The launch is a fine cell biased from vdd, whose edge is sharp, while every later coarse cell is driven by a slow coarse edge. A coarse cell starts to discharge when its input passes the threshold of the input switch, well before the 50% point of a slow edge, so tap 1 - tap 0 comes out longer than tap 2 - tap 1. On the ratio bench this is 0.74 LSB at tt, 0.08 LSB at ss_cold and 1.78 LSB at ff_hot. It lands on the 15/16 carry and is the worst step of the segment 3 bench at every corner. The excess on a chain deck was as follows.

.. list-table::
   :header-rows: 1

   * - Launch
     - tt (ps)
     - ss_cold (ps)
     - ff_hot (ps)
   * - fine cell from vdd, as drawn
     - 344
     - 23
     - 880
   * - chain inverter twice as wide
     - 241
     -
     -
   * - chain inverter four times as wide
     - 171
     -
     - 660
   * - chain inverter eight times as wide
     - 127
     - -194
     - 692
   * - coarse cell from vdd
     - 289
     -
     -

A stronger launch moves the step but leaves a spread of about 900 ps over the corners, and a coarse cell as the launch also delays the start by 0.5 ns. The first steps of segments 2 and 0, whose tap 0 is still the mux input rather than a cell's tap inverter, are 105, 76 and 134 ps long on the same deck. All three are open.

Bench start at the locked vctrl
-------------------------------

ngspice found no operating point once vctrl carried an .ic while en was low, with the preset gate holding it to vpreset, and it also failed with en high, and with uic the .ic on vctrl was not held at the first time point in the whole-macro deck although a small deck held it. An .ic without uic, with en low at the operating point and en rising 10 ps into the run, does hold vctrl, so the locked bench now starts the macro from the zero of a bisection at once. The bisection runs a replica of segments 1 and 2 with the detector, the pump and segment 3 on a held vctrl, and integrates the pump charge over one period, from late in one precharge to late in the next, because a window cut at the precharge counted 49 fC that belongs to the next period.

The replica does not yet reproduce the macro's own lock. At the vctrl where the macro settles at tt (0.494 V), the replica's t_cal - t_row is about -385 ps against -88 ps in the macro, because a held vctrl cannot follow the charge that the precharge couples into the filter inside a period. With the project's reltol of 1e-3 the settled error of the macro also scatters by about 20 ps from period to period and vctrl by about 0.3 mV, and the replica's charge per period is noisy by about 1 fC, so its zero is uncertain by about 3 mV. A reltol of 1e-4 gave a monotonic charge of about 0.3 fC/mV and a zero of 0.488 V, and cost about 1.9 times the CPU, which put both macro benches past their time limit. The locked bench therefore still settles ten periods at code 128 before the code steps. This is open.

Power-up with en high
---------------------

The pump only presets vctrl while en is low, so a supply ramp with en already high left vctrl near ground. No coarse cell fired, the period never ended and pwm stayed high. A flip-flop that kept the preset on until the first period ended did not help, because its power-up state decided the outcome, and three wirings on two flip-flop types each powered up the wrong way. The pump now carries a 0.3 um x 2 um NMOS from vpreset to vctrl with its gate on vfine. It pulls a grounded vctrl up until the coarse cells fire, and near lock its gate sits about 0.24 V above vctrl at tt, below its threshold.

Replica clock in the long runs
------------------------------

The locked start bisects on a replica of the loop inside the same deck. With a free-running replica clock every whole-macro period cost about two minutes of CPU, because the replica forced small time steps throughout. The replica clock now gives two events and then stays low.

Dead time
---------

The first whole-macro runs had a dead time of 2.32 ns against the plan's 1.2 ns, made up of the four-mux replica, the AND, the precharge hold of a delay cell and a launch cell on vfine. The launch cell now runs from vdd, the hold is a buffer and the set path starts at tap 0, which brought the dead time to 2.08 ns and the pulse offset to 0.74 ns at tt in the CI run of commit 7a1bdc8.

On a deck of the reset loop with the last four coarse cells, the code 0 path and the output flop, the dead time at tt splits into 724 ps of replica, 136 ps of AND4, 338 ps from the hold to phib, 286 ps from phib to start, and about 650 ps of precharge and release. Setting the output from phib rising, a launch chain inverter two, four or eight times as wide, an or3_2, an inv_16 on phib and an and4_2 were tried, and none brought the dead time below 2.03 ns at tt. The design now sets the output from phib rising and drives phiraw from an or3_2, which gives a dead time of 2.07 ns and an offset of 0.90 ns at tt, 3.30 and 1.42 ns at ss_cold, and 1.44 and 0.65 ns at ff_hot on that deck. The offset is now 0.44 of the dead time at every corner, against the half that the duty error wants, and the dead time is still 0.27 ns over 1.8 ns at tt and 1.3 ns over 2 ns at ss_cold. The replica is the largest part. This is open.

Mismatch of the coarse delay
----------------------------

With 20 fixed-seed mismatch samples at tt the coarse delay spreads by 2.5 to 2.9% (sigma over mean) and the segment 2 delay by 2.7 to 3.4%. Six samples with mismatch on chosen devices only gave about 1.2% from the starving stack, about 2% from the thresholds of the chain and tap inverters, and about 1.4% from the keeper, input switch, snap and precharge. The inverters matter because X crosses their thresholds on a slow residual ramp of about 0.3 V/ns. Copies of the starving NMOS at 3 um x 3 um gave 2.3 to 3.4% with the mean delay falling to 3.9 ns, and inverters at L = 0.26 um gave 2.1 and 3.0% with the mean rising to 10.5 ns, both on eight samples. A sigma of 1% needs every device on X sized up together in a new segment 2 cell and its coarse copy, with the ratio and the loop checked again. This is open.

Loop gain with the time-scaled coarse cell
------------------------------------------

The time-scaled coarse cell puts four starving gates on vctrl where the first cell put one, so sixty-four coarse gates and the extracted wiring of segment 3 load the filter. The loop bench then gave a gain of 0.093 a period at tt, which would take about 38 periods from a 4 LSB error to 0.1 LSB. The pump's source and sink are now 2.5 times the reference branch, with their cascodes and steering switches scaled to keep the same current density, and the loop bench gives 0.31 at tt.

The first calibration event of the old loop bench, whose clock ran at 14 ns, was upset by a kick of about 26 mV on vctrl at the first precharge of the idle segment 3, so the three-event gain read -0.35 at tt and -4.97 at ff_hot while later events gave 0.16 to 0.22. The loop bench now clocks its events at the macro's 104 ns, with segment 3 firing in each.

Replica bisection at ss_cold
----------------------------

The locked and lock benches bracketed the locked vctrl 80 mV either side of the preset with a 16 ns replica window. At ss_cold the low end was slow enough that segment 2 did not fire inside the window, the measure of cal failed and ngspice voided the run. The bisection now integrates over a whole period and no longer measures cal, so the low end of the bracket cannot void the run.

Trim search
-----------

The first block search estimated the period from the fine row alone, which left the trimmed error at 3.03% at ss_cold and -6.56% at ff_hot. The search now scales the row time by the macro's own period at that corner, confirmed on the whole macro. At ss_cold the row time is not a fixed fraction of the period, and one pass gave 3.34%. A second pass along the line through the two confirmed macro periods gave 0.38%. Code 31 gives only 1.15 times the row speed of code 16 at ss_cold, so the trim range is near its end there.

Whole-macro time step
---------------------

A 200 ps maximum step made the runs at ss_cold and ff_hot stop with a time step too small on the enable buffer near 3 us, and an en source altered in zero time had stopped the typical run at 277 ns. en now rises through a 100 ps edge. The comparison of a settled run at 50 ps and 200 ps that the step change needs has not been run, so the macro benches keep their 50 ps and 100 ps steps. On segment 3 alone a 100 ps step moved the delays by up to 41 ps against 50 ps.

Segment 3 layout
----------------

Segment 3 is drawn by one KLayout script from the sizes of the schematic netlists, as sixteen coarse cells with a dummy at each end, an NMOS row and a PMOS row for each cell, four first-level muxes below a second level placed above the middle, and tap and group wires of equal length between grounded shields. The first DRC run gave 79 pSD.b errors, because the script's PMOS implant box stood 0.2 um off the active and left 25 nm notches against the PCell's own implant. The box now stands 0.3 um off. Drawn in a single row, the time-scaled cells made the segment 2.1 mm wide and failed LU.a, Gat.d and M1.b, so each cell now has two device rows with well ties every 12 um.

With the second-level mux at the end of the row the group wires extracted at 134, 195 and 121 fF, which put 0.57 and -0.51 LSB on the group carries at tt. Mux input risers 0.56 um apart coupled 8 to 10 fF to each other and spread the taps from 38 to 49 fF. The port columns are now 2 um apart with a shield between every pair of tap tracks, and each mux input has a trimmed extra run, so all taps extract at 48.3 to 48.4 fF and the group wires at 76.5 to 76.7 fF. The chain tracks first ran beside the vctrl track with 4 fF of coupling a cell, and the intervals fell from 9.18 to 7.73 ns along the line. The vctrl track now runs behind vss, farthest from the devices.

The extracted segment is slow. The first two-row drawing put 59 fF of wire on X with 12.75 fF of coupling to the chain output, and the interval came out at 13.8 ns against 5.4 ns on the schematic at 0.5 V. Columns over their pins and X tracks nearest the devices brought X to 27.6 fF, but the extracted interval is still 8.10 ns against 5.27 ns on the schematic at 0.5 V and tt. The loop locks the schematic segment 2 to segment 1, so the slow extracted segment 3 lengthens the period and lands on every carry.

Part of the slowness is not in the drawing. The extracted netlist gives one transistor on each net a source area and perimeter far beyond its diffusion, for example 13.7 um2 and 182 um on X of one coarse cell, whose own diffusion is about 4 um2, and 2512 um2 of source and drain area over the segment against 493 um2 of diffusion drawn. The node records of the extraction show where this comes from. The lump on each net equals that net's metal1 area and perimeter exactly (resist class 2 of the node record), and ext2spice writes it onto the first source terminal of the net. The kit's Magic extraction rules leave the resist classes of ndiff and pdiff commented out, which is the likely reason, but Magic's code was not read. The model then counts the metal1 of every net as a junction, about 18 fF on X of a coarse cell at zero bias, which the silicon does not have. The extraction belongs to signoff and to the kit, neither of which the project changes, so this stands in the pending list as a tool row.

Extracted segment 3 in the macro benches
----------------------------------------

In the CI run of commit 54d4002 every macro bench simulated the extracted segment 3 for the first time, together with the pump at 2.5 times its reference current. The macro still locked at tt, where vctrl settled at 0.541 V and the period came out at 142 ns, because segment 3 is about 1.5 times slower than its schematic. The lock bench printed 81 at tt because its last eight errors spread by 30.6 ps against the 27.7 ps that 0.05 LSB of a 142 ns period allows, although the error stayed within 40 ps of zero from period 10 on.

The benches that were written around a 100 ns period did not survive it. In the locked bench ngspice found no operating point at the deck's first op (transient op failed, timestep too small), so the supply, the preset and the bracket were never read, every replica run gave the same charge, and the bench stopped with no zero after about 50 minutes a corner. The bisection now measures both ends of its bracket first, and a locked run at tt on commit 561b82c stopped after those two runs in 19 minutes of CPU, with the same failed operating point. A sweep of its replica at tt showed that at 0.25 V segment 3 does not reach tap 8 inside the 103 ns window at all, so the replica's window and clock no longer span one calibration event of the slow segment. The loop bench, which clocks its events at 104 ns, found no operating point at ss_cold and saw no rise of cal in its first period. The ratio bench's 130 ns window closed before the last taps of segment 3 arrived at tt and ss_cold. These are open, and they follow the slow extracted segment 3 rather than the benches themselves.

Compact coarse cell drawing
---------------------------

The coarse cell's X devices were spread along both device rows, and the starving transistors sat between unrelated groups, so X carried 27.6 fF of drawn wiring and the chain output 33 fF. Each net's devices are now placed together, X drains left of X's column and X gates right of it, 0.35 um apart (0.25 um failed DRC), and the small devices that have X on the gate alone stand up at their gate tracks, which removed 2.6 um metal1 stubs. A vss gate track runs between the X and chain gate tracks, which had coupled by 4.6 fF. X now extracts at 19.7 fF, n1 at 5.0 fF, the chain output at 27.7 fF and a tap at 41.6 fF, and the segment measures 1144.2 um by 138.2 um. The drawn wiring of X now stands in for part of the MOS load, which was cut from four segment 2 loads to 2.52 um on three fingers, sized on runs with the extraction fault removed (signoff sim of the ratio bench at tt on a scratch copy of the extracted netlist, branch wiring). Those runs give 0.99 to 1.00 of four segment 2 cells at tt, but 1.04 at ss_cold and 0.91 to 0.92 at ff_hot, because the wire capacitance stays fixed while the MOS load moves with the corner. A quarter of the coarse wiring on the segment 2 cells instead, with the full MOS load, gave 0.91 at tt in one run. This is open.

Time step of the macro benches
------------------------------

A settled whole-macro run at tt from the same start was compared at maximum steps of 50, 100 and 200 ps, one period each at codes 3 to 191 of the locked list (code 192 fell outside the run). The pulse widths at 100 ps and 200 ps differed from the 50 ps run by up to 0.33 and 0.41 LSB, and 200 ps with trtol=1 by 0.14 LSB, all at code 191, against the 0.02 LSB that a change of step needs. The differences do not grow steadily with the step, so part of them is the loop settling differently in each run. No step was adopted and the locked bench keeps 50 ps. KLU gave no gain on segment 3 alone, where each time point costs about 24 ms of device evaluation. The segment 3 bench alone runs at 100 ps, which moved its figure by 0.006 LSB against 50 ps, and ends each code one interval after its tap, so it takes 4.6 CPU-minutes at tt instead of 10.

Locked start on the macro itself
--------------------------------

The locked deck's operating point fails whenever vctrl carries an .ic while en is low, with or without the replica, and converges in 8 s at tt without it. A held vctrl also cannot see segment 3's charge, because each precharge kicks vctrl up by about 55 mV and the kick fades within about 10 ns of the launch, so readings at the launch gave +51 mV a period where the real drift was -4 mV. The replica is gone. The bench now reads the supply and the preset from a 20 ps transient, and each try of its bisection runs the whole macro from a fresh operating point with a bench source pulling the filter to the try's value until en has risen, then compares the mean of vctrl over the first and second periods. At tt the tries gave +7.5, -4.5, -1.49 and -0.32 mV of drift at 0.407, 0.567, 0.507 and 0.491 V, and the macro locks at about 0.487 V with a period of about 148 ns. At ss_cold the whole macro deck finds no operating point at its first transient even without an .ic, and dynamic gmin, true gmin, source stepping and the transient operating point all stop with a time step too small. The supply ramp with uic that would avoid the operating point was not tried. This is open, and each try costs about 5 CPU-minutes.

Loop bench at ss_cold
---------------------

With the loop bench's events clocked at 104 ns, segment 3 at ss_cold did not reach tap 8 inside an event at the bench's start 20 mV under the preset, so neither cal nor row rose and the bench gave no figure. The events are now 200 ns apart, and the loop gain at ss_cold is 0.40 a period (signoff sim on commit 4d2e43c).

Reversed detector fault at ss_cold
----------------------------------

The pfd_swap fault reverses the detector's inputs and must fail the loop gain row. In the CI run of commit 0fe1979 the faulty loop bench gave -0.40 a period at tt and -1.13 at ff_hot, both outside the row, but at ss_cold ngspice found no operating point for the faulty deck, so the row became an error and signoff did not count the fault as caught. The clean loop bench finds its operating point at ss_cold. The supply-ramp start mended this (section "Start from a supply ramp").

The fault now aims at the pfd_cp bench, the shortest bench that shows it. Its patch swaps cal and row at the gates of the detector that set up and dn, and the pfd_cp bench's pump gain row asks for at least the 5 uA of the bench's pump reference in charge per ps that cal lags row. The clean detector gives 0.0132, 0.0132 and 0.0135 fC/ps at tt, ss_cold and ff_hot, and the reversed one -0.0132 at tt and ss_cold (signoff sim of pfd_cp on commit a423670 and on a copy with the patch applied, about 0.75 CPU-minutes a corner), against about 5 CPU-minutes a corner for the loop bench.


Transistor count of the coarse cell
-----------------------------------

The time-scaled coarse cell drew every capacitance copy as a device of its own, so it extracted as 63 transistors and segment 3 as 1199 of the macro's 2135. Every whole-macro bench is limited by device evaluation, which took 157 s of a 180 s run of 300 ns at tt. Parallel copies with identical terminals are now one device each, the starving stack is two 4 um x 2 um devices in series with the same current, channel charge and mismatch area as before, and the gate dummies are single fingers. A coarse cell extracts as 25 transistors and segment 3 as 515, and the same 300 ns run took 118 s (branch dummies, commit 05910b0, the lock deck at tt with segment 3 replaced).

The compact cell carries less drawn wiring (X 12.6 fF, n1 2.7 fF and the chain output 17.2 fF, against 19.7, 5.0 and 27.7 fF), and the segment now measures 572.7 um by 142.4 um. With the 2.52 um MOS load of the old drawing the coarse interval fell to 0.78 of four segment 2 cells at tt on the extraction with its junction lumps set back to each device's own diffusion. The load is four segment 2 loads again (4 um x 1 um), which gives 0.998 to 1.004 at tt, 0.970 to 0.973 at ss_cold and 0.990 to 1.000 at ff_hot on that corrected netlist. On signoff's extraction, which keeps the lumps, the ratio bench gives 1.092 to 1.116 at tt, 1.087 to 1.109 at ss_cold and 1.059 to 1.085 at ff_hot, so the extraction fault now adds about 10% at tt instead of 15 to 18%. The tap 0 step fell from 2.99 to 1.74 LSB at tt and from 4.31 to 2.94 LSB at ff_hot, but the seg3 bench's worst step rose from 0.34 to 0.51 LSB at ss_cold. The 3% at ss_cold and the tap 0 step are open.

The first redraw stopped on the script's overlap assertion for the chain track, because the out column landed among the input gates. The out column is now kept clear of them. Tap 0 then extracted 2.3 fF above the other taps, and its extra run is now 40.3 um, which puts every tap within 0.2 fF of the others.

Start from a supply ramp
------------------------

At ss_cold the locked deck's transient operating point failed with every node voltage NaN after gmin stepping, source stepping and the transient operating point, and the loop deck with the reversed detector of the planted fault failed the same way. Both benches now start from a 5 ns supply ramp with uic and take no operating point. The bias is slow to come up from zero. At tt vfine stays near 0.05 V until about 70 ns and is still rising at 200 ns, because the reference node creeps with a time constant of about 40 ns, and a 40 uA boost of the reference for 30 ns overshot and left a tail. Both benches therefore hold en low for the first 340 ns, which costs about 290 s of CPU a run in the locked bench. The loop bench now gives 0.304, 0.414 and 0.326 a period at tt, ss_cold and ff_hot, and with the reversed detector -1.143 at ss_cold, a miss, so the fault is caught at every corner (branch coldstart, commit 5843e92, segment 3 of commit 015c218).

Secant search for the locked vctrl
----------------------------------

The locked vctrl is now found by a secant from the preset over three tries in one transient. Each try drops en, pulls vctrl to the try through the hold source, raises en 10 ns later and opens the hold 0.2 ns after that, and compares the mean of vctrl over two whole periods. A drift read 20 ns after the first and second launch gave -0.002 mV at 0.4875 V and -0.91 mV at 0.4575 V at tt, a slope of the wrong sign, so the one-period reading was dropped. The search's vectors first carried the names d0 and d1, which ngspice resolved to the code pins' node vectors, so the slope check read pin waveforms. They are renamed. The post-processor measures only from the last rise of en.

The start is still not quite locked at tt. From the zero, vctrl falls from 487.5 to 485.5 mV over periods 1 to 9 and the period grows from 113.0 to 115.4 ns, against 0.38 mV at ss_cold. en low clears the code register, so the first period of every try runs code 0 and the second code 128, and the two means are taken over periods whose pump events sit at different times. Reading vctrl at the phi rise of periods 1 and 2 would span one code 128 cycle at the same cost, and has not been run. This is open. The three tries cost about 12 CPU-minutes at tt and the measured run 20 periods at 50 ps, so the bench took 44.9 CPU-minutes at tt and 54.6 at ss_cold on segment 3 of commit 015c218.

Time step of the lock and trim benches
--------------------------------------

The lock bench at a 100 ps step printed 81 at tt because its error wandered. On the same 20-period run at tt the last eight errors spread by 56.3 ps (0.125 LSB) at 100 ps, 37.1 ps at 200 ps and 13.0 ps (0.029 LSB) at 50 ps, and the 50 ps run locked at period 9. At ss_cold a 50 ps run of 16 periods spread by 17.7 ps (0.030 LSB) and locked at period 6. The lock bench now runs 20 periods at 50 ps. A 25 ps run that would show 50 ps itself converged has not been made.

A 200 ps step moved the trim bench's period by 0.4 to 0.7 ns against 100 ps (-12.02% against -12.49% at tt at code 16) and the lock error by up to 0.13 LSB, so neither bench takes it. The trim bench also reads its period before the loop has settled. From the preset at code 16 at tt the period rises from 110.4 ns to 115.6 ns over 15 periods, and the mean of periods 7 to 9 that the bench uses lies 1.0 ns below the settled period at 50 ps, which puts 0.7 to 0.8% of bias on the trimmed and untrimmed errors. A settled figure needs about 15 settling periods a run. This is open. At ss_cold and ff_hot the period at the code of a 27 C trim is now estimated on the line through the corner's own macro runs rather than confirmed in a further run, and the bench prints that the drift is an estimate. At ff_hot the estimate gave 17.05% against the 17.83% that the confirming run gave in CI.

The function bench's disable is now 100 ns and its disable inside a pulse 50 ns. After the supply ramp with en high the first period lasts 2.05 us, because vctrl starts near ground and only the small preset NMOS pulls it up. That period is the largest single cost of the bench and is part of the cold start that the bench shows.

Lock from the supply ramp
-------------------------

With the redrawn segment 3 the whole macro found no operating point at ss_cold in the lock and trim benches as well, so both now start from the same supply ramp with uic and raise en at 340 ns. The preset that the pump reaches in that time is lower than the operating point's, so at tt the error at period 1 is 1.9 ns where it was -0.27 ns. It falls by about 0.7 a period and stays within 0.1 LSB of its end from period 12, but over the last eight of the 20 periods it still moves from 18 ps to -25 ps, more than the 21 ps that a settled run may move, and the bench prints 81 at every corner (CI run of commit 066e6ef). The trim DAC bench shows vfine settling 260 ns after the supply at tt and 306 ns at ff_hot, so part of this tail may be the bias still moving. A longer run or a longer bias start has not been tried. This is open.

The ratio bench's bisection tries now stop once row has risen after the precharge, which gave the same figures at tt as the full 20 ns tries (18.00% and 2.99 LSB on the earlier drawing, commit 1e3b9e0) in less time.

Project extraction of segment 3
-------------------------------

signoff's Magic extraction writes each net's metal1 area and perimeter as the junction of one transistor terminal on that net, up to 449 um2 and 5.57 mm on a vss NMOS, and gives other terminals of the same net zero. The macro benches and the seg3 bench now simulate the project's own netlist instead, in which a short script sets every source and drain junction that is lumped or zero back to the drawn diffusion of the kit's PCell and leaves every other line unchanged. The PCell's diffusion was measured in KLayout. An end diffusion of a device at least 0.3 um wide is 0.34 w in area with a perimeter of 2(w + 0.34), and a diffusion shared by two fingers is 0.38 w, which Magic splits evenly between them. A terminal that agrees with one of these within 0.5% is kept, and any other value stops the script. On the drawing of main 814 junctions agree with Magic's own and 216 are replaced (make layout extract on commit ee5a606). signoff still checks that the netlist matches the schematic and holds Magic's capacitance. The signoff extract command refuses a configuration whose extracted netlist is not built yet, so the Makefile runs it from a copy of the configuration without that key.

The locked bench on the project's extraction gives these figures (signoff sim of the locked bench on commit ee5a606, each corner alone on an idle core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - DNL 3/4, 15/16, 63/64 (LSB)
     - 0.25, 1.78, -0.02
     - 0.29, 0.47, -0.39
     - 0.10, 2.52, -0.05
   * - DNL 127/128, 191/192 (LSB)
     - -0.51, -0.004
     - -0.28, -0.27
     - -1.25, -0.05
   * - duty error (%)
     - 2.39
     - 2.69
     - 2.30
   * - ripple at code 128 (LSB)
     - 1.39
     - 0.28
     - 1.69
   * - CPU of the run (minutes)
     - 25.5
     - 27.9
     - 22.6

The 63/64 and 191/192 carries hold at every corner, so their pending rows are gone. A CI run of branch edges-extraction had measured this bench at 48.7, 53.0 and 43.4 CPU-minutes with every core busy. The runs above took about half of that alone on a core, so the cost of a bench depends as much on how loaded the machine is as on the netlist, and the CPU of the whole CI is measured rather than added up from single runs.

Output stage and segment input stages
-------------------------------------

The output stage of the revised plan was built and sized on branch edges (commit f89ceab and the integration that follows it), and is not yet in main for the reason given at the end of this note. Every cell ends in an inverter pair whose middle node carries the tap inverter, the coarse cell is the time-scaled segment 2 core followed by four segment 2 output stages, and each segment's input passes through a new leaf mbasp_stage whose tap is tap 0.

The first cell of each segment first ran long, for two reasons. With plain inverters the next cell's input stayed high for about 300 ps into the precharge, so the input switch charged the internal node to about 0.5 V, which then drained only through the starving NMOS. The precharge PMOS also kicked X about 25 mV above vdd, and the weak keeper let that decay over about 10 ns in the coarse cell. A cell fired soon after the precharge therefore started from a different state, and the first coarse interval came out 1.15 ns long at tt. The first gate of every output stage is now a NAND with phib, which pulls every cell input low as the precharge starts, a hold PMOS with its gate on the cell input holds X at vdd until the input rises, and the precharge PMOS is 0.15 um wide. On a scratch deck at tt the first coarse interval against the others went from +0.52 ns with the NAND alone to +0.34 ns with the precharge PMOS halved and -0.05 ns with the hold PMOS. The first-step bench then gives +0.011, +0.005 and +0.027 LSB for segment 2 and +0.011, -0.001 and +0.030 LSB for segment 0 at tt, ss_cold and ff_hot (signoff sim of first_step on commit 67105e8, schematic), against 105, 76 and 134 ps before.

The stack of two 4 um x 2 um starving devices carried about 22% more current than the 2 um x 2 um segment 2 device. The coarse cell now uses the segment 2 device itself, with dummy gates on vctrl that keep four segment 2 gate areas on the filter and dummy drains on the internal node. On the schematic with the drawn wiring added, the coarse interval is then 1.037 to 1.040 of four segment 2 cells at tt, 1.005 to 1.008 at ss_cold and 1.076 to 1.081 at ff_hot, with the tap 0 step at -0.061, -0.016 and -0.031 LSB (scratch copy of the ratio bench on commit f89ceab). The spread within a corner is under 0.4%, but the ratio moves by 7% over the corners, so the 0.75% of the budget is not met. Three sizings were tried: the stacked device with a 2.8 um load gave 0.906 to 0.918 at tt and 0.866 to 0.873 at ss_cold, the segment 2 device with the full load 1.121 to 1.124 and 1.079 to 1.083, and the load trimmed to 2.27 um the figures above. The likely remaining cause is the core output, whose edge is four times slower in the coarse cell and drives an unscaled stage. This has not been confirmed.

The output stage adds about 80 ps to a fine cell at tt and 115 ps at ss_cold. A row of the new fine cells gives 500, 376 and 319 ps at trim codes 0, 16 and 31 at tt, 632, 499 and 440 ps at ss_cold, and 384, 276 and 228 ps at ff_hot (scratch deck of the launch, a stage and segment 1 on commit 67105e8). Fitted as a + b/I, the part that does not depend on current is 308 ps at ss_cold against 133 ps at tt, so no fine current inside the trim range reaches the 375 ps that ss_cold needs. Doubling the trim DAC's output mirrors gave 452 ps at code 31, no help. A fine cell with a shorter fixed delay is needed.

Segment 3 was redrawn from the new coarse cell and passes DRC and LVS, with the taps at 34.37 to 34.51 fF and the group wires at 58.18 to 58.38 fF on the project's extraction (signoff run of segment 3, drc, lvs and pex only, on the integration of branch edges). The coarse cell has 56 devices, so segment 3 extracts as 1081 transistors against 515, and the macro has about 2210 against 1451. The ratio bench took over 6 CPU-minutes a corner against 2.3, and the locked bench, which took about 48 CPU-minutes at tt with the old cell on the project's extraction, is expected near 75. A whole CI at that cost is near 550 CPU-minutes, past both the 312 CPU-minutes of the last run and the time left for a run before the work was stopped, so the revision stays on its branch until it is cut down and the loop and CPU work gives the benches their allocations.

Replica shorter than the path it stands for
-------------------------------------------

At code 255 the locked bench's period stretches by 0.7 ns at tt. On a deck of the reset loop with the last coarse cells, the mux tree loaded by the extracted wires and the segment 2 and 0 paths (scratch deck of branch edges-reset, 20 ps step), the replica of four bare muxes took 0.49 ns at tt while the path it stands for took 0.90 ns, 0.20 ns from the chain output to the tap into its 48 fF wire, 0.45 ns through the first mux into the 77 fF group wire and 0.25 ns through the top mux. In lock, row and cal at d[7:4] = 15 and m0 at d = 255 therefore reached the AND about 0.47 ns after the replica end. The named cut was a buffer launch on phib (0.29 to 0.10 ns) and a NAND4 into a NAND2 without the hold buffer (AND, hold and release from 1.13 to 0.59 ns), about 0.8 ns in all. With a replica that copies the tap, group wire and input stage path, which takes 1.30 ns at tt, the dead time is 2.32, 3.99 and 1.56 ns at tt, ss_cold and ff_hot, the offset is within 0.02 ns of half of it at every corner through a set path of a stage and a mux, and m0 and row reach the AND at least 215 ps before the replica end at code 255. Three attempts at tt on that deck: the NAND logic with the bare replica gave a loop of about 1.78 ns but let m0 arrive after the replica end, the tracking replica gave 2.32 ns, and phi on buf_8 with phib on inv_16 gave 2.33 ns. The 1.6 ns at tt needs the segment 3 path from a tap to m3 under about 0.4 ns, with the tap inverter and the mux output buffer sized for their wires, so that the replica copies a faster path. This design sits on branch edges with the output stage and is open.

Kicks on vctrl
--------------

The sources of the kicks on vctrl were separated on scratch decks at tt (branch edges-extract). The pump and detector put under 1 uV on a 3 pF load at phi, and the wiring couples under 0.05 mV an event, so neither matters. The 72 mV kick at phi comes from the precharge, while the input switch is still on and charges the internal node to about 0.55 V, so that the channel and gate-drain charge of each starving stack push about 10 fC into vctrl, about 15% of which is left at the launch. The 4 mV kick of each coarse cell is its own charge sharing and is alike for every cell. In the locked bench at tt on the project's extraction with the old cell (commit 8040649), the mean of vctrl over a coarse cell's interval spread by 1.58 mV from cell to cell and by 1.47 mV from code to code, against 0.25 mV. The coarse cell that fires alongside segment 2 sits 0.9 to 1.3 mV above the others. On a 16-cell chain with four segment 2 cells on one held vctrl, the new cell with its NAND input brings cell 0 to 0.18 mV below the others (0.55 mV with the old cell), so what is left is segment 2's firing. A reset NMOS on the internal node, gated by phi, moved cell 0 from -0.25 to -0.71 mV. The dummy starving drains' gate moved from vss to phi gave -107 mV at the start. A filter MIM of 100 um x 100 um brought the spread to 0.23 mV, but needs about six times the pump current to keep the loop gain, which has not been run on the loop bench. This is open. The locked bench's print of these two spreads is on branch edges, with the chain edges it needs.

Trim DAC start-up
-----------------

The DAC of main settles vfine to 0.1% in 328, 289 and 387 ns and vpreset in 327, 313 and 372 ns after the supply at tt, ss_cold and ff_hot (signoff sim of the trim_dac bench on commit 34d85a3), and three start-up paths on its reference node were dropped, because even with that node held by an ideal source vfine took 209 to 266 ns (scratch decks). Fed by an ideal 10 uA from the first step, the replica diodes on vfine and vpreset alone take 143 to 219 ns on their 0.65 pF and 1.8 pF, so the outputs themselves must be driven harder while the bias starts. The macro benches idle 340 ns with en low, and at 340 ns vctrl still sits 30 mV under its preset at tt, which puts a 1.87 ns error into the first period of the lock run (CI run of commit 4b5abd2).

A second DAC that boosts its outputs during start-up was built on branch helper-dac2 (commit 471cc5d) and is not in main. Legs with three and five times the output fingers and replicas join vfine and vpreset through transmission gates, each at the current density of its output, so that it settles at the same voltage. A 9 um x 9 um MIM to vdd, drained at about 1 uA from the reference mirror, ends the boost after 85 to 94 ns, and two delayed copies of that signal turn off the legs and the timer itself, so that the supply current afterwards equals the operating point's within 0.01% at every corner. Its mirror stacks are four 0.15 um x 2.5 um fingers in series per LSB with cascodes biased from the iref input, and the bits switch their stack gates instead of their drains, which removed the subthreshold leakage of the off switches that made the 2.03% top step at ff_hot. The summing PMOS mirror runs at L = 0.5 um.

.. list-table::
   :header-rows: 1

   * - Figure of the second DAC
     - tt
     - ss_cold
     - ff_hot
   * - vfine settled to 0.1% (ns)
     - 107.7
     - 101.3
     - 94.1
   * - vpreset settled to 0.1% (ns)
     - 94.6
     - 99.2
     - 93.1
   * - largest step (%)
     - 1.901
     - 1.789
     - 1.927
   * - smallest step (%)
     - 1.807
     - 1.644
     - 1.839
   * - fine current at code 16 (uA)
     - 10.097
     - 9.540
     - 10.581
   * - supply with the pump bias (uA)
     - 28.80
     - 27.48
     - 30.15

These are signoff sims of the trim_dac bench on commit 471cc5d, and code 16 at tt moved by -0.08% against the first DAC. Nine sizings and timers were tried on scratch decks before it. Shorter fingers alone gave 207 to 260 ns, boost legs with a 1 um summing mirror 314 to 358 ns, a pull-down pulse on the summing node overshot the outputs, and a timer cap 0.25 um larger or smaller moved the worst case to 121 and 133 ns. vfine still missed 100 ns at tt and ss_cold, by 7.7 and 1.3 ns, because switching the legs off disturbs the outputs by 0.1 to 0.3%, which then recovers at the unboosted rate, and the transmission gates are weak at 1.08 V and -40 C. Its shorter stacks match worse, with a sigma of 0.25 LSB of trim step on the step to code 16 over 30 fixed-seed samples at tt against 0.14 LSB, all of them monotonic.

Two faults kept it out of main. Its cascodes put the iref pin at 0.71, 0.96 and 0.45 V at tt, ss_cold and ff_hot, which leaves a reference source 0.12 V under the 1.08 V supply at ss_cold. And in the trim bench's dead-time block deck at ss_cold, whose operating point starts from the full supply, ngspice failed gmin stepping, source stepping and the transient operating point with "trouble with node iref" (signoff sim of the trim bench at ss_cold on the DAC of commit 471cc5d). With that DAC the macro's filter still took about 100 ns a time constant to reach its preset through the preset switch, so at 160 ns vctrl sat 28 mV under the preset at tt, and the lock bench from 160 ns printed 81 at ss_cold after a first error of 5.1 ns, so the lock bench could not have shortened its idle in any case. The benches keep the first DAC and their 340 ns idle.

Trim DAC range
--------------

The DAC of main sets the fine current to iref x (36 + code) / 52. The NMOS stacks sum into a PMOS diode that carries a quarter of it, and the fine and preset outputs mirror that diode four times at L = 1 um. Its fine current at code 31 less code 0 comes to 58.56%, 58.17% and 58.42% of their mean at tt, ss_cold and ff_hot (signoff sim of the trim_dac bench on commit b5ecf8b), against the 60% that plus and minus 30% need, and the trim_range row stays pending.

The stacks are not the cause. On the operating point at tt, the base and bit stacks carry the same current per finger within 0.4%, and the summing diode's current at code 31 over code 0 is 1.863 against the 1.861 of the ratio. The mirror from that diode to vfine gives 4.042 at code 0 and 3.967 at code 31. vfine, which is the replica's gate, rises from 0.644 to 0.790 V over the codes, so the output's Vds falls by 0.146 V while the diode's own Vds rises by 0.047 V. At L = 1 um that takes 1.9% off the top of the range, and the ratio leaves only 0.2 points above 60% before any loss.

.. list-table::
   :header-rows: 1

   * - DAC, scratch copies of the trim_dac deck
     - Range tt (%)
     - Range ss_cold (%)
     - Range ff_hot (%)
     - Largest step tt (%)
     - vfine settled tt (ns)
     - vfine short at 340 ns, ss_cold (mV)
   * - (36 + code) / 52, L = 1 um, main
     - 58.56
     - 58.17
     - 58.42
     - 1.92
     - 328
     - 0.15
   * - (34.5 + code) / 51, L = 1 um
     - 60.34
     - 59.95
     - 60.20
     - 1.96
     - 338
     -
   * - (34 + code) / 51, L = 1 um
     - 60.96
     - 60.57
     - 60.82
     - 1.96
     - 326
     -
   * - (36 + code) / 52, L = 2 um, widths doubled
     - 59.18
     - 58.93
     - 58.98
     - 1.93
     - 400
     -
   * - (34.5 + code) / 51, L = 2 um, widths kept
     - 60.92
     - 60.70
     - 60.66
     - 1.96
     - 366
     - 0.53
   * - (34.5 + code) / 51, L = 1.5 um, widths 0.75
     - 60.69
     - 60.44
     - 60.45
     - 1.96
     - 345
     - 0.26

The half LSB of the base was a single finger eight devices deep, and the ratio (34 + code) / 51 was dropped because it cut the current at code 31 by 1.0% at ss_cold, where even code 31 leaves the trimmed period long. The DAC with the 2 um mirror and the ratio (34.5 + code) / 51 was built (commit e4246c2) and run. It gave 1.96%, 1.89% and 2.06% for its largest step, and a scratch copy of the trim bench whose dead-time deck has a 1 TOhm shunt on every node gave -3.97% at ss_cold with code 31 on commit 938cec1. But its slower start left vfine 0.53 mV short at ss_cold when the benches raise en at 340 ns, against 0.15 mV, so the first period of the lock bench fell off the first-order trajectory. The lock bench at ss_cold then judged 81 periods on commit 938cec1 and in the CI run of commit 98abe1f, because the fit over the whole run put the settled error 0.06 ns from the last eight periods, and the same fit without the first period comes within 0.03 ns of them. The trim bench at ff_hot chose code 8, whose current is 0.4% under that of code 7 before, and gave -3.99% against -3.24% with code 7 in the CI run of commit f9c5e9e. So that DAC is not in main. The last row's faster start was not run on the macro benches.

Trim bench on block decks
-------------------------

The trim bench ran the whole macro up to three times a corner and once more at 27 C, about 22 CPU-minutes at tt (unchanged script on commit ee5a606, code 18 and -0.52%). It then predicted the locked period from block decks run in the same command, sixteen coarse cells of the extracted segment 3 at the vctrl where four segment 2 cells match the fine row plus the dead time through the reset level with the core's loads, and confirmed the found code in one macro run started from vctrl held at that block lock. The trim search logic on the timed model has since taken the place of that block search (section "Trim search on the model"). That run took 8.3, 13.0 and 12.3 CPU-minutes at tt, ss_cold and ff_hot (signoff sim of the trim bench on branch helper-trim, commit c78d15b).

Its period was still moving by 0.3 to 0.4 ns a period at the end of the run, at every corner. From the pump's preset the old bench read the period at tt 3.4 ns above the settled value and chose code 18 where code 16 is right. The bench therefore takes the settled value of a first-order fit over every whole period after en rises, as lock is judged. On the periods of those runs the fit gives 100.18, 104.27 and 103.52 ns with a fitted gain of 0.18 to 0.21 a period. The fit's settled value from the preset and from the held start at ss_cold differ by 1.1 ns, so the figure carries about 1% of uncertainty from the fit. At ss_cold the code is 31, the top of the range, and the block estimate of segment 3 is off from the macro by about 1.7% at ss_cold and 3.4% at ff_hot, likely because the macro's vctrl sits on a kicked filter where the block decks hold it. This has not been confirmed.

Simulator floor and time step with vctrl held
---------------------------------------------

With vctrl held by a 1 ohm bench source at its locked value, the pulse width at code 128 repeats from period to period within these figures (`python3 benches/step_study.py` on commit ea96010 at tt and db27f4a at ss_cold and ff_hot, eight periods after two to settle).

.. list-table::
   :header-rows: 1

   * - Corner, step, reltol
     - Width sigma (LSB)
     - Width max minus min (LSB)
     - t_cal - t_row max minus min (ps)
     - CPU (minutes)
   * - tt, 50 ps, 1e-3
     - 0.0051
     - 0.0138
     - 2.71
     - 23.6
   * - tt, 50 ps, 1e-4
     - 0.0035
     - 0.0092
     - 5.99
     - 30.9
   * - ss_cold, 50 ps, 1e-3
     - 0.0062
     - 0.0188
     - 0.21
     - 22.1
   * - ff_hot, 50 ps, 1e-3
     - 0.0107
     - 0.0330
     - 4.87
     - 16.5

The floor at the benches' own setting is therefore well below 0.05 LSB at every corner, and the 0.47 LSB that the corners work saw with the loop closed came from the filter node, which integrates every small error of the pump, not from the line. About 2.5 ps of the width scatter at tt is the circuit itself, since widths alternate with the direction of sync.

Against a 25 ps run at tt, the largest change of a single code's pulse width is 0.085 LSB at 50 ps (code 16), 0.17 LSB at 100 ps and 0.26 LSB at 200 ps, each width in its own run's LSB, and t_cal - t_row averages 237 ps at 50 ps against 210 ps at 25 ps. No step above 25 ps stays within the 0.02 LSB that a change needs, so the benches keep 50 ps, whose DNL figures carry up to about 0.1 LSB of numerical error at tt, and the 25 ps run costs 40.3 CPU-minutes where 50 ps costs 23.6. Whether 25 ps has itself converged was not run, and the comparison at ss_cold and ff_hot was not finished (about 190 CPU-minutes). At held vctrl t_cal - t_row also moves with the code, from 180 to 213 ps at tt against 210 ps at code 128, which has not been looked into.

Locked start
------------

The locked start drifted because each try of the secant compared two period means, the first of which held the jump of the first period away from the held start, and so put the zero about 1.5 mV above the lock at tt. vctrl is now read 2 ns before each phi rise, late in the evaluation and before the precharge kick, whose leading edge had made the old reading jump by about 2 mV from period to period. Each try takes the move of that reading over its second period, and after the search the bench settles at code 128 until the move per period times 1.55 LSB/mV times (1 - G)/G with G = 0.3 is under 0.02 LSB, for 16 periods at most, before the eight ripple periods. At tt this settled in 7 periods and the ripple fell from 1.39 to 0.076 LSB, with DNL 127/128 from -0.51 to 0.017 LSB, for 30.3 CPU-minutes against 25.5 (signoff sim of the locked bench on branch helper-settle, commit cd4fc1f). The criterion stopped on a period whose move happened to be small, and the reading still crept by about 0.007 mV a period through the ripple window, so a single move cannot tell this creep from the reading's noise of about 0.005 mV. The 1.55 LSB/mV slope is the tt figure and is used at every corner.

At ss_cold a single move stopped the settling after five periods on a reading that happened to be small, while vctrl still crept by about 0.02 mV a period, and the ripple came to 0.253 LSB. The criterion now takes the mean move of the last two periods and ends no sooner than the third reading. At ss_cold the readings then scattered by 0.03 to 0.08 mV a period and the settling ran to its count of 16, and the ripple fell to 0.195 LSB with DNL 127/128 at -0.31 LSB (signoff sim of the locked bench on commit 61d5beb, and the same figures on ca44730). tt stopped after seven periods as before, with the same figures, and ff_hot after five, with the ripple at 0.135 LSB where the 16-period count had left 0.091. The ripple and 127/128 rows now hold at every corner. The scatter at ss_cold is mostly the truncation error of the default tolerance (section "Truncation tolerance and the closed-loop floor"), so the 0.195 LSB there carries little margin.

Lock judged by a first-order fit
--------------------------------

Judged against the settled value of a first-order fit, the 20-period lock run at tt on the project's extraction came within 0.1 LSB of its settled error from period 13, one period too late for a run that must last the lock period plus eight, and printed 81. ss_cold locked at period 11. At ff_hot the error still fell by 3 to 4 ps a period at the end of the run, a slow tail after the fast settling, and the last eight periods lay up to 0.11 LSB from the fit (signoff sim of the lock bench on commit 34d85a3). With 24 periods the bench locks at period 13, 11 and 14 at tt, ss_cold and ff_hot, with fitted gains of 0.29, 0.41 and 0.27 a period and settled errors of -0.025, -0.001 and 0.26 LSB, for 20.4, 22.6 and 18.5 CPU-minutes (signoff sim of the lock bench on commit fa04bb5). The slow tail at ff_hot is likely the bias, since vpreset there settles to 0.1% only 372 ns after the supply and en rises at 340 ns. This has not been confirmed.

Lock from 100 mV above the preset
---------------------------------

Review finding 11 saw the error of a lock run from 100 mV above the preset fall by about 0.2 ns a period, as if the pump's charge were clipped. It is not the pump. On a scratch deck of the detector and pump alone at tt, with row and cal apart by -4 to +4 ns, the charge into the filter is linear in the skew within 4% over the whole range (29.6, 14.7 and 7.2 mV down and 7.2, 14.2 and 28.2 mV up for 4, 2 and 1 ns), and the up and dn pulses are as long as the skew plus 145 ps. The cause is the delay's own gain. Four segment 2 cells on a held vctrl take 6.42 ns at 0.48 V, 3.31 ns at 0.56 V and 2.60 ns at 0.60 V at tt (scratch deck), so d(t_cal - t_row)/dvctrl is about 66 ps/mV at the lock and 18 ps/mV 100 mV above it, and the gain per period falls from 0.29 to about 0.08 there. A first-order iteration of the pump on that curve from 100 mV above the lock gives an error that falls by 0.28 to 0.32 ns a period for the first eight periods, as seen.

A 48-period run at tt (signoff sim of lock_high in benches/crossings.toml with the deck of commit 780e0a7, project extraction, 32.9 CPU-minutes) starts at -3.19 ns and comes within 0.05 LSB of the mean of its last eight periods (-0.027 ns) from period 26, and no later period leaves it by more than 0.05 LSB. The first-order fit over the whole run does not follow the slow start, puts e_final at +0.068 ns with a fitted gain of 0.11, and so prints 81 because the last eight periods lie about 0.24 LSB from it. The loop does lock, well inside the 80-period row, but not by the plan's first-order definition. A gain that holds up far from the lock (a pump current that grows with the error, or a starving device nearer to weak inversion) would mend it and was not tried. This stays open in the pending list.

Coarse cell as four segment 2 cells
-----------------------------------

With the output stage of the revised plan in every cell, the time-scaled coarse cell of branch edges moved by several percent over the corners. On a scratch chain deck with vctrl from an ideal source at the vctrl where a segment 2 cell is 1562.5 ps, with four segment 2 loads on the coarse cell, it gave 1.110, 1.089 and 1.130 of four segment 2 cells at tt, ss_cold and ff_hot. The cause is the core, not the stages. The coarse cell kept the segment 2 starving NMOS itself, so n1 carried four times the wiring and junctions but one device's channel, and that channel sits in triode before the cell fires and holds a charge that grows with the overdrive. With charge-free current sinks in place of both starving devices the ratio came to 1.004 to 1.013 at tt. Cut at the core output's 50% point, the four output stages differed from four segment 2 stages by only -54, +21 and -34 ps.

Three structures were tried on that deck (branch helper-coarse).

.. list-table::
   :header-rows: 1

   * - Coarse cell
     - Devices
     - tt
     - ss_cold
     - ff_hot
     - First step, tt / ss_cold / ff_hot (ps)
   * - time-scaled core, load 2.27 um, as on branch edges
     - 56
     - 1.0266
     - 1.0165
     - 1.0379
     - -11 / -34 / -14
   * - time-scaled core, MOS capacitor 0.36 um x 2 um on n1, load 2.31 um
     - 57
     - 0.9992
     - 0.9998
     - 0.9968
     - -19 / -40 / -15
   * - four segment 2 cells in series, inner taps kept as loads
     - 72
     - 1.0004
     - 1.0007
     - 1.0003
     - +10 / +3 / +14

The four-cell coarse cell matches by construction at every corner, and its block bench on commit e8633ea (signoff sim of benches/coarse_block.toml, schematic) gives 1.0004, 1.0007 and 1.0004 with the first step within 0.036 LSB. Over 20 fixed-seed samples at tt its sigma over mean is 1.57%, against 2.66% for the mended time-scaled cell and the 1.4% of the coarse_sigma row. It costs segment 3 about 1.45 times the device evaluations a period of the time-scaled cell, so the macro would have 2517 transistors against 1451 today, and it holds only if each drawn copy carries the wiring that the segment 2 cell is given (20% more wiring on X gave 1.032 at every corner). The layout script still draws the old cell, and the fine cell with its output stage reaches no more than 439 ps at ss_cold inside the trim range, where about 375 ps is needed (the output stage is 127 to 138 ps of it). Neither the four-cell segment nor the revised fine cell is in main, for those reasons and for the CI time.

Fine cell delay at ss_cold
--------------------------

The fine cell with the output stage of branch edges, on a scratch row of twelve cells on the trim DAC of main, gives 499, 375, 327 and 318 ps at trim codes 0, 16, 28 and 31 at tt and 628, 496, 446 and 437 ps at ss_cold, where a period of 100 ns needs about 375 ps. Fitted as a + b/I, the part that does not depend on the current is 108 ps at tt and 216 ps at ss_cold, while the part that does grows by only 6%.

.. list-table::
   :header-rows: 1

   * - Phase of the fixed part
     - tt (ps)
     - ss_cold (ps)
   * - input switch and charge into n1
     - -44
     - +17
   * - inverter on X
     - 78
     - 85, and 80 that grows with 1/I
   * - NAND with phib
     - 42
     - 61
   * - second inverter
     - 31
     - 52

The inverter on X is the main cause. At 1.08 V and -40 C its PMOS barely turns on, so its output rises slowly while X falls towards 0.3 V, where the starving device leaves saturation. With an ideal output stage driven by that output, code 28 at ss_cold would still be 386 ps once code 16 at tt is back at 377 ps, while an ideal first gate that switches at once gives 324 to 336 ps. Twenty-three sizings of the switch, the inverter on X, the snap, the keeper, the NAND, the tap inverter and the wiring estimates gave 426 to 482 ps at code 28 once code 16 at tt was retuned. The best committed one, a 2 um NAND pair with a 0.72 um X load (branch helper-fine, commit ab293bd), gives 439 ps at code 28 and 429 ps at code 31 at ss_cold and 376 ps at code 16 at tt, and it moves segment 2's lock by under 2 mV at every corner. About 1.69 times the nominal current would be needed at ss_cold, against the DAC's 1.29. A first gate whose output rises fast at ss_cold, or a wider trim range, is still needed. This is open, and it stands behind the freq_trimmed row at ss_cold with the cell of main as well.

Truncation tolerance and the closed-loop floor
----------------------------------------------

The widths of the whole-macro benches depend more on ngspice's truncation-error tolerance than on the maximum step. At the default trtol of 7 almost every step sits at the maximum, so the step, not the error, sets the accuracy, and at 50 ps the listed widths at tt lie up to 0.087 LSB from a 25 ps run, mostly because the reference row and the fine path switch 30 ps early or late. With trtol 1 the step follows the error at the fast edges. These screens hold vctrl by a source (`python3 benches/step_study.py --screen`, branch helper-step2, commit eb3c5f0, codes 0, 3, 16, 64, 128 and 255).

.. list-table::
   :header-rows: 1

   * - Setting
     - Corner
     - Largest change in own LSB against 25 ps, trtol 7
     - Period change
     - t_cal - t_row mean (ps)
     - CPU (minutes)
   * - 25 ps, trtol 7
     - tt
     - reference
     -
     - 210.4
     - 23.9
   * - 25 ps, trtol 1
     - tt
     - 0.020
     - -0.017%
     - 222.3
     - 25.7
   * - 50 ps, trtol 7, as in the benches
     - tt
     - 0.087
     - -0.002%
     - 236.3
     - 11.8
   * - 50 ps, trtol 7, KLU
     - tt
     - 0.087
     - -0.002%
     - 236.3
     - 13.2
   * - 50 ps, trtol 1
     - tt
     - 0.023
     - -0.038%
     - 254.3
     - 16.0
   * - 100 ps, trtol 1
     - tt
     - 0.031
     - -0.111%
     - 254.7
     - 10.8
   * - 200 ps, trtol 1
     - tt
     - 0.015
     - -0.456%
     - 254.9
     - 8.7
   * - 200 ps, trtol 1, all codes
     - ss_cold
     - 0.082
     - -0.371%
     - 417.4 against 389.8
     - 18.9
   * - 200 ps, trtol 1, all codes
     - ff_hot
     - 0.078
     - -0.673%
     - 297.2 against 239.1
     - 18.0

No setting both saves CPU and stays within 0.02 LSB at every corner, so the benches keep 50 ps at the default trtol. KLU gives the same widths for 11% more CPU, because loading the devices takes 85% of the analysis time. A larger maximum step with trtol 1 shortens the slow coarse ramps, so the period falls by 0.11% at 100 ps and 0.46% at 200 ps, and at ff_hot trtol 1 holds the median step at 47 ps, so a 200 ps limit saves nothing there. A 500 ps maximum with trtol 1 stopped at 440 ns with "timestep too small" on iref (scratch run at tt, commit eb3c5f0). The 25 ps reference itself moves the short codes by 0.020 LSB when trtol is tightened, so it is not settled to the 0.02 LSB that a change of setting needs, and a 12.5 ps run was not made.

The closed loop shows the tolerance more than the held line does. The locked bench at ss_cold at 50 ps and trtol 7 read vctrl moving by 0.03 to 0.08 mV from one period to the next while it settled, so the two-period criterion of the locked start ran to its count of 16 periods, and the ripple at code 128 came to 0.195 LSB (signoff sim on commit 61d5beb, 48.6 CPU-minutes). The same bench with 200 ps and trtol 1 gave 0.045 LSB and a drift of 0.003 mV over the window (a scratch copy of that commit's deck with only the step and trtol changed, 24.1 CPU-minutes, whose settling stopped after two periods), so most of the scatter on the filter node at ss_cold is the integrated truncation error of the default tolerance. 50 ps with trtol 1 costs about 36% more CPU on the screen at tt, and its closed-loop floor was not run.

First pulse after a step into tap 0
-----------------------------------

A step of the code that moved segment 3's first level onto tap 0 from another input (16 to 15, 127 to 3) lengthened the first pulse at the new code. The first-level select lines cross the whole segment and carry about 71 fF of drawn wiring each, and a nor2_1 with an inv_1 behind it drove each line and its complement. The lines settle after phi rises, and tap 0 comes from the launch about 0.5 ns after phib rises, while every other tap comes at least one coarse cell later. On a scratch deck of the whole macro with vctrl held by a source (commit 972cf53, extracted segment 3), the line c0 rose 0.52 ns and its complement fell 0.92 ns after the launch at tt, so the pass gate of tap 0 opened late and the mux output followed it. At ss_cold the same edges came 0.80 and 1.54 ns after the launch, because the precharge lasts only 1.38 ns there.

.. list-table::
   :header-rows: 1

   * - Select drivers, held vctrl deck
     - Corner
     - First pulse at 15 after 16 less held (ns)
     - First pulse at 3 after 127 less held (ns)
   * - nor2_1 and inv_1
     - tt
     - 0.370
     - 0.132
   * - nor2_1 and inv_1
     - ss_cold
     - 0.738
     - 0.334
   * - inv_4 on each line and its complement
     - ss_cold
     - -0.010
     - -0.011

Each line and its complement now has its own inv_4, driven by a nand2_1 and a nor2_1 from the register's two outputs. At ss_cold both settle about 0.6 ns before the launch. The second level and segments 2 and 0 keep their small drivers, because their tap 0 arrives after at least one mux.

The locked bench now steps from 16 to 15 and from 127 to 3 and holds each new code for a second period. With the old drivers it gave 0.97 LSB for the first pulse at 15 less the held one and 0.35 LSB at 3 at tt (signoff sim on commit 972cf53 with the bench of commit ae83780). With the new drivers it gave 0.007, -0.011 and -0.009 LSB at 15 and 0.001, 0.005 and -0.009 LSB at 3 at tt, ss_cold and ff_hot (CI run of commit f9c5e9e). The step from 16 to 15 in its first period still carries the static 15/16 carry, -2.55 LSB at ff_hot, which is pending with the DNL 15/16 row.

Tap 0 behind the launch
-----------------------

Tap 0 of segment 3 leaves its own cell, mbasp_tap0, which phib fires together with the launch. It is the domino cell of segment 2 with a 4.5 um starving device on vctrl, so its tap inverter sees a slow ramp as every coarse tap inverter does, and tap 0 leaves about 0.7 LSB behind the launch's own tap at every corner. The launch still starts the first coarse cell, so no other tap moves.

The 15/16 carry is the interval from tap 0 to tap 1 against the others. Tap 0 was the launch cell's tap, a sharp edge, while tap 1 leaves a tap inverter on the first coarse cell's slow ramp. On a block deck of schematic cells with vctrl held at the trim search's locked estimate, taking a quarter of a segment 2 cell as the LSB, the interval from the launch's tap to the first coarse tap was 0.75, 0.00 and 2.09 LSB longer than the next one at tt, ss_cold and ff_hot. The inv_4 select drivers of repair 47 then shortened every tap 0 code, and the locked bench gave DNL 15/16 of 0.512 LSB at ss_cold on commit 938cec1, against its row of 0.5.

.. list-table::
   :header-rows: 1

   * - Starving width of the tap 0 cell, block deck
     - tt (LSB)
     - ss_cold (LSB)
     - ff_hot (LSB)
   * - 4 um
     - 0.94
     - 0.92
     - 0.88
   * - 4.5 um
     - 0.69
     - 0.69
     - 0.61
   * - 5 um
     - 0.51
     - 0.52
     - 0.40
   * - 8 um
     - -0.05
     - -0.01
     - -0.13

The cell's delay behind the launch's tap holds within 0.08 LSB over the corners at 4.5 um, because it follows vctrl as the coarse cells do. A delay from plain gates would grow at ss_cold, where the carry was smallest. 4.5 um leaves margin both ways at ss_cold, where the carry was 0.51 LSB.

.. list-table::
   :header-rows: 1

   * - Locked bench, signoff sim
     - tt
     - ss_cold
     - ff_hot
   * - DNL 15/16, commit 938cec1 (LSB)
     -
     - 0.512
     -
   * - DNL 15/16, commit 09de89b (LSB)
     - 1.434
     - -0.075
     - 2.284
   * - first pulse at 15 after 16 less held, commit 09de89b (LSB)
     - 0.012
     - -0.011
     - -0.006
   * - first pulse at 3 after 127 less held, commit 09de89b (LSB)
     - 0.008
     - 0.003
     - 0.003

In the extracted macro the cell moved the codes on tap 0 by 0.23 to 0.26 ns at ss_cold, about 0.55 LSB, less than on the block deck. The seg3 bench's worst step fell to 1.05, 0.18 and 1.38 LSB at tt, ss_cold and ff_hot (signoff sim on commit 09de89b). At ss_cold the same locked runs scattered by 0.15 ns in the pulse at code 128 and by 0.5 ns in the period from one period to the next, with and without the cell, and DNL 127/128 and 191/192 came to -0.67 and -0.64 LSB with it and -0.22 and -0.24 LSB without it. Neither pair of codes passes tap 0, the pulse at 192 was the same in both runs to 1 ps, and vctrl at the launches of 191 and 192 agreed within 0.02 mV, so these are read as the closed-loop scatter of section "Truncation tolerance and the closed-loop floor", though no run has separated the two.

Model against the transistors
-----------------------------

The model bench compares the model's pulse widths with a transistor run of the selected path at the vctrl where four segment 2 cells match the fine row on a block deck. The first comparison ran the model with its own loop closed, and gave 1.28 LSB at tt and 1.93 LSB at ff_hot, growing with the code. The model locks 0.61 mV (tt) and 0.78 mV (ff_hot) above the block deck's lock, because its parameters leave segment 2 about 50 ps behind the row at that vctrl, and each coarse interval then came out about 30 ps short. The bench now holds the model's vctrl at the reference's own and prints the model's lock beside it.

The codes from 16 up were then still 0.26 LSB short at tt and 0.88 LSB short at ff_hot, from the first coarse interval alone. The model's core deck ran its first period with vctrl at the supply and stepped it to the lock 2 ns before the measured launch, while the reference steps it back two coarse intervals earlier, at the input of segment 3's second to last cell. The first coarse cell is sensitive to how long its stack has sat at the lock. With the core deck stepping back at the same point, the model bench gave these errors (CI run of commit 7cc831c).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - worst error (LSB)
     - 0.196
     - 0.159
     - 0.252
   * - code 16 (LSB)
     - -0.10
     - -0.08
     - -0.07
   * - code 191 (LSB)
     - 0.20
     - 0.16
     - 0.25

The codes whose segment 2 and segment 0 cells fire late in the period (63, 127 and 191) are the ones left over. The model takes the delays of segments 2 and 0 from a period at code 0, where m3 comes early, and at 105 C those cells are about 17 and 10 ps faster when they fire 70 ns after the precharge. A delay that depends on the time since the precharge is the next term the model needs. This is open.

Trim search on the model
------------------------

The trim bench now runs the trim search logic against the model with the parameters of that corner's block decks, with the target count for 100 ns, and confirms the code in one macro run. The search keeps the fastest code whose period is still at least 100 ns. In the CI run of commit 7cc831c it found code 15 at tt (-1.46%), code 31 at ss_cold (-4.32%) and code 7 at ff_hot (-3.48%). The model's period at the found code was 0.35%, 3.4% and 3.4% short of the macro's settled period, so the search lands on the fast side, by one step at ff_hot. Signoff sims before the last change to the model's core deck had found code 6 at ff_hot (-5.60%). The block search that the model replaced had the same shortfall at ff_hot and chose code 7 there (-3.66% in the CI run of commit 06d6434). At ff_hot and ss_cold the gap between the model and the macro is not explained yet, and a whole-macro period against the model's at a held vctrl is the next comparison to make.

INL of the model
----------------

The model without mismatch gives an endpoint INL of 2.32 LSB at tt, 1.09 LSB at ss_cold and 3.31 LSB at ff_hot over the 256 codes (make sweep on commit 7cc831c). Codes 0 to 15 take tap 0 of segment 3, whose interval to tap 1 is 1.72 LSB long in the model at tt and 2.62 LSB at ff_hot (the DNL 15/16 row), so the endpoint line through code 0 leaves every code from 16 up well above it. With the cell delays of 20 Monte Carlo samples the worst INL is 1.81 to 3.27 LSB at tt against the row's 1.5 LSB (CI run of commit 7cc831c). The coarse delay spread of 2.34% (the coarse_sigma row) adds about 0.5 LSB. The INL row follows the 15/16 carry and the coarse spread, and is open.

