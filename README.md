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

All figures are from the transistor schematic with estimated wire loads, since segment 3 is not drawn yet.

RESULTS_TABLE

Every row of the specification that is not met or not built yet is listed, with its figure and reason, in `signoff/pending`, which CI prints.

## Use

A fresh clone needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool.

```
make sim     # the whole macro at typical from its locked start, with the pulse width of every period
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

CPU_TABLE
