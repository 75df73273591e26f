MBASP datasheet
===============

MBASP is an 8-bit digital pulse-width modulator for the power-control peripheral of a microcontroller, delivered as a hard macro on IHP SG13G2. It turns an 8-bit duty code into a 10 MHz pulse in steps of 1/256 of the period, with no fast clock and no counter. A free-running line of forty domino delay cells sets the period and resets itself at the end of each period. The duty code picks one tap in each of three segments of the line, and the selected edge ends the pulse. One delay-locked loop calibrates the four 4-LSB cells of segment 2 against a sixteen-cell 1-LSB reference row, and the sixteen 16-LSB cells of segment 3 follow the same control voltage through a ratioed load. A 5-bit current trim sets the bias of the 1-LSB cells and so the switching frequency, which is trimmed once in production. Every device is sg13_lv at 1.2 V.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, -40 to 105 C
   * - iref
     - input
     - 10 uA reference current, sunk by the macro
   * - en
     - input
     - High runs the line. Low holds the line in precharge, clears pwm and the code register at once, and presets the loop's control voltage. Raise en no sooner than 340 ns after the supply and iref are valid
   * - d[7:0]
     - input
     - Duty code, captured at the end of each period and used in the next
   * - t[4:0]
     - input
     - Frequency trim, static after the production search. The fine current is iref x (36 + code) / 52
   * - pwm
     - output
     - Pulse of d x T/256 plus a fixed offset, T being the period
   * - sync
     - output
     - Toggles once a period, a square wave at half the switching rate

Operation
---------

After en rises the line starts within the first-period time of the results table and the loop locks within the lock time. A code on d takes effect in the period after its capture. The code register captures d at the rising edge of the internal precharge clock, which precedes the sync edge of the same period by the delay given in the timing table. d must therefore change only in the window after a sync edge, and hold until the next one less the setup time.

.. list-table:: Timing of d, from the capture bench on commit 8302d3f (schematic, outside CI)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - setup of d before the capture edge (ps)
     - 78.7
     - 105.6
     - 64.2
   * - hold of d after the capture edge (ps)
     - -78.3
     - -114.2
     - -57.7
   * - sync after the capture edge (ps)
     - 294.8
     - 485.7
     - 207.2

The hold time is negative, so a code that changes with the sync edge or after it is always taken in the next period. The stepping of all eight bits through the capture window gave no code other than the old or the new one at any corner.

Results
-------

The figures come from the CI run of commit 7cc831c (``.ci/run`` on a clean clone, 8 cores) unless the text names another run. Segment 3 is drawn and extracted, and every macro bench simulates the extraction. The other blocks are transistor schematics with estimated wire loads. A figure in bold misses the specification's limit, and each such row is listed under Limitations. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 105 C), with the matching resistor and capacitor corners.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
   * - DNL 3/4 (LSB)
     - within 0.5
     - 0.26
     - 0.27
     - 0.13
     - extracted
   * - DNL 15/16 (LSB)
     - within 0.5
     - **1.42**
     - -0.08
     - **2.30**
     - extracted
   * - DNL 63/64 (LSB)
     - within 0.5
     - 0.00
     - -0.47
     - -0.02
     - extracted
   * - DNL 127/128 (LSB)
     - within 0.5
     - 0.20
     - -0.43
     - -0.14
     - extracted
   * - DNL 191/192 (LSB)
     - within 0.5
     - 0.10
     - -0.32
     - -0.09
     - extracted
   * - duty error, locked (%)
     - 1.5
     - **2.38**
     - **2.80**
     - **2.29**
     - extracted
   * - duty error, cold start and code steps (%)
     - 1.0 (tt)
     - **1.96**
     -
     -
     - extracted
   * - pulse width ripple at code 128, peak to peak (LSB)
     - 0.2
     - 0.027
     - **0.324**
     - 0.090
     - extracted
   * - first period after en rises (ns)
     - 250
     - 122.0
     - 150.6
     - 104.9
     - extracted
   * - lock (periods)
     - 80
     - 14
     - 11
     - 14
     - extracted
   * - loop gain per period
     - 0.02 to 1
     - 0.29
     - 0.42
     - 0.33
     - extracted
   * - frequency error with the code the search finds (%)
     - within 3
     - -1.46 (code 15)
     - **-4.32 (code 31)**
     - **-3.48 (code 7)**
     - extracted
   * - frequency error at code 16 (%)
     - printed
     - 0.43
     - -14.85
     - 20.28
     - model, estimate
   * - drift of a trim made at 27 C (%)
     - printed
     - -1.12
     - -0.94
     - 11.25
     - model, estimate
   * - supply current at code 128 (uA)
     - 200 (tt)
     - 127.3
     - 107.4
     - 174.1
     - extracted
   * - INL over 256 codes, worst of 20 mismatch sets (LSB)
     - 1.5 (tt)
     - **3.27**
     -
     -
     - model
   * - model against transistors, worst pulse width error (LSB)
     - 0.25
     - 0.196
     - 0.159
     - **0.252**
     - model and extracted

The locked bench runs at trim code 16 at every corner, so its period is 100.1 ns at tt, 117.8 ns at ss_cold and 85.4 ns at ff_hot, and its LSB is a 256th of that period. The dead time between the end of the line and the next launch is 2.45, 3.97 and 1.67 ns, and the pulse offset is 1.96, 3.20 and 1.33 ns. The supply current at ss_cold and ff_hot is printed by the same bench and is not a limit there.

Over the 256 codes the timed model gives the pulse width, the DNL and the INL in the figure below, from ``make sweep`` on commit 7cc831c, where the maximum INL is 2.32, 1.09 and 3.31 LSB at tt, ss_cold and ff_hot. The lock transient is that of the lock bench in the CI run of commit 06d6434.

.. image:: model_sweep.png

.. image:: lock.png

Production trim
---------------

The frequency is trimmed once on the tester with the trim search logic (``rtl/mbasp_trim_search.sv``), which can sit on the tester side or in the product's digital block. It times a window of 256 macro periods in cycles of a 50 MHz tester clock and binary-searches t[4:0] from the middle code. The search works as follows.

1. Power the macro, hold en low for at least 340 ns, then raise en.
2. Connect the search's trim[4:0] to t[4:0] and the macro's sync to the search's sync input. sync passes through a two-flop synchroniser, and both of its edges count, so every macro period counts once.
3. Run clk at 50 MHz, hold rst_n low, then release it and keep start low for at least three cycles while the reset synchroniser releases.
4. Set target to 256 x T / 20 ns for the wanted period T, which is 1280 for 100 ns, and raise start for at least one cycle.
5. For each of the five bits, from the top, the search sets the trial bit, waits 64 periods for the loop to settle at the new bias, and counts tester cycles over the next 256 periods. It keeps the bit while the count is at least the target, that is while the period is still at least the wanted one.
6. busy stays high for about 1600 macro periods, 140 to 200 us. When done rises, trim holds the highest code whose period is at least the target period, and the tester writes it to the part's trim storage.

One count is 0.08% of the period, far finer than the trim step of 1.5 to 2.8%. The search keeps the code at or just above the wanted period, so the trimmed period lies between the target and one step below it. A target about 1% low (1268 for 100 ns) centres the error about the wanted period. The self-checking bench of the search runs it against the timed model at tt with a target between each pair of neighbouring codes and finds every code exactly (trim_logic bench, 0 failures), and a reset test leaves no output unknown.

.. list-table:: Ports of the trim search
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - tester clock, 50 MHz
   * - rst_n
     - input
     - asynchronous reset, low active, released through two flops. Reset sets trim to 16 and clears done and busy
   * - start
     - input
     - a rising edge starts a search
   * - sync
     - input
     - the macro's sync output, asynchronous
   * - target[15:0]
     - input
     - tester cycles that 256 periods of the wanted frequency take
   * - trim[4:0]
     - output
     - the code, to the macro's t[4:0]
   * - done, busy
     - output
     - done rises when the search ends, busy is high while it runs

The logic goes through the stock OpenROAD flow of the kit with its slow and fast corners and a 5% derate and is routed with no violation, a worst setup slack of 14.25 ns and a worst hold slack of 0.090 ns (flow bench, CI run of commit 7cc831c).

A trim made at 27 C drifts with temperature and supply by the amounts in the results table, so a part trimmed at room temperature is off by several percent at the ends of the range. The estimates come from the model, whose parameters come from block decks, and not from whole-macro runs.

Limitations
-----------

The rows below miss the specification's limit, with the figures of the CI run of commit f465ca9, and each stands in the project's pending list with its reason.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Figure and cause
   * - DNL 15/16
     - 1.42 LSB at tt and 2.30 at ff_hot. The first interval of segment 3 runs from the sharp launch edge, while every later interval runs from a slow coarse edge.
   * - locked duty error
     - 2.38, 2.80 and 2.29%. The dead time is 2.45 ns at tt and the pulse offset 0.80 of it, where half is wanted.
   * - cold start duty error
     - 1.96% at tt, from the same offset at codes 0 and 1.
   * - ripple at code 128
     - 0.324 LSB at ss_cold, where the pulse scatters by about 0.15 ns from one period to the next at the simulator's tolerance.
   * - trimmed frequency
     - -4.32% at ss_cold with code 31 and -3.48% at ff_hot with code 7. At ss_cold even the fastest code leaves the period long, and at ff_hot the model's period at the found code is 3.4% short of the macro's, so the search picks one code too fast. It also fails at ss, 1.08 V and 105 C, where even code 31 leaves the period long.
   * - trim DAC
     - The range is 58.2 to 58.6% of its middle current against 60%, and the largest step 2.03% at ff_hot against 2%.
   * - segment 3 step
     - 1.05 LSB at tt and 1.38 at ff_hot on segment 3 alone, from the same first interval as DNL 15/16.
   * - coarse delay spread
     - 2.34% sigma over mean at tt against the 1.4% that the plan's INL budget assumed.
   * - INL
     - 3.27 LSB, the worst of 20 mismatch samples on the model at tt, against 1.5. The 15/16 carry leaves every code from 16 up above the endpoint line, and the coarse spread adds to it.
   * - model agreement
     - 0.252 LSB at ff_hot against 0.25. The model takes the delays of segments 2 and 0 from a period where they fire early, and at 105 C they are faster when they fire late.
