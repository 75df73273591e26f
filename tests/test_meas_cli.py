import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mbasp.waves import write_wrdata

BENCHES = Path(__file__).resolve().parent.parent / "benches"
NS = 1e-9
T = 100 * NS
LSB = T / 256
PINS = [f"d{bit}" for bit in range(8)]


def post(script, folder, *arguments):
    done = subprocess.run([sys.executable, str(BENCHES / script), *arguments], cwd=folder,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return done, figures


def code_pins(logic, launch, lengths, sent):
    """d0..d7 holding sent[n] at the phi rise before launch n and moving between that rise and the launch."""
    value = sent[1]
    edges = {bit: [] for bit in range(8)}
    for n in range(len(lengths) - 1):
        following = sent[n + 2] if n + 2 < len(sent) else 0
        for bit in range(8):
            if (value ^ following) >> bit & 1:
                edges[bit].append(launch[n] + lengths[n] - 0.05 * NS)
        value = following
    return {f"d{bit}": logic(edges[bit], high=bool(sent[1] >> bit & 1)) for bit in range(8)}


def phi_edges(launch, lengths):
    """phi falling at every launch and rising 0.1 ns before the next."""
    return [edge for start, length in zip(launch, lengths) for edge in (start, start + length - 0.1 * NS)] + [launch[-1]]


# locked bench: 2 settle periods of 80 ns, 8 ripple periods at 128, then the listed codes
SETTLE = [(128, 20 * NS, 80 * NS)] * 2
RIPPLE = [(128, 0.02), (128, -0.03), (128, 0.05), (128, 0.0), (128, 0.01), (128, -0.01), (128, 0.04), (128, -0.02)]
STEPS = [(0, 0.0), (3, 0.1), (4, 0.15), (3, -0.1), (15, 0.0), (16, -0.2), (15, 0.7), (15, 0.0), (63, 0.0),
         (64, 0.3), (127, 0.0), (128, -0.4), (127, 0.0), (3, 0.5), (3, 0.0), (191, 0.05), (192, 0.0), (255, 0.0)]
T_OFF = 0.1 * NS


def locked_file(folder, logic, record, steps=STEPS, drop_pulse=None, with_vctrl=True, early_try=False, with_en=True,
                settle_slope=0.0, mark=-0.1 * NS, with_mark=True, settle_reads=None):
    """settle_slope is the rise of vctrl in mV a microsecond while it settles, 2 mV a microsecond follow;
    settle_reads instead gives vctrl in mV above 0.5 V at the reading of each settling period, one period each;
    mark is the time of the ripple marker against the first ripple launch, at the phi rise before it unless given."""
    settle = SETTLE if settle_reads is None else [SETTLE[0]] * len(settle_reads)
    plan = settle + [(code, T_OFF + (code + offset) * LSB, T) for code, offset in RIPPLE + steps]
    sent = [code for code, _, _ in plan]
    widths = [width for _, width, _ in plan]
    lengths = [length for _, _, length in plan]
    launch = 10 * NS + np.concatenate([[0.0], np.cumsum(lengths)])
    pwm, start, end = [], [], []
    current_t, current_i = [0.0], [-50e-6]
    for n, width in enumerate(widths):
        if n != drop_pulse:
            pwm += [launch[n] + 0.05 * NS, launch[n] + 0.05 * NS + width]
        start += [launch[n] + 0.3 * NS, launch[n] + lengths[n] - 0.08 * NS]
        end += [launch[n] + 97.3 * NS - (T - lengths[n]), launch[n] + lengths[n] - 0.07 * NS]
        peak = 1e-3 if len(settle) <= n < len(settle) + len(RIPPLE) else 3e-3
        current_t += [launch[n] + 9.5 * NS, launch[n] + 10 * NS, launch[n] + 10.5 * NS]
        current_i += [-50e-6, -50e-6 - peak, -50e-6]
    settled, stop = launch[len(settle)], launch[-1] + 5 * NS
    at_settled = 0.5 + settle_slope * 1e-3 * settled / 1e-6
    vctrl = (np.array([0.0, settled, stop]), np.array([0.5, at_settled, at_settled + 2e-3 * (stop - settled) / 1e-6]))
    if settle_reads is not None:
        # read 2 ns before each phi rise, which comes 0.1 ns before the next launch
        read = launch[1:len(settle) + 1] - 2.1 * NS
        level = 0.5 + np.array(settle_reads) * 1e-3
        vctrl = (np.concatenate([[0.0], read, [stop]]),
                 np.concatenate([[level[0]], level, [level[-1] + 2e-3 * (stop - read[-1]) / 1e-6]]))
    # en rises 4 ns before the first launch; a search try before it has a launch and a pulse of its own
    enable, phi = [6 * NS], phi_edges(launch, lengths)
    if early_try:
        enable = [2 * NS, 4 * NS] + enable
        phi = [3 * NS, 3.5 * NS] + phi
        pwm = [3.05 * NS, 3.2 * NS] + pwm
    signals = {"v(en)": logic(enable), "v(pwm)": logic(pwm), "v(phi)": logic(phi, high=True),
               "v(start)": logic(start), "v(end)": logic(end), "vdd#branch": (np.array(current_t), np.array(current_i)),
               "vctrl": vctrl, "ripple": (np.array([0.0, settled + mark, settled + mark + 1e-15, stop]),
                                          np.array([0.0, 0.0, 1.0, 1.0]))}
    if not with_vctrl:
        del signals["vctrl"]
    if not with_en:
        del signals["v(en)"]
    if not with_mark:
        del signals["ripple"]
    signals.update({f"v({pin})": edges for pin, edges in code_pins(logic, launch, lengths, sent).items()})
    write_wrdata(folder / "locked.txt", record(launch[-1] + 5 * NS, signals))


@pytest.mark.parametrize("early_try", [False, True])
def test_post_locked(tmp_path, logic, record, early_try):
    locked_file(tmp_path, logic, record, early_try=early_try)
    done, figures = post("post_locked.py", tmp_path)
    assert done.returncode == 0, done.stderr
    expected = {"dnl_3_4": 0.15, "dnl_15_16": -0.2, "dnl_63_64": 0.3, "dnl_127_128": -0.4, "dnl_191_192": -0.05,
                "dnl_seg3_max_abs": 0.4, "duty_error_pct": 0.1 + 0.3 * 100 / 256, "pw_pp_lsb": 0.08,
                "idd_ua": 55.0, "period_ns": 100.0, "lsb_ps": 390.625, "t_dead_ns": 3.0, "t_off_ns": 0.1,
                "vctrl_drift_mv": 1.4, "settle_periods": 2, "settle_leftover_lsb": 0.0,
                "first_less_held_16_15": 0.7, "first_less_held_127_3": 0.5, "first_step_16_15": 0.9,
                "first_step_127_3": 0.5}
    assert figures.keys() == expected.keys()
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    table = [line for line in done.stdout.splitlines() if line.startswith("period ")]
    assert len(table) == 2 + len(RIPPLE) + len(STEPS)
    assert table[0].split()[:4] == ["period", "1", "code", "-"]
    assert table[2].split()[:4] == ["period", "3", "code", "128"]
    assert table[-1].split()[3] == "255"
    # vctrl is read 2 ns before phi rises, which the first ripple period does 99.9 ns after its launch at 170 ns
    assert float(table[0].split()[9]) == pytest.approx(500, abs=1e-6)
    assert float(table[2].split()[9]) == pytest.approx(500 + 2 * 97.9e-3, abs=1e-6)


@pytest.mark.parametrize("slope, met", [(0.05, True), (0.075, False), (2.0, False)])
def test_post_locked_settling(tmp_path, logic, record, slope, met):
    # the two settling periods are read 80 ns apart, so 0.05 mV a microsecond moves 0.004 mV a period
    locked_file(tmp_path, logic, record, settle_slope=slope)
    done, figures = post("post_locked.py", tmp_path)
    leftover = slope * 1e-3 * 80 * 1.55 * 0.7 / 0.3
    assert figures["settle_leftover_lsb"] == pytest.approx(leftover, rel=1e-6)
    assert figures["settle_periods"] == 2
    assert figures["vctrl_drift_mv"] == pytest.approx(1.4, abs=1e-6)
    assert len(figures) == 20
    assert done.returncode == 0, done.stderr
    notes = [line for line in done.stdout.splitlines() if line.startswith("note: ")]
    if met:
        assert notes == []
    else:
        assert len(notes) == 1 and notes[0].startswith("note: the start did not settle within 2 periods")


@pytest.mark.parametrize("reads, periods, move_mv", [([0.0, 0.02, 0.021], 3, 0.0105), ([0.0, 0.003], 2, 0.003)])
def test_post_locked_settling_two_moves(tmp_path, logic, record, reads, periods, move_mv):
    # from the third reading on the move is the mean of the last two, so a creep that stalls for one
    # period still counts
    locked_file(tmp_path, logic, record, settle_reads=reads)
    done, figures = post("post_locked.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["settle_periods"] == periods
    assert figures["settle_leftover_lsb"] == pytest.approx(move_mv * 1.55 * 0.7 / 0.3, rel=1e-6)
    notes = [line for line in done.stdout.splitlines() if line.startswith("note: ")]
    assert len(notes) == (1 if move_mv * 1.55 * 0.7 / 0.3 >= 0.02 else 0)


@pytest.mark.parametrize("fault", ["no code 192", "no held period at 3", "no pulse", "no vctrl", "no en", "no file", "no marker",
                                   "marker mid period", "marker after the launch", "marker before the second period"])
def test_post_locked_fails(tmp_path, logic, record, fault):
    if fault == "no vctrl":
        locked_file(tmp_path, logic, record, with_vctrl=False)
    elif fault == "no en":
        locked_file(tmp_path, logic, record, with_en=False)
    elif fault == "no code 192":
        locked_file(tmp_path, logic, record, steps=[step for step in STEPS if step[0] != 192])
    elif fault == "no held period at 3":
        steps = list(STEPS)
        del steps[steps.index((3, 0.0))]
        locked_file(tmp_path, logic, record, steps=steps)
    elif fault == "no pulse":
        locked_file(tmp_path, logic, record, drop_pulse=len(SETTLE) + len(RIPPLE) + 4)
    elif fault == "no marker":
        locked_file(tmp_path, logic, record, with_mark=False)
    elif fault == "marker mid period":
        locked_file(tmp_path, logic, record, mark=-40 * NS)
    elif fault == "marker after the launch":
        locked_file(tmp_path, logic, record, mark=0.3 * NS)
    elif fault == "marker before the second period":
        locked_file(tmp_path, logic, record, mark=-80.1 * NS)
    done, figures = post("post_locked.py", tmp_path)
    assert done.returncode != 0
    assert figures == {}
    assert done.stderr.startswith("post_locked: ")


def lock_file(folder, logic, record, e_final, vctrl=0.5, periods=70):
    # a 200 ns period before the loop settles to 100 ns, and one launch before enable that is not counted
    lengths = [200 * NS] * 30 + [T] * (periods - 30)
    launch = 20 * NS + np.concatenate([[0.0], np.cumsum(lengths)])
    errors = e_final + 4 * 0.8 ** np.arange(1, periods + 1) * LSB
    phi = [1 * NS, 3 * NS] + phi_edges(launch, lengths)
    row, cal = [], []
    for n, error in enumerate(errors):
        row += [launch[n] + 40 * NS, launch[n] + 60 * NS]
        cal += [launch[n] + 40 * NS + error, launch[n] + 61 * NS]
    end = launch[-1] + 5 * NS
    signals = {"en": logic([5 * NS]), "phi": logic(phi, high=True), "row": logic(row), "cal": logic(cal)}
    if vctrl is not None:
        signals["vctrl"] = (np.array([0.0, end]), np.array([vctrl, vctrl]))
    write_wrdata(folder / "lock.txt", record(end, signals))


def test_post_lock(tmp_path, logic, record):
    lock_file(tmp_path, logic, record, 0.05 * NS)
    done, figures = post("post_lock.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == pytest.approx({"lock_periods": 17, "first_period_ns": 214.9, "e_final_ns": 0.05,
                                     "e_final_lsb": 0.128, "fit_gain": 0.2, "vctrl_final_v": 0.5}, abs=1e-4)
    table = [line.split() for line in done.stdout.splitlines() if line.startswith("period ")]
    assert len(table) == 70
    assert table[0][:3] == ["period", "1", "e_ns"]
    assert float(table[0][3]) == pytest.approx(0.05 + 3.2 * 0.390625, abs=1e-6)


def test_post_lock_short_run(tmp_path, logic, record):
    lock_file(tmp_path, logic, record, 0.05 * NS, periods=48)
    done, figures = post("post_lock.py", tmp_path, "--periods", "48")
    assert done.returncode == 0, done.stderr
    assert figures["lock_periods"] == 17
    done, figures = post("post_lock.py", tmp_path, "--periods", "64")
    assert done.returncode == 0, done.stderr
    assert figures["lock_periods"] == 81


def test_post_lock_outside_the_pump_offset(tmp_path, logic, record):
    # the run settles 1.28 LSB from zero, where a working pump leaves no net charge
    lock_file(tmp_path, logic, record, 0.5 * NS)
    done, figures = post("post_lock.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["lock_periods"] == 81


@pytest.mark.parametrize("vctrl", [0.05, 1.15])
def test_post_lock_at_a_rail(tmp_path, logic, record, vctrl):
    lock_file(tmp_path, logic, record, 0.05 * NS, vctrl=vctrl)
    done, figures = post("post_lock.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["lock_periods"] == 81


def test_post_lock_needs_vctrl(tmp_path, logic, record):
    # the lock reference is now the run's own settled error, so vctrl is the input that must be there
    lock_file(tmp_path, logic, record, 0.5 * NS, vctrl=None)
    done, figures = post("post_lock.py", tmp_path)
    assert done.returncode != 0 and figures == {}
    assert "vctrl" in done.stderr


# function bench: enable, two periods to lock, six judged, disable
FUNCTION = [(128, None, T), (128, 0.0, T), (128, 0.2 * NS, T), (64, -0.4 * NS, 80 * NS), (200, 0.1 * NS, T),
            (10, -0.3 * NS, T), (255, 0.0, T), (1, 0.1 * NS, T), (128, None, T)]


def function_file(folder, logic, record, glitch=0.5 * NS, plan=FUNCTION):
    sent = [code for code, _, _ in plan]
    lengths = [length for _, _, length in plan]
    launch = 20 * NS + np.concatenate([[0.0], np.cumsum(lengths)])
    pwm, sync = [], []
    for n, (code, offset, length) in enumerate(plan):
        if offset is not None:
            rise = launch[n] + 0.05 * NS
            pwm += [rise, rise + code / 256 * length + offset]
        sync += [launch[n] + 50 * NS] if n != 4 else [launch[n] + 50 * NS, launch[n] + 60 * NS, launch[n] + 70 * NS]
    disabled = launch[8] + 5 * NS
    pwm += [disabled + 20 * NS, disabled + 20 * NS + glitch]
    signals = {"en": logic([5 * NS, disabled]), "pwm": logic(pwm), "sync": logic(sync),
               "phi": logic([10 * NS] + phi_edges(launch, lengths))}
    signals.update(code_pins(logic, launch, lengths, sent))
    write_wrdata(folder / "function.txt", record(launch[-1] + 5 * NS, signals))


@pytest.mark.parametrize("glitch, worst", [(0.5 * NS, 0.5), (2 * NS, 100.0)])
def test_post_function(tmp_path, logic, record, glitch, worst):
    function_file(tmp_path, logic, record, glitch)
    done, figures = post("post_function.py", tmp_path, "--lock-after", "2")
    assert done.returncode == 0, done.stderr
    assert figures == pytest.approx({"duty_error_pct": worst, "sync_errors": 1, "periods_judged": 6}, abs=1e-6)
    table = [line.split() for line in done.stdout.splitlines() if line.startswith("period ")]
    assert [row[3] for row in table] == [str(k) for k in range(1, 9)]
    assert table[0][-1] == "not_judged" and table[3][-1] == "0.5000"


def test_post_function_counts_a_missing_pulse(tmp_path, logic, record):
    plan = list(FUNCTION)
    plan[6] = (255, None, T)
    function_file(tmp_path, logic, record, plan=plan)
    done, figures = post("post_function.py", tmp_path, "--lock-after", "2")
    assert done.returncode == 0, done.stderr
    assert figures["duty_error_pct"] == 100.0


def loop_file(folder, logic, record, errors):
    launch = 10 * NS + T * np.arange(4)
    row = [edge for start in launch[:3] for edge in (start + 40 * NS, start + 60 * NS)]
    cal = [edge for start, error in zip(launch, errors) for edge in (start + 40 * NS + error, start + 61 * NS)]
    signals = {"phi": logic(phi_edges(launch, [T] * 3), high=True), "row": logic(row), "cal": logic(cal)}
    write_wrdata(folder / "loop.txt", record(launch[-1] + 5 * NS, signals))


def test_post_loop(tmp_path, logic, record):
    loop_file(tmp_path, logic, record, [40e-12, 30e-12, 22e-12])
    done, figures = post("post_loop.py", tmp_path, "--file", str(tmp_path / "loop.txt"))
    assert done.returncode == 0, done.stderr
    assert figures == pytest.approx({"e1_ps": 40, "e2_ps": 30, "e3_ps": 22, "gain_per_period": 0.2}, abs=1e-6)


def test_post_loop_fails_on_garbled_file(tmp_path):
    (tmp_path / "loop.txt").write_text("time v(phi) v(cal) v(row)\n0 1.2 0 0\n1e-9 0.6 0 zero\n")
    done, figures = post("post_loop.py", tmp_path)
    assert done.returncode != 0 and figures == {}
    assert "zero" in done.stderr
