# Waveform measurements

The MBASP benches run the transistor netlist in ngspice and write their waveforms with `wrdata`, after `set wr_singlescale` and `set wr_vecnames`. The package `mbasp` reads those files and measures the DPWM on them, and the four post-processors in `benches/` print the figures that signoff judges. Every figure is measured at half the supply, which each post-processor takes with `--vdd` (1.2 V unless given).

A period starts at a falling edge of `phi` (the launch) and ends at the next one. The code of a period is the value of `d7..d0` at the rising edge of `phi` before its launch. A file that is missing, empty or malformed, a vector that is not in the file and a pulse that a figure needs but does not find all stop the post-processor with a message on stderr and exit status 1. It then prints no figure at all.

## Modules

| module | what it holds |
| --- | --- |
| `waves` | `read_wrdata(path, need=())` checks the file and gives the vectors by bare name, so `pwm` finds `v(pwm)` and `i(vdd)` finds `vdd#branch`. `write_wrdata` writes the same layout. |
| `edges` | `crossings`, `launches`, `pulses`, `codes`, `first_in_periods`, `count_in_periods` and the interval helpers for the time when a signal is high or low. |
| `metrics` | `lsb`, `dnl`, `inl_endpoint`, `duty_error_pct`, `max_abs`, `pp_lsb`, `mean_current_ua`, `first_order_fit`, `lock_by_fit`, `loop_gain` and `period_on_line`. |
| `report` | The `name = value` lines, the table lines and the notes, printed only when the whole measurement succeeded. |
| `model` | `run_model` and `sweep` compile the timed SystemVerilog model in `model/` with a small driver, run it in Icarus from a parameter file of `benches/model_params.py`, and give the locked pulse width of each code, the period and vctrl, and over 256 codes the DNL and the endpoint INL. |
| `junctions` | Sets each lumped or zero source and drain junction of signoff's extracted netlist back to its drawn diffusion, run as `python3 -m mbasp.junctions EXTRACTED OUT` by `make extract`. |

## Post-processors

Each runs in the bench's run folder and reads the file named in the table unless `--file` names another.

| command | vectors | figures |
| --- | --- | --- |
| `post_locked.py [--file locked.txt] [--vdd 1.2]` | `en`, `pwm`, `phi`, `d0`..`d7`, `i(vdd)`, `start`, `end`, `vctrl`, `ripple` | `dnl_3_4`, `dnl_15_16`, `dnl_63_64`, `dnl_127_128`, `dnl_191_192`, `dnl_seg3_max_abs`, `duty_error_pct`, `pw_pp_lsb`, `idd_ua`, `period_ns`, `lsb_ps`, `t_dead_ns`, `t_off_ns`, `vctrl_drift_mv`, `settle_periods`, `settle_leftover_lsb` |
| `post_lock.py [--file lock.txt] [--periods 64] [--vdd 1.2]` | `en`, `phi`, `cal`, `row`, `vctrl` | `lock_periods`, `first_period_ns`, `e_final_ns`, `e_final_lsb`, `fit_gain`, `vctrl_final_v` |
| `post_function.py [--file function.txt] [--lock-after 80] [--vdd 1.2]` | `en`, `pwm`, `phi`, `sync`, `d0`..`d7` | `duty_error_pct`, `sync_errors`, `periods_judged` |
| `post_loop.py [--file loop.txt] [--vdd 1.2]` | `phi`, `cal`, `row` | `e1_ps`, `e2_ps`, `e3_ps`, `gain_per_period` |

The locked bench measures from the last rise of `en`. Its deck settles at code 128 and raises the vector `ripple` just after the phi rise of its last settling period, and the ripple window is the eight periods at code 128 from the next launch, after which the codes 0, 3, 4, 15, 16, 63, 64, 127, 128, 191, 192 and 255 follow in any order. Its pulse widths are the means over the periods of each code. vctrl is read 2 ns before the phi rise of each period, as the deck reads it. `settle_leftover_lsb` is the move of that reading over the last settling period times 1.55 LSB/mV and (1 - G)/G with G = 0.3, the deck's own criterion, and a value of 0.02 LSB or more prints every figure and then a line that begins with `note:`, so that the ripple row judges what the unsettled start leaves. The lock bench fits e(n) = e_final + A r^n to the edge difference of every period and counts lock from the first period from which every later one stays within 0.1 LSB of e_final. It prints 81 for `lock_periods` when the fitted gain 1 - r is under 0.02, when any of the last eight periods lies more than 0.1 LSB from e_final, when the run ends before the lock period plus eight or has fewer periods than `--periods`, when vctrl lies within 0.15 V of either supply in any of the last eight, or when e_final exceeds 0.5 LSB. A run that never leaves 0.1 LSB of its mean has no transient to fit, so its mean is e_final and no gain is printed. The function bench judges the periods of each enable that start after the first `--lock-after` periods and end before the enable falls. A missing or extra pulse in a judged period, and any time longer than 1 ns when `pwm` is high while `en` is low, count as a duty error of 100%.

Table lines follow the figures and carry no `=`, one for each period, the settling periods of the locked bench included.
