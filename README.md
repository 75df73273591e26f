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
| en | input | high runs the line; low holds the line in precharge, clears pwm and the code register, and presets vctrl |
| d[7:0] | input | duty code, captured at the end of each period and used in the next; change it only after a sync edge |
| t[4:0] | input | frequency trim, 0.70 to 1.30 of the nominal fine current in 1.94% steps |
| pwm | output | pulse of d x T/256 plus a fixed offset |
| sync | output | toggles once a period |

## Results

Segment 3 is drawn and extracted, and every macro bench simulates its extracted netlist. The other blocks are transistor schematics with estimated wire loads. The table gives the figures of the CI run of commit 54d4002 (`.ci/run` on a clean clone, 2026-12-22, 8 cores, with a second job of four simulations on the same machine for the first 45 minutes). A figure in bold misses its limit, and "no figure" means that the bench gave none at that corner. Every such row stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| DNL 3/4, 15/16, 63/64, 127/128, 191/192 (LSB) | within 0.5 | **no figure** | **no figure** | **no figure** | extracted segment 3 |
| duty error, locked (%) | 1.5 | **no figure** | **no figure** | **no figure** | extracted segment 3 |
| pulse width ripple at code 128 (LSB) | 0.2 | **no figure** | **no figure** | **no figure** | extracted segment 3 |
| supply current at code 128 (uA) | 200 (tt) | **no figure** | | | extracted segment 3 |
| duty error, cold start to code steps (%) | 1.0 (tt) | **1.83** | | | extracted segment 3 |
| first period after enable (ns) | 250 | 142 | 186 | 111 | extracted segment 3 |
| lock (periods) | 80 | **81** | **81** | **81** | extracted segment 3 |
| loop gain per period | 0.02 to 1 | 0.31 | **no figure** | 0.26 | extracted segment 3 |
| frequency error, trimmed (%) | within 3 | -0.004 (code 15) | **no figure** | -0.81 (code 8) | schematic segment 3 |
| frequency error, untrimmed (%) | printed | 1.75 | no figure | 19.31 | schematic segment 3 |
| drift of a 27 C trim (%) | printed | -0.004 | no figure | 16.54 | schematic segment 3 |
| segment 3 step through the mux tree (LSB) | 0.5 | **1.14** | **0.62** | **2.25** | extracted segment 3 alone |
| coarse delay sigma over mean, 20 samples (%) | own, 1.4 | **2.5** | | | schematic |
| tap 0 step of segment 3 (LSB) | own, 0.25 (stretch) | 3.51 | 0.79 | 5.49 | extracted segment 3 |
| trim DAC largest step (%) | own, 2 | 1.92 | 1.83 | **2.03** | schematic |

The locked bench gave no figure because ngspice found no operating point at its first op with the extracted segment 3, so its bisection never read the preset or its bracket and stopped with no zero. The lock bench shows that the macro itself locks at tt, with the error within 40 ps of zero from period 10 on, but its last eight errors spread by 30.6 ps against the 27.7 ps that 0.05 LSB allows, so it prints 81. The loop bench saw no rise of cal in its first 104 ns event at ss_cold, and a confirming macro run of the trim search wrote no waveform at ss_cold.

The extracted segment 3 runs about 1.5 times slower than its schematic at the same control voltage, while the loop locks the schematic segment 2 to segment 1. The period of the whole macro is therefore about 142 ns instead of 100 ns, every segment 3 carry takes the difference, and the benches that assume a 100 ns period miss their windows. The extracted netlist carries 27.6 fF of wire on X of each coarse cell and 33 fF on each chain node, and it also gives devices whose source and drain share a net a much larger junction than the schematic (Design notes, section "Segment 3 layout"). The trim bench builds its own decks and includes the schematic segment 3, so its figures come from the schematic.

The corner crossings, review finding 11 and the capture window of the code register were run once outside CI, and are recorded in Corner crossings and review finding 11.

## Layout

![Segment 3](doc/mbasp_seg3.png)

Segment 3 is drawn by `layout/mbasp_seg3.py` from the sizes of the schematic netlists. It has sixteen coarse cells with a dummy at each end, four first-level muxes and a second level above the middle, and tap and group wires of equal length between grounded shields. It measures 1335.5 um by 137.4 um. In the same CI run it passed the kit's KLayout DRC with no violation and matched its schematic in LVS (947 devices and 25 ports), and the extraction gave 4560 fF of wiring. The taps extract at 48.3 to 48.4 fF and the group wires at 76.5 to 76.7 fF.

## Use

A fresh clone needs ngspice 45, xschem, KLayout with its Python module in `$PYTHON_EXE`, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool.

```
make layout  # segment 3's GDS in build/gds
make sim     # the locked bench at typical, with the pulse width of every period
make test    # measurement tests, then signoff run on both configurations at once
```

`signoff` judges every bench at every corner of `signoff/mbasp.limits.toml` and `signoff/mbasp_seg3.limits.toml` against the specification, and checks segment 3's DRC, LVS and extraction. The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: mbasp_cell, mbasp_cell_x4, mbasp_mux4, mbasp_pfd, mbasp_cp, mbasp_trim |
| `layout/` | the KLayout script that draws segment 3 |
| `spice/` | hand-written levels: the four segments, the calibration loop, reset, output and mbasp_core |
| `benches/` | ngspice decks, their post-processors, the trim search, and the configuration of the corner crossings that CI does not run |
| `python/mbasp/`, `tests/` | waveform measurements and their tests |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `doc/` | design review, design notes, corner crossings and the layout picture |

## Benches and CPU time

Every bench runs one ngspice thread a run. `make test` runs the models configuration on three quarters of the cores and the segment 3 configuration on the rest. The whole `.ci/run` of commit 54d4002 took 112 minutes of wall time and 471 minutes of CPU on 8 cores, and a second job of four simulations shared the machine for its first 45 minutes. That is far over the 150 CPU-minutes that a 2-core machine allows, and it stands in `signoff/pending`. The times below are the elapsed times of each single-thread run in that CI run, so the runs of the first 45 minutes read long. Since that run the locked bench checks both ends of its bracket first, which stops a bracket with no zero after two replica runs instead of six (19 CPU-minutes at tt on commit 561b82c).

| Bench | What it runs | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| locked | replica bisection, then 24 whole-macro periods | 52 min | 51 min | 40 min |
| lock | 32 whole-macro periods from enable | 58 min | 74 min | 34 min |
| function | supply ramp, 1 us disable, about 45 periods | 85 min | | |
| trim | block search, then up to four macro runs | 18 min | 1 min | 44 min |
| ratio | segments 2 and 3 at the locked vctrl | 5 min | 6 min | 5 min |
| loop | three calibration events at the macro's period | 4 min | 9 min | 4 min |
| mismatch | 20 samples of two segment 2 and four coarse cells | 4.5 min in all | | |
| trim_dac | 32 operating points and a start-up transient | under 1 min | under 1 min | under 1 min |
| seg3 | segment 3 alone, sixteen codes through the mux tree | 26 min | 25 min | 18 min |
| pfd_swap fault | the loop bench with the detector reversed | 9 min in all, wall | | |
| long_tap_wire fault | the seg3 bench on the faulty layout | 23 min, wall | | |

DRC of segment 3 took 39 s, LVS 5 s and extraction 5 s.
