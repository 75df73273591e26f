Design review
=============

The plan was read before any circuit was drawn, by reviewers who had only the specification and the plan. Each finding below names a failing case that was worked through by hand, the fix that the plan now carries, and the bench or run that covers it. A second reading of the plan added finding 15. Findings 16 to 25 come from a review of the first whole-macro run and its figures, and were fixed or left open as the table says. Findings 26 to 30 come from a second review of the plan after segment 3 was drawn and the corners were run, repairs 31 to 38 from the figures of that run, repairs 39 to 46 from the review of the loop and the CI time, repair 47 from a step of the code onto tap 0, finding 48 from the trim DAC's range, and repair 49 from the 15/16 carry at ss_cold. No limit of the specification was eased for any of them.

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
     - a 32-period lock run at code 255 from 100 mV above the preset at tt, ss_cold and ff_hot, outside CI. No corner locked, and the error fell by 75 to 110 ps a period, so the slow lock is still there and the finding is open (Corner crossings and review finding 11, section "Review finding 11").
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
     - the capture bench steps all eight bits from 127 to 128 over 350 ps either side of phi rising in 25 ps steps, outside CI (Corner crossings and review finding 11, section "Capture window").
   * - 15
     - Lock judged against the run's own last eight periods passes a loop of gain 0.03 at period 52, although it reaches 0.1 LSB only at period 99, and passes a loop stuck 1 LSB away.
     - high
     - The locked error is the value of t_cal - t_row at zero net pump charge, from the same bisection as the locked start, and a run whose last eight periods miss it prints 81.
     - lock bench, with the measurement tests for the gain of 0.03 and the stuck loop. Run here.
   * - 16
     - One coarse interval over four segment 2 cells is 1.005 at tt, 0.961 at ss_cold and 1.054 at ff_hot, because the coarse cell scales only the ramp capacitance and counts the fixed delay once where four segment 2 cells count it four times, which puts 0.87 to 0.93 LSB on every carry at ff_hot.
     - high
     - The coarse cell is a time-scaled copy of the segment 2 cell, with a stack of four segment 2 starving NMOS and three dummy copies of every device on each node. The worst interval on the schematic was 1.24% off at tt, 1.26% at ss_cold and 2.35% at ff_hot. On the drawn segment, redrawn with merged copies, the interval without the extraction fault is 0.998 to 1.004 of four segment 2 cells at tt, 0.970 to 0.973 at ss_cold and 0.990 to 1.000 at ff_hot, so ss_cold stays open.
     - ratio bench at every corner (Design notes, section "Coarse ratio").
   * - 17
     - Tap 0 of segment 3 is a sharp launch edge while every later tap follows a slow coarse edge, so tap 1 - tap 0 is 0.45 LSB long at tt, and tap 0 of segments 2 and 0 is a mux input rather than a cell's tap.
     - high
     - Open after five launch variants on a chain deck (Design notes, section "Step from tap 0 to tap 1").
     - ratio bench tap0_step_error_lsb, seg3 bench and dnl_15_16 at every corner.
   * - 18
     - The dead time of 2.08 ns and offset of 0.74 ns make the pulses at codes 254 and 255 1.3 ns short, so the cold-start duty error at tt is 1.36%.
     - high
     - The output is set from phib rising and phiraw comes from an or3_2, which puts the offset at 0.44 of the dead time. The dead time of 2.07 ns at tt and 3.30 ns at ss_cold is open (Design notes, section "Dead time").
     - locked bench t_dead_ns and t_off_ns, function bench at tt.
   * - 19
     - The locked bench starts from vpreset and settles ten periods, so the 0.85 LSB of pulse-width drift at code 128 is settling, not ripple.
     - high
     - The bench starts from a supply ramp with uic and finds the locked vctrl by a secant of three tries on the whole macro, so segment 3's load and charge are in it. A bench source holds the filter at each try until en has risen and then opens. Every corner now gives a figure, but vctrl still moves by 1.4 mV at tt and 3.0 mV at ff_hot over the ripple periods, so this stays open (Design notes, sections "Start from a supply ramp" and "Secant search for the locked vctrl").
     - locked bench prints the pulse width and vctrl of every period at every corner.
   * - 20
     - Lock judged against the replica's zero prints 81 although the macro settles, because the replica leaves out segment 3's charge.
     - high
     - Lock is judged against the run's own last eight periods. A run whose last eight periods spread by more than 0.05 LSB, or whose vctrl lies within 0.15 V of a rail, prints 81, so finding 15's cases still fail. The run is 20 periods long at a 50 ps step, because at 100 ps the error wandered by 0.125 LSB (Design notes, section "Time step of the lock and trim benches").
     - lock bench at every corner, with the measurement tests for the gain of 0.03 and the stuck loop.
   * - 21
     - At ss_cold the replica bisection's low end leaves segment 2 silent inside its 16 ns window, and the failed measure voids the locked and lock runs.
     - medium
     - The bisection integrates the pump charge over a whole period and measures no edge. The whole macro then found no operating point at ss_cold, so the locked, lock, loop and trim benches now start from a supply ramp with uic.
     - locked, lock, loop and trim benches at ss_cold.
   * - 22
     - The loop bench leaves segment 3 off vctrl and prints 0.33 a period where the macro settles at about 0.2.
     - medium
     - The loop bench clocks its events at the macro's period with segment 3 firing on vctrl. With the time-scaled coarse cell the gain fell to 0.09 at tt, and the pump now carries 2.5 times its reference current (Design notes, section "Loop gain with the time-scaled coarse cell").
     - loop bench at every corner.
   * - 23
     - The trim search sees the fine row only, so the trimmed error is 3.03% at ss_cold and -6.56% at ff_hot.
     - high
     - The search scales the row time by the macro's own period at that corner, and refines its code along the line through two confirmed macro periods (Design notes, section "Trim search").
     - trim bench at every corner.
   * - 24
     - CI took 66 minutes and 381 CPU-minutes on 8 cores, past the 120-minute limit on a 2-core machine.
     - high
     - The coarse cell draws its parallel copies as one device, which cut a whole-macro time point by a third (Design notes, section "Transistor count of the coarse cell"). The trim bench estimates the 27 C drift from runs already made, and the function bench idles for less. Larger steps failed their comparisons (Design notes, sections "Time step of the macro benches" and "Time step of the lock and trim benches"), and the lock bench moved to 50 ps. The whole CI is still over 150 CPU-minutes, so this stays open with the CPU time recorded in the README.
     - the CPU time of every bench and of the whole CI run, recorded in the README.
   * - 25
     - A starving NMOS of 4 um2 spreads a coarse delay by 2 to 3% (sigma), which puts the worst endpoint INL of 20 sets near 1.6 to 1.8 LSB.
     - high
     - Open. The spread comes as much from the inverter thresholds as from the starving device (Design notes, section "Mismatch of the coarse delay").
     - mismatch bench, 20 fixed seeds at tt.
   * - 26
     - The new input stages lengthen the dead time and the m0 path, and the duty budget had no margin: a dead time of 2.0 ns with the offset 0.15 ns off its half gives 1.15% at code 0 against the 1.0% function row, and 3.0 ns at ss_cold gives 1.65% against 1.5%.
     - high
     - The dead time is held to 1.6 ns at tt and 2.6 ns at ss_cold with the stages inside, the offset to half the dead time within 0.1 ns, and m0 to 200 ps before the replica end at code 255.
     - locked bench t_dead_ns and t_off_ns at every corner, function bench at tt. Repair 34.
   * - 27
     - The carry errors summed to 0.71 LSB (ratio 1%, first intervals 0.25 and 0.1, vctrl 0.5 mV). An input stage on segment 2 but not on segment 1 shifts the lock by one stage delay. Fixed wiring on X does not scale with the devices, so the ratio was 0.970 at ss_cold even with the time-scaled core.
     - high
     - A carry budget of 0.37 LSB (ratio within 0.75%, first intervals 0.1 and 0.05 LSB, vctrl 0.25 mV). Segment 1 gets the same input stage as segment 2. Wire and device capacitance of each scaled node are matched to four times segment 2's each on its own.
     - ratio bench and first-step bench at every corner, then the five DNL rows. Repairs 31 and 32.
   * - 28
     - At 1.55 LSB of pulse width per mV and a loop gain of 0.3, a start that passes at 0.05 mV a period still moves 0.11 mV (0.17 LSB) over the eight ripple periods. The simulator scatters vctrl by about 0.3 mV a period at reltol 1e-3.
     - high
     - The locked start settles until the drift predicted over the window is under 0.02 LSB, and the simulator's own scatter of the pulse width is shown well below 0.05 LSB with vctrl held.
     - locked bench vctrl and pulse width of every period, held-vctrl scatter run. Repairs 40 and 41.
   * - 29
     - A pump that delivers nothing leaves the error flat at the preset, and a first-order fit then reports lock from the first period.
     - high
     - A run also prints 81 when the settled error exceeds 0.5 LSB, and it lasts the lock period plus eight at the design's own gain.
     - lock measurement tests and the lock bench at every corner. Repair 42.
   * - 30
     - About 205 whole-macro periods at 60 s of CPU each, plus 55 CPU-minutes of block benches and faults, is over the 150 CPU-minutes of a 2-core machine before the added stages make a period dearer.
     - high
     - Each bench gets a measured CPU allocation summing under 150 CPU-minutes, faults run on the shortest bench that shows them, and a larger step is adopted only after a comparison with vctrl held against a 25 ps run.
     - the CPU time of every bench and of the whole CI in the README. Repairs 44 and 46.
   * - 31
     - Every coarse chain edge is about four times slower than the launch, because the time-scaled cell scales its chain output too, so the first coarse interval is 0.7 to 1.9 LSB long over the corners.
     - high
     - Every cell ends in an output stage that drives the next cell and the tap inverter, and the coarse cell is the time-scaled core followed by four segment 2 output stages. Built on branch edges, where the tap 0 step is -0.061, -0.016 and -0.031 LSB on the schematic, but the coarse ratio moves by 7% over the corners and the added devices cost about 1.5 times the CPU of a macro period, so it is not in main (Design notes, section "Output stage and segment input stages"). Open.
     - ratio bench and seg3 bench at every corner.
   * - 32
     - Tap 0 of segments 2 and 0 is the mux input rather than a cell's tap inverter, so their first steps are 105, 76 and 134 ps long.
     - high
     - Each segment's input passes through one output stage, whose tap inverter gives tap 0. On branch edges the first steps are within 0.03 LSB at every corner on the schematic. Open in main.
     - first-step bench at every corner, on branch edges.
   * - 33
     - signoff's extraction writes each net's metal1 as the junction of one transistor, which slows the extracted coarse cell by about 10% at tt.
     - high
     - The project's extraction, in which a tested script sets every lumped or zero junction back to its PCell diffusion, is what every macro bench and the seg3 bench simulate. The 63/64 and 191/192 carries then hold at every corner (Design notes, section "Project extraction of segment 3"). signoff's own extraction still writes the lumps, which stays a tool row.
     - junction tests in the measurement tests, the ratio, seg3 and locked benches at every corner.
   * - 34
     - The dead time is 2.46, 4.01 and 1.67 ns with the offset at 0.74 of it, and at code 255 the period stretches by 0.7 ns at tt, because the replica is shorter than the tap and mux path it stands for.
     - high
     - On branch edges the replica copies that path and the set path is a stage and a mux, which gives an offset within 0.02 ns of half the dead time and 215 ps of m0 margin at every corner, but a dead time of 2.32 ns at tt and 3.99 ns at ss_cold (Design notes, section "Replica shorter than the path it stands for"). Open.
     - locked bench t_dead_ns and t_off_ns, function bench at tt.
   * - 35
     - The coarse cells see vctrl differently, and the cell that fires alongside segment 2 sees 0.9 to 1.3 mV more, against the 0.25 mV of the carry budget.
     - medium
     - The sources are the precharge charge of the starving stacks and segment 2's firing (Design notes, section "Kicks on vctrl"). A larger filter capacitor with a stronger pump was sized but not run on the loop bench. Open.
     - locked bench vctrl spread from cell to cell and from code to code, on branch edges.
   * - 36
     - Code 16 gives -11.7% at tt, and the search runs out of range at ss_cold.
     - high
     - On branch edges the trim DAC's fine replica is 0.35 um and code 16 comes within 0.6% of the target fine delay at tt, with every step between 1.56% and 1.93% at the three corners. The fine cell with its output stage cannot reach the ss_cold delay inside the range (Design notes, section "Output stage and segment input stages"). Open.
     - trim_dac bench and trim bench at every corner.
   * - 37
     - A coarse delay spreads by 2.34% (sigma over mean), against 1.4%.
     - high
     - Not yet sized. With sharp input edges the starving stack and the inverter on X are what is left. Open.
     - mismatch bench, 20 fixed seeds at tt.
   * - 38
     - The pfd_cp deck loaded the typical libraries itself, so its slow and fast runs were typical runs, and four decks named a fixed kit path.
     - medium
     - Every deck takes its models from signoff's header and its kit paths from PDK_ROOT.
     - pfd_cp bench at every corner.
   * - 39
     - vfine rises with a 40 ns time constant and is still moving 200 ns after the supply, so every macro bench idles 340 ns with en low and a lock run may still see the bias move.
     - high
     - A second DAC with shorter cascoded stacks, gate-switched bits and a self-timed boost of vfine and vpreset settled them in 94 to 108 ns and brought the top step at ff_hot to 1.93%, but it put the iref pin 0.12 V under the supply at ss_cold and its operating point failed in the trim bench's block deck there, so it stays on branch helper-dac2. The filter's own preset takes about 100 ns a time constant, so the lock bench needs its 340 ns idle with either DAC (Design notes, section "Trim DAC start-up"). Open.
     - trim_dac bench vfine_settle_ns and vpreset_settle_ns at every corner.
   * - 40
     - vctrl scatters by about 0.3 mV a period at reltol 1e-3, 0.47 LSB of pulse width at code 128, more than the ripple row.
     - high
     - With vctrl held by a source, the pulse width at code 128 repeats within 0.014, 0.019 and 0.033 LSB at tt, ss_cold and ff_hot at the benches' 50 ps and reltol 1e-3, so the benches keep that setting and the closed-loop scatter is the filter node's (Design notes, section "Simulator floor and time step with vctrl held").
     - step study outside CI, benches/step_study.py.
   * - 41
     - The locked start reads its drift on tries that begin at code 0 and starts the measured run at once, so vctrl moved by 2.79 mV over the ripple window at tt.
     - high
     - vctrl is read 2 ns before each phi rise, each try of the search takes the move over its second period, and the bench settles at code 128 until the predicted drift over the ripple window, from the mean move of the last two periods, is under 0.02 LSB, printing vctrl and the pulse width of every period (Design notes, sections "Locked start" and "Truncation tolerance and the closed-loop floor").
     - locked bench settle_periods, vctrl and pulse width of every period.
   * - 42
     - Lock was judged against the mean of the last eight periods, which a dead pump or a slow loop can satisfy.
     - high
     - Lock is the first period within 0.1 LSB of the settled value of a first-order fit, with 81 for a fitted gain under 0.02, a spread over 0.1 LSB in the last eight periods, a run shorter than the lock period plus eight, vctrl near a rail, or a settled error over 0.5 LSB. The lock bench now runs 24 periods. The pfd_cp bench's offset_ps is the pump's static offset.
     - lock measurement tests (gain 0.03, gain 0.015, stuck, dead at mid-range, scatter, slow drift), lock bench and pfd_cp bench at every corner.
   * - 43
     - A 32-period lock run at code 255 from 100 mV above the preset locked at no corner.
     - medium
     - The pump is linear to 4 ns of skew, and the slow start is the delay's gain, which falls from 66 to about 18 ps/mV of t_cal - t_row 100 mV above the lock. A 48-period run at tt settles from period 26 but prints 81, because the first-order fit over the whole run does not follow the slow start (Design notes, section "Lock from 100 mV above the preset"). A gain that holds up far from the lock was not tried. Open.
     - lock_high in benches/crossings.toml at tt, outside CI, and review_finding_11 in the pending list.
   * - 44
     - The trim bench ran up to three macro runs a corner and read a period that was still moving.
     - high
     - The search runs on block decks (fine row, segment 3 at the block lock, dead time through the reset level) and one macro run a corner confirms the code, its settled period taken from a first-order fit. The untrimmed error and the drift of a 27 C trim are printed as estimates from block decks.
     - trim bench at every corner.
   * - 45
     - The step comparisons ran with the loop closed, so each run settled differently and no step could be adopted.
     - high
     - With vctrl held, 50, 100 and 200 ps move a single code's width by up to 0.085, 0.17 and 0.26 LSB against 25 ps at tt. With trtol 1, 200 ps came within 0.015 LSB at tt but moved widths by 0.082 and 0.078 LSB at ss_cold and ff_hot and the period by up to 0.67%, and KLU gave the same widths for 11% more CPU, so no setting is adopted and the 50 ps step's error stands in the pending list (Design notes, section "Truncation tolerance and the closed-loop floor"). Open.
     - step study outside CI, benches/step_study.py.
   * - 46
     - About 312 CPU-minutes a CI run against the 150 that a 2-core machine allows.
     - high
     - The trim bench runs one macro run a corner, which took 11.5 to 16.2 CPU-minutes against about 24, and the reversed detector fault now fails the pump gain row of the pfd_cp bench, about 1 CPU-minute a corner against about 5 on the loop bench. No step, tolerance or solver and no shorter idle could be adopted, and the whole CI took 321.4 CPU-minutes on 8 cores (CI run of commit ba4fd31). Open.
     - the CPU time of every bench and of the whole CI in the README.
   * - 47
     - A step onto segment 3's tap 0 lengthened the next pulse by 0.74 ns at ss_cold, because the long select lines settled late.
     - high
     - An inv_4 drives each first-level select line and its complement.
     - locked bench tap0_entry rows.
   * - 48
     - The trim DAC's range was 58.2 to 58.6% of its middle against 60%, because vfine's swing compressed the summing PMOS mirror.
     - medium
     - Open. A 2 um mirror with the ratio (34.5 + code) / 51 met it but slowed the start-up and broke lock at ss_cold.
     - trim_dac bench trim_range row, pending.
   * - 49
     - The stronger select drivers shortened every tap 0 code, and DNL 15/16 at ss_cold reached 0.51 LSB.
     - medium
     - Tap 0 leaves its own cell starved by vctrl, about 0.7 LSB behind the launch.
     - locked bench dnl_15_16_ss_cold row.
