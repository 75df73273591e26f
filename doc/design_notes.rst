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

The coarse cell quadruples the precharge PMOS, the snap NMOS, the input drains on X and the drains on the internal node, and carries a MOS load trimmed so that one coarse interval equals four segment 2 cells. With the starving NMOS below the switch the ratio hardly moves with bias (0.867 to 0.869 from 0.45 to 0.55 V before trimming), because the fixed delays are small against the ramp. The load is 5.9 um x 1 um in four fingers.

The fixed delays of the cells do not scale with the load, and they change with the corner, so the ratio that is 1.005 at tt falls to 0.961 at ss_cold (ratio bench, signoff sim at ss_cold). Quadrupling the inverter gates and the keeper drains as well, an accumulation load, and two more stages in the coarse chain path were each tried on a six-cell deck at the three corners, and none brought the spread under 5%. The DNL rows at the corners that this spread breaks stay pending.

The interval of the last coarse cell is 3% short, because its output drives only the replica mux. It ends the period and is never a tap, so it does not enter the linearity.

Step from tap 0 to tap 1
------------------------

The launch is a fine cell whose tap edge is sharp, while the coarse taps rise in about 0.7 ns. A coarse cell starts to discharge when its input passes the threshold of the input switch, well before the 50% point of a slow edge, so every coarse interval after the first starts early and tap 1 - tap 0 comes out about 0.45 LSB longer than tap 2 - tap 1. This lands on the 15/16 carry. It is open.

Bench start at the locked vctrl
-------------------------------

ngspice found no operating point once vctrl carried an .ic while en was low, with the preset gate holding it to vpreset, and it also failed with en high. The locked benches therefore bisect the net pump charge on a replica of segments 1 and 2 with the detector and pump, print the locked vctrl and the locked error, and start the macro from vpreset, which sits within a few mV of the locked vctrl at tt. The 10 settling periods then carry the loop the rest of the way.

Power-up with en high
---------------------

The pump only presets vctrl while en is low, so a supply ramp with en already high left vctrl near ground. No coarse cell fired, the period never ended and pwm stayed high. A flip-flop that kept the preset on until the first period ended did not help, because its power-up state decided the outcome, and three wirings on two flip-flop types each powered up the wrong way. The pump now carries a 0.3 um x 2 um NMOS from vpreset to vctrl with its gate on vfine. It pulls a grounded vctrl up until the coarse cells fire, and near lock its gate sits about 0.24 V above vctrl at tt, below its threshold.

Replica clock in the long runs
------------------------------

The locked start bisects on a replica of the loop inside the same deck. With a free-running replica clock every whole-macro period cost about two minutes of CPU, because the replica forced small time steps throughout. The replica clock now gives two events and then stays low.

Dead time
---------

The first whole-macro runs had a dead time of 2.32 ns against the plan's 1.2 ns, made up of the four-mux replica, the AND, the precharge hold of a delay cell and a launch cell on vfine. The launch cell now runs from vdd, the hold is a buffer and the set path starts at tap 0, which brought the dead time to 2.08 ns and the pulse offset to 0.74 ns at tt in the CI run of commit 7a1bdc8. The longest pulses still come out 1.3 ns short, so the cold-start duty error at tt is 1.36% against 1.0%. It is open.

Replica bisection at ss_cold
----------------------------

The locked and lock benches bracket the locked vctrl 80 mV either side of the preset. At ss_cold the low end is slow enough that segment 2 does not fire inside the 16 ns window of the replica, so the measure of cal fails and ngspice voids the run, and neither bench gave a figure at ss_cold in the CI run of commit 7a1bdc8. The measure belongs on the bench's list of measures that may fail, or the window must grow. It is open.

Slow settling of the whole macro
--------------------------------

The loop bench gives a gain of 0.33 a period at tt, but in the whole macro the error shrinks by only about 20% a period, and after the ten settling periods of the locked bench the pulse width at code 128 still drifts by 0.85 LSB. Segment 3 adds a few mV to vctrl during each period, which the pump removes at the next calibration, so the macro settles where the net charge including segment 3 is zero, 130 to 160 ps away from the replica's zero at tt. Both are open.
