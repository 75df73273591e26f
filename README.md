# MBASP

MBASP is an 8-bit self-calibrated segmented digital pulse-width modulator, a hard macro for the power-control peripheral of a microcontroller on IHP SG13G2. It turns an 8-bit duty code into a 10 MHz pulse in 390.6 ps steps with no fast clock and no counter. A free-running line of forty domino delay cells sets the period and resets itself at the end of each period. One delay-locked loop calibrates the four 4-LSB cells of segment 2 against a sixteen-cell reference row, and the sixteen 16-LSB cells of segment 3 follow the same control voltage. Each coarse cell of segment 3 is a time-scaled copy of a segment 2 cell, with the same currents and four times the capacitance on every node, so that its waveforms are those of four segment 2 cells at every corner. A 5-bit current trim sets the fine cell bias and so the frequency. Every device is sg13_lv at 1.2 V.

```
  iref ─► TRIM DAC ──vfine───────────────┬───────────────────────┐
 t[4:0]     │ vpreset, icp               │                       │
            ▼                            ▼                       ▼
  en ─► RESET ─start─► SEG3 16 x 16 LSB ─tap0..15─► MUX TREE ─m3─┬─► SEG2 4 x 4 LSB ─► MUX ─m2─► SEG0 4 x 1 LSB ─► MUX ─m0─► OUT ─► pwm, sync
         ▲      │ phi, phib to every cell and mux      (d[7:4])   │       │ cal           (d[3:2])                (d[1:0])
         │      └──────────────────────────────────────────────── │       ▼
         └── AND(end through a mux replica, row, cal, m0)         └─► SEG1 16 x 1 LSB ─row─► PFD ─► PUMP ─► vctrl ─► SEG2, SEG3
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 105 C |
| iref | input | 10 uA reference current, sunk by the macro |
| en | input | high runs the line; low holds the line in precharge, clears pwm and the code register, and presets vctrl. Raise en no sooner than 340 ns after the supply is up, as every macro bench does. With en high from power-up the first period is far longer than the start-up row allows, because vctrl is preset only while en is low |
| d[7:0] | input | duty code, captured at the end of each period and used in the next; change it only after a sync edge |
| t[4:0] | input | frequency trim, a fine current of iref x (36 + code) / 52, 0.70 to 1.28 of its value at code 16 at tt, in steps of 1.92% of 10 uA |
| pwm | output | pulse of d x T/256 plus a fixed offset |
| sync | output | toggles once a period |

## Results

Segment 3 is drawn and extracted, and every macro bench simulates the project's extraction of it. The other blocks are transistor schematics with estimated wire loads. The table gives the figures of the CI run of commit 7cc831c (`.ci/run` on a clean clone, 2026-12-25, 8 cores), which ended SIGNOFF OPEN for both configurations, except the one row whose run the text below names. A figure in bold misses its limit, and every such row stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| DNL 3/4 (LSB) | within 0.5 | 0.26 | 0.27 | 0.13 | extracted segment 3 |
| DNL 15/16 (LSB) | within 0.5 | **1.42** | -0.08 | **2.30** | extracted segment 3 |
| DNL 15/16 at ss_cold (LSB) | own, within 0.5 | | -0.08 | | extracted segment 3 |
| DNL 63/64 (LSB) | within 0.5 | 0.00 | -0.47 | -0.02 | extracted segment 3 |
| DNL 127/128 (LSB) | within 0.5 | 0.20 | -0.43 | -0.14 | extracted segment 3 |
| DNL 191/192 (LSB) | within 0.5 | 0.10 | -0.32 | -0.09 | extracted segment 3 |
| first pulse at 15 after 16 less the held pulse (LSB) | own, within 0.5 | 0.020 | 0.009 | 0.019 | extracted segment 3 |
| step from 16 to 15 in its first period less one LSB (LSB) | own, within 0.5 | **-1.43** | 0.04 | **-2.30** | extracted segment 3 |
| first pulse at 3 after 127 less the held pulse (LSB) | own, within 0.5 | 0.010 | 0.003 | -0.004 | extracted segment 3 |
| duty error, locked (%) | 1.5 | **2.38** | **2.80** | **2.29** | extracted segment 3 |
| pulse width ripple at code 128 (LSB) | 0.2 | 0.027 | **0.324** | 0.090 | extracted segment 3 |
| supply current at code 128 (uA) | 200 (tt) | 127.3 | | | extracted segment 3 |
| duty error, cold start to code steps (%) | 1.0 (tt) | **1.96** | | | extracted segment 3 |
| first period after enable (ns) | 250 | 122.0 | 150.6 | 104.8 | extracted segment 3 |
| lock, t_cal - t_row within 0.1 LSB of its settled value (periods) | 80 | 14 | 11 | 14 | extracted segment 3 |
| loop gain per period | 0.02 to 1 | 0.29 | 0.42 | 0.33 | extracted segment 3 |
| pump charge per ps of skew (fC/ps) | own, 0.005 | 0.0132 | 0.0132 | 0.0135 | schematic |
| frequency error with the code of the trim search (%) | within 3 | -1.46 (code 15) | **-4.32 (code 31)** | **-3.48 (code 7)** | extracted segment 3 |
| frequency error at code 16 (%) | printed | 0.43 (estimate) | -14.85 (estimate) | 20.28 (estimate) | model |
| drift of a 27 C trim (%) | printed | -1.12 (estimate) | -0.94 (estimate) | 11.25 (estimate) | model |
| model against transistors, worst pulse width error at ten codes (LSB) | 0.25 | 0.196 | 0.159 | **0.252** | model and extracted segment 3 |
| INL over 256 codes, worst of 20 mismatch samples (LSB) | 1.5 (tt) | **3.27** | | | model |
| trim search against the model, wrong codes | 0 | 0 | | | logic and model |
| trim search outputs unknown after reset | 0 | 0 | | | logic |
| trim search flow, routing, DRC and antenna violations | 0 | 0 | | | stock flow |
| trim search flow, worst setup slack, slow and fast (ns) | 0 or more | 14.25 | | | stock flow |
| trim search flow, worst hold slack, slow and fast (ns) | 0 or more | 0.090 | | | stock flow |
| segment 3 step through the mux tree (LSB) | 0.5 | **1.05** | 0.18 | **1.38** | extracted segment 3 alone |
| coarse delay sigma over mean, 20 samples (%) | own, 1.4 | **2.34** | | | schematic |
| coarse interval over four segment 2 cells (%) | own, 1.0 (stretch) | 0.39 | 2.97 | 0.96 | extracted segment 3 |
| tap 0 step of segment 3 (LSB) | own, 0.25 (stretch) | 0.91 | -0.06 | 1.85 | extracted segment 3 |
| trim DAC range, code 31 less code 0 over their mean (%) | 60 | **58.56** | **58.17** | **58.42** | schematic |
| trim DAC largest step (%) | own, 2 | 1.92 | 1.83 | **2.03** | schematic |
| vfine settled to 0.1% after the supply (ns) | plan, 100 | **328** | **289** | **387** | schematic |

The locked bench starts from a supply ramp, finds its locked vctrl by a secant on the whole macro with segment 3's load and charge, and settles at code 128 until the drift left over the ripple window is under 0.02 LSB before it measures. The bench also steps from 16 to 15 and from 127 to 3, which move segment 3's first level onto tap 0, and compares the first pulse at the new code with the held one. The 15/16 carry is the sharp launch edge against the slow coarse edges, of which the tap 0 cell, fired with the launch and starved by vctrl, takes about 0.7 LSB. At ss_cold the pulse at code 128 scatters by 0.15 ns and the period by 0.5 ns from one period to the next, at the benches' truncation tolerance, so the ripple misses there. Lock is judged against the settled value of a first-order fit over the run.

The timed model in `model/` takes every cell delay against its bias, each mux input, the reset path, the pulse offset and the loop gain from block decks at the same corner (`benches/model_params.py`), and closes the loop itself. The model bench compares it with a transistor run of the selected path at a held vctrl, with the model held at the same vctrl. Its codes whose segment 2 and segment 0 cells fire late miss by 0.25 LSB at ff_hot, because the model takes those delays from a period where they fire early. The inl bench runs the same block decks under each Monte Carlo sample and the model over 256 codes. Its INL follows the 15/16 carry, which leaves every code from 16 up about 1.7 LSB above the endpoint line in the model at tt, and the coarse delay spread. The trim bench runs the trim search logic on the model with that corner's parameters and the count for 100 ns, and confirms the code in one macro run. The model's period at the found code was 0.35%, 3.4% and 3.4% short of the macro at tt, ss_cold and ff_hot. At ss_cold even code 31 leaves the period long. The trimmed frequency also fails at ss, 1.08 V and 105 C, where even code 31 leaves the period long, but no bench of the project runs that condition. The untrimmed error and the drift of a 27 C trim are model estimates. The trim DAC's range misses by 1.4 to 1.8 points, and a wider DAC that met it slowed the bias start-up enough to break the lock row at ss_cold (Design notes, section "Trim DAC range"). The vfine start-up row comes from a signoff sim of the trim_dac bench on commit 34d85a3. The reversed detector fails the pump gain row and the inverted compare of the search fails its bench. The long tap wire and the extra coarse load cannot be caught while the segment 3 row and the INL row fail without them.

The cells of the revised plan, with an output stage in every cell and a coarse cell of four segment 2 cells in series, a trim DAC whose outputs settle in about 100 ns, and the study of the simulator's step and tolerance, were built on branches and are recorded in Design notes with their figures, each with the reason it is not in main. The corner crossings, review finding 11 and the capture window of the code register were run outside CI and are recorded in Corner crossings and review finding 11 and in Design notes.

## Layout

![Segment 3](doc/mbasp_seg3.png)

Segment 3 is drawn by `layout/mbasp_seg3.py` from the sizes of the schematic netlists. It has sixteen coarse cells with a dummy at each end, four first-level muxes and a second level above the middle, and tap and group wires of equal length between grounded shields. Each coarse cell draws parallel copies as one device and places the devices of a net together, so a coarse cell extracts as 25 transistors and X carries 12.6 fF of drawn wiring. The segment measures 572.7 um by 142.4 um. A `signoff run` of segment 3 on the branch that redrew it (commit 05910b0) passed DRC and LVS and gave 2395.2 fF of wiring, with the taps at 29.44 to 29.61 fF and the group wires at 41.47 to 41.66 fF.

The extraction that signoff runs writes the metal1 area and perimeter of each net as the junction of one transistor terminal on that net, which slowed the extracted coarse cell by about 10% at tt. `make extract` therefore builds the project's own netlist from signoff's extraction, with every lumped or zero junction set back to the drawn diffusion of the kit's PCell by `python/mbasp/junctions.py`, and every bench simulates that netlist through the cell's `extracted` key. signoff's own extraction still writes the lumps, which stands in `signoff/pending` as a tool row (Design notes, section "Project extraction of segment 3").

## Use

A fresh clone needs ngspice 45, xschem, KLayout with its Python module in `$PYTHON_EXE`, Magic and Netgen, Icarus Verilog 13 or later, Yosys and OpenROAD with the stock OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. The plots in `doc/` also need matplotlib.

```
make layout  # segment 3's GDS in build/gds, and its extracted netlist in build/pex
make sim     # the locked bench at typical, with the pulse width of every period
make sweep   # the model over 256 codes at the three corners, and its plot
make test    # measurement tests, then signoff run on both configurations at once
```

`signoff` judges every bench at every corner of `signoff/mbasp.limits.toml` and `signoff/mbasp_seg3.limits.toml` against the specification, and checks segment 3's DRC, LVS and extraction. The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: mbasp_cell, mbasp_cell_x4, mbasp_tap0, mbasp_mux4, mbasp_pfd, mbasp_cp, mbasp_trim |
| `layout/` | the KLayout script that draws segment 3 |
| `spice/` | hand-written levels: the four segments, the calibration loop, reset, output and mbasp_core |
| `benches/` | ngspice decks, their post-processors, the trim search, and the corner crossings and the time step study that CI does not run |
| `model/` | the timed real-number SystemVerilog model of the macro |
| `rtl/`, `tb/` | the trim search, its bench around the model and its reset test |
| `flow/` | the stock OpenROAD flow settings for the trim search |
| `python/mbasp/`, `tests/` | waveform measurements, the model runner and their tests |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `doc/` | datasheet, design review, design notes, corner crossings and the plots |

## Benches and CPU time

Every bench runs one ngspice thread a run. `make test` runs the models configuration on three quarters of the cores and the segment 3 configuration on the rest. The whole `.ci/run` of commit 7cc831c took 79.2 minutes of wall time and 393.5 minutes of CPU (user time) on 8 cores, against 66.2 and 385 minutes for commit 06d6434 before the model, the logic and their benches. That is over the 150 CPU-minutes that a 2-core machine allows, and it stands in `signoff/pending`. The table gives each run's CPU time in minutes. The locked, lock, function, loop and trim rows come from ngspice's total analysis time in the CI run of commit 7cc831c (for trim, its macro run alone), the model and inl rows from the CPU time that those benches print in the same run, and the trim_logic and flow rows from signoff sims on the tree of that commit. The other rows come from the CI run of commit ba4fd31, from the times of the run folders.

| Bench | What it runs | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| locked | supply ramp, three search tries, settling at code 128 for 3 to 16 periods, then 23 whole-macro periods at 50 ps | 37.4 | 46.2 | 30.1 |
| lock | supply ramp, then 24 whole-macro periods from enable at 50 ps | 26.0 | 28.3 | 23.0 |
| function | supply ramp, 100 ns disable, about 25 periods | 23.1 | | |
| trim | the model's block decks, the trim search on the model, then one macro run of ten periods at 100 ps (macro run only) | 7.9 | 7.6 | 8.4 |
| model | the selected path at a held vctrl through ten codes, the model's block decks and the model | 8.9 | 11.8 | 7.8 |
| inl | the model's block decks under each of 20 samples, and the model over 256 codes | 35.0 in all | | |
| ratio | segments 2 and 3 at the locked vctrl | 2.0 | 3.0 | 2.3 |
| loop | supply ramp, then three calibration events of 200 ns | 4.1 | 4.1 | 4.2 |
| mismatch | 20 samples of two segment 2 and four coarse cells | 2.9 in all | | |
| pfd_cp | detector and pump, currents, charge against skew and offset | 0.8 | 0.8 | 1.0 |
| trim_dac | 32 operating points and a 500 ns start-up transient | under 0.1 | under 0.1 | under 0.1 |
| trim_logic | the search against the model for 32 targets, and the reset test, in Icarus | 0.4 | | |
| flow | the stock OpenROAD flow of the trim search, with its DRC | 2.4 | | |
| seg3 | segment 3 alone, sixteen codes through the mux tree | 3.5 | 3.3 | 2.6 |
| pfd_swap fault | the pfd_cp bench with cal and row swapped at the detector | 1.0 | 0.9 | 1.0 |
| long_tap_wire fault | the seg3 bench with one tap wire drawn long | 3.3 | 3.4 | 2.6 |

The coarse_load fault rebuilds the layout and reruns the inl bench's 20 samples, and the search_compare fault reruns the trim_logic bench. The three faults of the models configuration took 17.4 minutes of wall time together in the CI run of commit 7cc831c. The time step study, the corner crossings and the lock run of review finding 11 run outside CI.

In the same CI run segment 3 passed DRC with no violation in 12 s, matched its schematic in LVS in 7 s, and was extracted in 7 s.
