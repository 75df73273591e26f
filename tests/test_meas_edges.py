import numpy as np
import pytest

from mbasp import MeasureError
from mbasp.edges import (codes, count_in_periods, crossings, first_in_periods, high_intervals, launches,
                         low_intervals, overlaps, pulses)

NS = 1e-9


def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 3.0, 4.0]) * NS
    v = np.array([0.0, 1.2, 1.2, 0.0])
    assert np.allclose(crossings(t, v, 0.6, rising=True), [0.5 * NS])
    assert np.allclose(crossings(t, v, 0.6, rising=False), [3.5 * NS])
    assert np.allclose(crossings(t, v, 0.3, rising=True), [0.25 * NS])


def test_periods_and_first_edges(logic, record):
    waves = record(400 * NS, {"phi": logic([10 * NS, 90 * NS, 110 * NS, 190 * NS, 210 * NS], high=True),
                              "row": logic([30 * NS, 40 * NS, 230 * NS, 240 * NS])})
    t = waves["time"]
    launch = launches(t, waves["phi"])
    assert np.allclose(launch, [10 * NS, 110 * NS, 210 * NS])
    row = crossings(t, waves["row"], 0.6)
    assert np.allclose(first_in_periods(row, launch), [30 * NS, np.nan], equal_nan=True)
    assert list(count_in_periods(row, launch)) == [1, 0]


def test_pulses(logic, record):
    phi_edges = [edge for n in range(5) for edge in (0.5 * NS + n * 100 * NS, 95 * NS + n * 100 * NS)]
    pwm_edges = [2 * NS, 32 * NS,             # period 1, 30 ns wide
                 # period 2 has no pulse
                 202 * NS, 212 * NS, 222 * NS, 262 * NS,  # period 3, two pulses
                 302 * NS, 405 * NS]          # period 4, reset after the next launch
    waves = record(500 * NS, {"phi": logic(phi_edges, high=True), "pwm": logic(pwm_edges)})
    launch = launches(waves["time"], waves["phi"])
    found = pulses(waves["time"], waves["pwm"], launch)
    assert len(found) == 4
    assert found[0].good and found[0].width == pytest.approx(30 * NS, abs=1e-15)
    assert found[0].rise == pytest.approx(2 * NS, abs=1e-15)
    assert found[1].fault == "missing pulse"
    assert found[2].fault == "2 pulses"
    assert found[3].fault == "pulse not reset inside the period"


def test_codes_sampled_on_phi_rise(logic, record):
    # the pins move between the phi rise and the launch, so a sample at the launch reads the next code
    period = 100 * NS
    sent = [None, 130, 6, 255, 0]
    phi_edges, pin_edges = [], {bit: [] for bit in range(8)}
    value = sent[1]
    for n in range(len(sent)):
        start = 10 * NS + n * period
        phi_edges += [start, start + period - 0.2 * NS]
        following = sent[n + 2] if n + 2 < len(sent) else 0
        for bit in range(8):
            if (value ^ following) >> bit & 1:
                pin_edges[bit].append(start + period - 0.1 * NS)
        value = following
    signals = {"phi": logic(phi_edges, high=True)}
    signals.update({f"d{bit}": logic(pin_edges[bit], high=bool(sent[1] >> bit & 1)) for bit in range(8)})
    waves = record(len(sent) * period + 20 * NS, signals)
    t = waves["time"]
    launch = launches(t, waves["phi"])
    assert codes(t, [waves[f"d{bit}"] for bit in range(8)], waves["phi"], launch) == sent


def test_code_pin_switching_on_the_sample_raises(logic, record):
    waves = record(30 * NS, {"phi": logic([20 * NS, 25 * NS]), "d0": logic([20 * NS])})
    t = waves["time"]
    pins = [waves["d0"]] + [np.zeros_like(t)] * 7
    with pytest.raises(MeasureError, match="d0"):
        codes(t, pins, waves["phi"], [25 * NS])
    assert codes(t, pins, waves["phi"], [10 * NS]) == [None]


def test_intervals_and_overlaps(logic, record):
    waves = record(100 * NS, {"en": logic([50 * NS], high=True), "pwm": logic([40 * NS, 60 * NS, 80 * NS])})
    t = waves["time"]
    en_low = low_intervals(t, waves["en"], 0.6)
    pwm_high = high_intervals(t, waves["pwm"], 0.6)
    assert np.allclose(en_low, [(50 * NS, 100 * NS)])
    assert np.allclose(pwm_high, [(40 * NS, 60 * NS), (80 * NS, 100 * NS)])
    assert np.allclose(overlaps(en_low, pwm_high), [(50 * NS, 60 * NS), (80 * NS, 100 * NS)])
