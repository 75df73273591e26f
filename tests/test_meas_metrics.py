import numpy as np
import pytest

from mbasp import MeasureError
from mbasp.metrics import (NOT_LOCKED, dnl, duty_error_pct, inl_endpoint, lock_against_settled, lock_periods, loop_gain, lsb, max_abs,
                           mean_current_ua, period_on_line, pp_lsb)

NS = 1e-9
T = 100 * NS
LSB = T / 256


def test_lsb_and_dnl():
    assert lsb(T) == pytest.approx(0.390625 * NS)
    assert dnl(10 * LSB, 11.3 * LSB, LSB) == pytest.approx(0.3)
    assert dnl(11.3 * LSB, 10 * LSB, LSB) == pytest.approx(-2.3)


def test_inl_endpoint():
    codes = np.arange(256)
    bow = 0.5 * np.sin(np.pi * codes / 255)
    widths = 0.2 * NS + 1.01 * LSB * (codes + bow)
    inl = inl_endpoint(widths)
    assert np.allclose(inl, bow, atol=1e-9)
    sparse = [0, 64, 128, 255]
    assert np.allclose(inl_endpoint(widths[sparse], sparse), bow[sparse], atol=1e-9)
    with pytest.raises(MeasureError):
        inl_endpoint([1.0, 2.0], [3, 3])


def test_duty_error():
    assert duty_error_pct(50.5 * NS, T, 128) == pytest.approx(0.5)
    assert duty_error_pct(49.5 * NS, T, 128) == pytest.approx(0.5)
    assert duty_error_pct(26 * NS, T, 64) == pytest.approx(1.0)
    assert np.allclose(duty_error_pct([26 * NS, 50 * NS], T, [64, 128]), [1.0, 0.0])


@pytest.mark.parametrize("values", [[0.2, -0.4], [-0.4, 0.2], [0.4, -0.2], [-0.2, 0.4]])
def test_max_abs_either_order(values):
    assert max_abs(values) == pytest.approx(0.4)


def test_max_abs_empty_raises():
    with pytest.raises(MeasureError):
        max_abs([])


def test_pp_lsb():
    widths = 50 * NS + LSB * np.array([0.02, -0.03, 0.05, 0.0])
    assert pp_lsb(widths, LSB) == pytest.approx(0.08)


def test_mean_current():
    # 50 uA drawn, plus a 1 mA triangle of 1 ns base at 10 ns into each 100 ns period
    t = [0.0]
    i = [-50e-6]
    for n in range(3):
        t += [n * T + 9.5 * NS, n * T + 10 * NS, n * T + 10.5 * NS]
        i += [-50e-6, -1.05e-3, -50e-6]
    t += [3 * T + 7 * NS]
    i += [-50e-6]
    assert mean_current_ua(t, i, 0.0, 3 * T) == pytest.approx(55.0)
    assert mean_current_ua(t, i, 5 * NS, T + 5 * NS) == pytest.approx(55.0)
    # a window that cuts the triangle in half keeps half its charge
    assert mean_current_ua(t, i, 10 * NS, T) == pytest.approx(50 + 2.5 * T / (T - 10 * NS))
    with pytest.raises(MeasureError):
        mean_current_ua(t, i, 0.0, 4 * T)


def settling(amplitude, ratio, count=64, floor=0.0):
    e_final = 0.7 * NS
    n = np.arange(1, count + 1)
    return e_final, e_final + (floor + amplitude * ratio**n) * LSB


def test_lock_slow_loop_is_not_locked():
    # gain 0.03 from a 2 LSB preset, the old definition with e_final from the run's own end gave 52
    e_final, errors = settling(2, 0.97)
    assert lock_periods(errors, e_final, LSB) == NOT_LOCKED == 81


def test_lock_with_constant_error_is_not_locked():
    e_final, errors = settling(3, 0.5, floor=1.0)
    assert lock_periods(errors, e_final, LSB) == 81


def test_lock_fast_loop():
    e_final, errors = settling(4, 0.8)
    assert lock_periods(errors, e_final, LSB) == 17
    assert lock_periods(-errors + 2 * e_final, e_final, LSB) == 17
    assert lock_periods(errors, e_final, 2 * LSB) == 14


def test_lock_needs_every_later_period():
    e_final, errors = settling(4, 0.8)
    errors[39] = e_final + 0.15 * LSB
    assert lock_periods(errors, e_final, LSB) == 41
    errors[39] = np.nan
    assert lock_periods(errors, e_final, LSB) == 41


def test_lock_short_or_late_run():
    e_final, errors = settling(4, 0.8, count=63)
    assert lock_periods(errors, e_final, LSB) == 81
    e_final, errors = settling(4, 0.8, count=80)
    errors[-8] = e_final - 0.2 * LSB
    assert lock_periods(errors, e_final, LSB) == 81
    errors[-8] = e_final
    errors[-9] = e_final - 0.2 * LSB
    assert lock_periods(errors, e_final, LSB) == 73


def test_loop_gain():
    assert loop_gain(40.0, 30.0, 22.0) == pytest.approx(0.2)
    assert loop_gain(-40.0, -30.0, -22.0) == pytest.approx(0.2)
    assert loop_gain(40.0, 0.0, 0.0) == pytest.approx(1.0)
    assert loop_gain(40.0, -20.0, 10.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        loop_gain(30.0, 30.0, 20.0)


def test_settled_lock_fast_loop():
    e_final, errors = settling(4, 0.8, count=48)
    vctrl = np.full(48, 0.5)
    locked, settled = lock_against_settled(errors, LSB, vctrl, 1.2, minimum=48)
    assert locked == 17
    assert settled == pytest.approx(e_final, abs=1e-3 * LSB)
    assert lock_against_settled(-errors + 2 * e_final, LSB, vctrl, 1.2, minimum=48)[0] == 17
    assert lock_against_settled(errors, 2 * LSB, vctrl, 1.2, minimum=48)[0] == 14
    assert lock_against_settled(errors, LSB, vctrl, 1.2, minimum=64)[0] == 81


@pytest.mark.parametrize("count", [48, 64])
def test_settled_lock_slow_loop_is_not_locked(count):
    # gain 0.03 from a 2 LSB preset: its last eight periods still move by 0.07 to 0.14 LSB
    _, errors = settling(2, 0.97, count=count)
    assert lock_against_settled(errors, LSB, np.full(count, 0.5), 1.2, minimum=count)[0] == NOT_LOCKED


def test_settled_lock_stuck_at_a_rail():
    # a loop stuck 1 LSB away holds still, and only its vctrl at a rail tells it apart
    _, errors = settling(3, 0.5, count=48, floor=1.0)
    vctrl = np.full(48, 0.5)
    assert lock_against_settled(errors, LSB, vctrl, 1.2, minimum=48)[0] == 5
    for level in (0.05, 1.15):
        vctrl[-1] = level
        assert lock_against_settled(errors, LSB, vctrl, 1.2, minimum=48)[0] == 81


def test_settled_lock_movement_limit():
    # a 0.04 LSB ramp over the last eight periods raises their mean by 0.02 LSB and still counts as settled
    _, errors = settling(4, 0.8, count=48)
    vctrl = np.full(48, 0.5)
    errors[-8:] += np.linspace(0, 0.04, 8) * LSB
    assert lock_against_settled(errors, LSB, vctrl, 1.2, minimum=48)[0] == 16
    errors[-1] += 0.02 * LSB
    assert lock_against_settled(errors, LSB, vctrl, 1.2, minimum=48)[0] == 81
    errors[-1] -= 0.02 * LSB
    errors[-8] -= 0.02 * LSB
    assert lock_against_settled(errors, LSB, vctrl, 1.2, minimum=48)[0] == 81


def test_settled_lock_garbled_input():
    e_final, errors = settling(4, 0.8, count=48)
    with pytest.raises(MeasureError):
        lock_against_settled(errors, LSB, np.full(47, 0.5), 1.2, minimum=48)
    with pytest.raises(MeasureError):
        lock_against_settled(errors[:5], LSB, np.full(5, 0.5), 1.2, minimum=48)
    errors[-3] = np.nan
    assert lock_against_settled(errors, LSB, np.full(48, 0.5), 1.2, minimum=48)[0] == 81


def test_period_on_line():
    # period 16 x 16 x 1.1 x row plus a 2 ns dead time
    row = np.array([5.0, 6.0, 7.5])
    period = 2.0 + 281.6 * row / 16
    assert period_on_line(6.6, row[:2], period[:2]) == pytest.approx(2.0 + 281.6 * 6.6 / 16)
    assert period_on_line(6.6, row[1::-1], period[1::-1]) == pytest.approx(2.0 + 281.6 * 6.6 / 16)
    assert period_on_line(4.0, row, period) == pytest.approx(2.0 + 281.6 * 4.0 / 16)


def test_period_on_line_takes_the_nearest_runs():
    # a bent curve, so the two runs either side of the row time give a different line than the far pair
    row = np.array([4.0, 6.0, 7.0])
    period = np.array([70.0, 100.0, 120.0])
    assert period_on_line(6.5, row, period) == pytest.approx(110.0)
    assert period_on_line(6.5, row[::-1], period[::-1]) == pytest.approx(110.0)
    assert period_on_line(5.0, row, period) == pytest.approx(85.0)


def test_period_on_line_from_one_run():
    assert period_on_line(3.0, [6.0], [102.0], dead=2.0) == pytest.approx(52.0)
    assert period_on_line(3.0, [6.0, 6.0], [102.0, 102.0], dead=2.0) == pytest.approx(52.0)
    with pytest.raises(MeasureError):
        period_on_line(3.0, [6.0], [102.0])


def test_period_on_line_garbled_input():
    with pytest.raises(MeasureError):
        period_on_line(3.0, [], [])
    with pytest.raises(MeasureError):
        period_on_line(3.0, [6.0, 7.0], [102.0])
    with pytest.raises(MeasureError):
        period_on_line(3.0, [6.0, np.nan], [102.0, 110.0])
