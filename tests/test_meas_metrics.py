import numpy as np
import pytest

from mbasp import MeasureError
from mbasp.metrics import (NOT_LOCKED, dnl, duty_error_pct, first_order_fit, inl_endpoint, lock_by_fit, loop_gain, lsb, max_abs,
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


def settling(amplitude, ratio, count=24, floor=0.0, e_final=0.02 * NS):
    n = np.arange(1, count + 1)
    return e_final, e_final + (floor + amplitude * ratio**n) * LSB


MID = 0.5


def mid(count):
    return np.full(count, MID)


def test_first_order_fit():
    e_final, errors = settling(5, 0.7)
    fitted, amplitude, r = first_order_fit(errors)
    assert fitted == pytest.approx(e_final, abs=1e-4 * LSB)
    assert amplitude == pytest.approx(5 * LSB, rel=1e-3)
    assert r == pytest.approx(0.7, abs=1e-4)
    _, errors = settling(-3, -0.4)
    assert first_order_fit(errors)[2] == pytest.approx(-0.4, abs=1e-4)
    with pytest.raises(MeasureError):
        first_order_fit([1.0, np.nan, np.nan])


def test_lock_fast_loop():
    e_final, errors = settling(4, 0.8, count=25)
    locked, fitted, gain = lock_by_fit(errors, LSB, mid(25), 1.2)
    assert locked == 17
    assert fitted == pytest.approx(e_final, abs=1e-3 * LSB)
    assert gain == pytest.approx(0.2, abs=1e-3)
    assert lock_by_fit(-errors + 2 * e_final, LSB, mid(25), 1.2)[0] == 17
    assert lock_by_fit(errors, 2 * LSB, mid(25), 1.2)[0] == 14
    assert lock_by_fit(errors, LSB, mid(25), 1.2, minimum=32)[0] == NOT_LOCKED


def test_lock_run_ends_before_lock_plus_eight():
    # period 17 is the first inside, so 24 periods end one short
    _, errors = settling(4, 0.8, count=24)
    assert lock_by_fit(errors, LSB, mid(24), 1.2)[0] == NOT_LOCKED
    _, errors = settling(4, 0.8, count=25)
    assert lock_by_fit(errors, LSB, mid(25), 1.2)[0] == 17


def test_lock_gain_of_three_hundredths_fails():
    # gain 0.03 from a 2 LSB preset, over a short and a long run
    for count in (24, 64):
        _, errors = settling(2, 0.97, count=count)
        assert lock_by_fit(errors, LSB, mid(count), 1.2)[0] == NOT_LOCKED


def test_lock_under_the_gain_limit_fails_even_when_inside():
    # gain 0.015 from a small start stays within 0.1 LSB at the end, but the fit sees the slow loop
    _, errors = settling(0.3, 0.985, count=64)
    locked, _, gain = lock_by_fit(errors, LSB, mid(64), 1.2)
    assert gain == pytest.approx(0.015, abs=2e-3)
    assert locked == NOT_LOCKED


def test_lock_stuck_loop_fails():
    # a loop stuck 1 LSB away holds still: its settled error is outside the pump's offset
    _, errors = settling(3, 0.5, floor=1.0)
    assert lock_by_fit(errors, LSB, mid(24), 1.2)[0] == NOT_LOCKED
    # and at a rail it fails even near zero error
    _, errors = settling(3, 0.5)
    vctrl = mid(24)
    assert lock_by_fit(errors, LSB, vctrl, 1.2)[0] == 5
    for level in (0.05, 1.15):
        vctrl[-1] = level
        assert lock_by_fit(errors, LSB, vctrl, 1.2)[0] == NOT_LOCKED


def test_lock_pump_dead_at_mid_range_fails():
    # the pump makes no charge near mid supply, so vctrl rests at mid and the error stays where it was
    errors = np.full(24, 2.0 * LSB)
    assert lock_by_fit(errors, LSB, mid(24), 1.2)[0] == NOT_LOCKED
    # a dead zone that the loop enters after a few corrections leaves 0.8 LSB
    _, errors = settling(3, 0.5, floor=0.8)
    assert lock_by_fit(errors, LSB, mid(24), 1.2)[0] == NOT_LOCKED


def test_lock_healthy_loop_with_scatter_locks():
    # gain 0.3 with 5 ps of scatter a period, from fixed seeds
    for seed in (1, 2, 3):
        scatter = np.random.default_rng(seed).normal(0, 5e-12, 24)
        e_final, errors = settling(5, 0.7)
        locked, fitted, gain = lock_by_fit(errors + scatter, LSB, mid(24), 1.2)
        assert locked <= 12
        assert fitted == pytest.approx(e_final, abs=0.05 * LSB)
        assert gain == pytest.approx(0.3, abs=0.05)


def test_lock_tracking_a_slow_drift_fails():
    # a fast loop follows an error that drifts by 0.04 LSB a period, so it never settles
    _, errors = settling(4, 0.6)
    errors = errors + 0.04 * LSB * np.arange(24)
    assert lock_by_fit(errors, LSB, mid(24), 1.2)[0] == NOT_LOCKED


def test_lock_already_settled():
    # no transient to fit: the mean is the settled error and the gain is not judged
    errors = 0.02 * NS + np.linspace(-0.03, 0.03, 24) * LSB
    locked, fitted, gain = lock_by_fit(errors, LSB, mid(24), 1.2)
    assert locked == 1
    assert np.isnan(gain)


def test_lock_garbled_input():
    _, errors = settling(4, 0.8)
    with pytest.raises(MeasureError):
        lock_by_fit(errors, LSB, mid(23), 1.2)
    with pytest.raises(MeasureError):
        lock_by_fit(errors[:5], LSB, mid(5), 1.2)
    errors[-3] = np.nan
    assert lock_by_fit(errors, LSB, mid(24), 1.2)[0] == NOT_LOCKED


def test_loop_gain():
    assert loop_gain(40.0, 30.0, 22.0) == pytest.approx(0.2)
    assert loop_gain(-40.0, -30.0, -22.0) == pytest.approx(0.2)
    assert loop_gain(40.0, 0.0, 0.0) == pytest.approx(1.0)
    assert loop_gain(40.0, -20.0, 10.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        loop_gain(30.0, 30.0, 20.0)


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
