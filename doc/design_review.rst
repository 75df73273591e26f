Design review
=============

The plan was read before any circuit was drawn, by reviewers who had only the specification and the plan. Each finding below names a failing case that was worked through by hand, the fix that the plan now carries, and the bench or run that covers it. A second reading of the plan added finding 15. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Four segment 2 cells charge the internal node of the starving NMOS four times and one coarse cell once, and the coarse cell carries one fixed delay where four fine cells carry four, so every segment 3 carry is off by about 0.3 LSB.
     - high
     - The coarse cell carries four times every discharged capacitance, with its X load trimmed so that one coarse interval equals four segment 2 cells at the typical lock.
     - ratio bench at every corner, then the five DNL rows of the locked bench. Run here.
   * - 2
     - A 3 ns dead time with a 1.5 ns pulse offset gives a 1.46% duty error at code 3 at ss_cold.
     - high
     - The dead time is held to 1.2 ns at tt and 2 ns at ss_cold, with the pulse offset taken from the same stages.
     - locked bench, duty_error_pct with t_dead_ns and t_off_ns, at every corner. Run here.
   * - 3
     - The launch edge of segment 3 is sharp while every later tap follows a slow coarse ramp, so the step from tap 0 to tap 1 is short by up to 1 LSB.
     - high
     - Every cell output inverter has a regenerative keeper on X, and the launch uses the output pair of a cell.
     - ratio bench, tap0_step_error_lsb with the edge times. Run here.
   * - 4
     - A sync pulse of one dead time a period is missed by a two-flop synchroniser at 100 MHz, so the trim search runs to code 31.
     - high
     - sync toggles once a period, and the search waits 64 periods after each step.
     - sync toggling is checked by the function bench. The trim logic bench is later work.
   * - 5
     - A locked bench started where cal and row coincide is 10 to 25 ps away from the zero of net pump charge, which later reads as ripple.
     - medium
     - The locked start bisects the net pump charge per period with segment 1, segment 2, the detector and the pump in the same deck, then settles 10 periods.
     - locked bench prints every period's pulse width and the bisection's vctrl. The macro itself starts from vpreset, because ngspice finds no operating point with vctrl set (Design notes, section "Bench start at the locked vctrl"). Run here.
   * - 6
     - A transistor function bench over all 256 codes is about 300 periods, far beyond CI.
     - high
     - All 256 codes run on the model, and the transistor function bench keeps about 70 periods with the mode changes.
     - the CPU time of each bench, recorded in the README. Run here.
   * - 7
     - The benches and fault reruns of the first plan do not fit in one hour.
     - medium
     - Faults aim at short benches, the trim search runs on block benches with three whole-macro confirmations, and the lock run is 64 periods.
     - the wall time of the whole CI run, recorded in the README. Run here.
   * - 8
     - The starving gates on vctrl were left out of the filter, so the loop gain falls to 0.04 and lock takes 86 periods.
     - medium
     - The filter counts the twenty starving gates, with a smaller cap_cmim and a larger pump current.
     - loop bench gain at every corner, lock_periods at every corner. Run here.
   * - 9
     - en falling during a pulse leaves pwm high, because only m0 resets it.
     - high
     - en low clears the output at once.
     - function bench drops en during a pulse. Run here.
   * - 10
     - An edge-triggered reset never starts if the line powers up with its end node high.
     - medium
     - The reset loop is level-sensitive, so any state leads to a precharge.
     - function bench powers up with en high. Run here.
   * - 11
     - With vctrl preset high at code 15 in the coarse bits, row lands after phi and lock takes about 85 periods.
     - medium
     - phi waits for row, cal and m0 as well as the replica end.
     - a lock run at code 255 at three corners, outside CI. Not run yet.
   * - 12
     - en raised soon after power-up finds vctrl far from its preset, and the first pulse can be hundreds of ns long.
     - medium
     - vpreset settles the filter within 1 us, and the datasheet asks for en 1 us after the supply and iref.
     - function bench powers up with en high and shows the line starting and locking. Run here.
   * - 13
     - The code register keeps a stale code through a disable, so the first pulse after enable can be 90 ns.
     - medium
     - en low clears the code register, so the first period runs code 0.
     - function bench runs at code 255 before each disable. Run here.
   * - 14
     - A code step inside the capture window of the flip-flops can be taken as 255 or 0.
     - medium
     - d changes only in the window after a sync edge, and the setup and hold times go into the datasheet.
     - a sweep of the d step around phi rising at ss_cold and ff_hot, outside CI. Not run yet.
   * - 15
     - Lock judged against the run's own last eight periods passes a loop of gain 0.03 at period 52, although it reaches 0.1 LSB only at period 99, and passes a loop stuck 1 LSB away.
     - high
     - The locked error is the value of t_cal - t_row at zero net pump charge, from the same bisection as the locked start, and a run whose last eight periods miss it prints 81.
     - lock bench, with the measurement tests for the gain of 0.03 and the stuck loop. Run here.
