# MBASP

MBASP is an 8-bit self-calibrated segmented digital pulse-width modulator, a hard macro for the power-control peripheral of a microcontroller on IHP SG13G2. It turns an 8-bit duty code into a 10 MHz pulse in 390.6 ps steps with no fast clock and no counter. A free-running line of forty domino delay cells sets the period and resets itself at the end of each period. One delay-locked loop calibrates the four 4-LSB cells of segment 2 against a sixteen-cell reference row, and the sixteen 16-LSB cells of segment 3 follow the same control voltage through a ratioed load. A 5-bit current trim sets the fine cell bias and so the frequency. Every device is sg13_lv at 1.2 V.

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

All figures are from the transistor schematic with estimated wire loads, since segment 3 is not drawn yet. The table gives the figures of the CI run of commit 7a1bdc8 (`.ci/run` on a clean clone, 2026-12-22, 8 cores). A figure in bold misses its limit and stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DNL 3/4 (LSB) | within 0.5 | 0.27 | no figure | 0.15 |
| DNL 15/16 (LSB) | within 0.5 | **1.30** | no figure | **2.25** |
| DNL 63/64 (LSB) | within 0.5 | 0.18 | no figure | **0.93** |
| DNL 127/128 (LSB) | within 0.5 | 0.12 | no figure | **0.87** |
| DNL 191/192 (LSB) | within 0.5 | 0.20 | no figure | **0.91** |
| duty error, locked (%) | 1.5 | 1.06 | no figure | 1.25 |
| duty error, cold start to code steps (%) | 1.0 (tt) | **1.36** | | |
| pulse width ripple at code 128 (LSB) | 0.2 | **0.85** | no figure | 0.07 |
| supply current at code 128 (uA) | 200 (tt) | 148 | | |
| first period after enable (ns) | 250 | 92 | no figure | 87 |
| lock (periods) | 80 | **81** | no figure | **81** |
| loop gain per period | 0.02 to 1 | 0.33 | 0.43 | 0.28 |
| frequency error, trimmed (%) | within 3 | 1.30 | **3.03** | **-6.56** |
| frequency error, untrimmed (%) | printed | 1.30 | -12.89 | 12.30 |
| drift of a 27 C trim (%) | printed | 1.30 | 3.03 | 5.09 |
| dead time (ns) | plan 1.2 at tt | 2.08 | no figure | 1.42 |
| coarse interval over four segment 2 cells, worst error (%) | own, 1 (stretch) | 1.45 | 3.96 | 5.45 |
| trim DAC largest step (%) | own, 2 | 1.92 | 1.83 | **2.03** |

The DNL at the segment 3 carries follows the coarse ratio, which is 1.005 at tt and moves by 4 to 5% at the slow and fast corners, and the 15/16 carry also carries the step from tap 0 to tap 1 (Design notes, section "Step from tap 0 to tap 1"). The lock rows print 81 because the locked error from the replica bisection leaves out the charge that segment 3 puts on vctrl during a period, so the macro settles 130 to 160 ps away from it at tt. The locked and lock benches gave no figure at ss_cold, because their replica bisection measures cal at the low end of its bracket, where segment 2 does not fire inside its 16 ns window, and the failed measure voids the run. The trimmed frequency misses at the corners because the block search sees the fine row only, and the coarse ratio error moves the period by the same 4 to 5%.

Every row of the specification that is not met or not built yet is listed, with its figure and reason, in `signoff/pending`, which CI prints.

## Use

A fresh clone needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool.

```
make sim     # the locked bench at typical, with the pulse width of every period
make test    # measurement tests, then signoff run signoff/mbasp.toml
```

`signoff` judges every bench at every corner of `signoff/mbasp.limits.toml` against the specification. The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: mbasp_cell, mbasp_cell_x4, mbasp_mux4, mbasp_pfd, mbasp_cp, mbasp_trim |
| `spice/` | hand-written levels: the four segments, the calibration loop, reset, output and mbasp_core |
| `benches/` | ngspice decks, their post-processors and the trim search |
| `python/mbasp/`, `tests/` | waveform measurements and their tests |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review and design notes |

## Benches and CPU time

Every bench runs one ngspice thread a run, and signoff runs eight at a time on the CI machine. One whole-macro period costs about 60 s of CPU at tt with 50 ps steps. The CPU time of each run below is from the same CI run. The whole `.ci/run` took 66 minutes of wall time and 381 minutes of CPU on 8 cores.

| Bench | What it runs | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| locked | replica bisection, 31 whole-macro periods | 39 min | 48 min | 36 min |
| lock | replica bisection, 64 whole-macro periods | 52 min | 59 min | 50 min |
| function | supply ramp, 1 us disable, about 60 periods | 41 min | | |
| trim | block search at two temperatures, up to three 10-period macro runs | 5 min | 16 min | 18 min |
| ratio | segments 2 and 3 at the locked vctrl | 1 min | 2 min | 1 min |
| loop | three calibration events | under 1 min | under 1 min | under 1 min |
| trim_dac | 32 operating points and a start-up transient | under 1 min | under 1 min | under 1 min |
