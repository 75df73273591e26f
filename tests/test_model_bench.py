import sys
from pathlib import Path

import numpy as np
import pytest

from mbasp import MeasureError
from mbasp.waves import Waves

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_bench  # noqa: E402

NS = 1e-9
T = 100 * NS
LSB = T / 256
ORDER = (3, 4, 15, 16, 63, 64, 127, 128, 191, 192)
TAP_NS = 6.25
T_OFF = 1.0 * NS


def path_record(logic, record, order=ORDER, widths=None, lengths=None, held=None, drop=None):
    """a warm-up period at code 0 and one period a code of order, with pwm set 0.2 ns after each
    launch and cleared at its width, d moving 1 ns after each phi rise, and every selected tap
    rising in its place on the line"""
    codes = [0] + list(order)
    widths = widths or [T_OFF + code * LSB for code in codes]
    lengths = lengths or [T] * len(codes)
    held = held or codes
    launch = 10 * NS + np.concatenate([[0.0], np.cumsum(lengths)])
    phi_rise = [start + length - 2 * NS for start, length in zip(launch, lengths)]
    phi = logic(sorted(list(launch) + phi_rise), high=True)
    pwm = []
    for n, width in enumerate(widths):
        if n != drop:
            pwm += [launch[n] + 0.2 * NS, launch[n] + 0.2 * NS + width]
    # the code of period n is on d at the phi rise before it, set 1 ns after the rise before that
    moves = [launch[0] - 5 * NS] + [rise + NS for rise in phi_rise]
    pins = {}
    for bit in range(8):
        edges, level = [], 0
        for n in range(1, len(held)):
            if (held[n] >> bit & 1) != level:
                edges.append(moves[n - 1])
                level ^= 1
        pins[f"d{bit}"] = logic(edges)
    signals = {"phi": phi, "pwm": logic(pwm), **pins}
    # each line rises once a period: the coarse tap k at k intervals, m3 0.5 ns later, and so on
    def rises(delay):
        return logic(sorted([start + delay for start in launch[:-1]] + [start + length - 1 * NS for start, length in zip(launch, lengths)]))
    signals["start"] = rises(0.3 * NS)
    signals["tap0"] = rises(0.4 * NS)
    for k in range(1, 16):
        signals[f"xseg3.tap{k}"] = rises(0.4 * NS + k * TAP_NS * NS)
    signals["m3"] = rises(0.9 * NS)
    signals["m2"] = rises(1.2 * NS)
    signals["m0"] = rises(1.5 * NS)
    for k in range(1, 4):
        signals[f"xseg2.tap{k}"] = rises(1.0 * NS + k * 4 * LSB)
        signals[f"xseg0.tap{k}"] = rises(1.3 * NS + k * LSB)
    return Waves(record(launch[-1] + 5 * NS, signals))


def test_widths_and_period(logic, record):
    period, found = model_bench.path_widths(path_record(logic, record), ORDER, 1.2)
    assert period == pytest.approx(100.0, abs=1e-6)
    assert list(found) == list(ORDER)
    for code in ORDER:
        assert found[code]["pw"] == pytest.approx((T_OFF + code * LSB) / NS, abs=1e-6)
        assert found[code]["rise"] == pytest.approx(0.2, abs=1e-6)
        assert found[code]["fall"] == pytest.approx(0.2 + (T_OFF + code * LSB) / NS, abs=1e-6)


def test_selected_taps(logic, record):
    _, found = model_bench.path_widths(path_record(logic, record), ORDER, 1.2)
    # code 191 selects coarse tap 11, segment 2 tap 3 and segment 0 tap 3
    assert found[191]["tap"] == pytest.approx(0.4 + 11 * TAP_NS, abs=1e-6)
    assert found[191]["seg2"] == pytest.approx(1.0 + 3 * 4 * LSB / NS, abs=1e-6)
    assert found[191]["seg0"] == pytest.approx(1.3 + 3 * LSB / NS, abs=1e-6)
    # code 64 selects tap 4 and the segment inputs of segments 2 and 0
    assert found[64]["tap"] == pytest.approx(0.4 + 4 * TAP_NS, abs=1e-6)
    assert found[64]["seg2"] == pytest.approx(0.9, abs=1e-6)
    assert found[64]["seg0"] == pytest.approx(1.2, abs=1e-6)
    assert found[3]["tap"] == pytest.approx(0.4, abs=1e-6)


def test_period_is_the_last_period(logic, record):
    # the short periods before it do not count
    lengths = [30 * NS] + [T - 10 * NS] * 9 + [T + 2 * NS]
    period, found = model_bench.path_widths(path_record(logic, record, lengths=lengths), ORDER, 1.2)
    assert period == pytest.approx(102.0, abs=1e-6)
    assert found[192]["pw"] == pytest.approx((T_OFF + 192 * LSB) / NS, abs=1e-6)


def test_wrong_code_fails(logic, record):
    held = [0] + list(ORDER)
    held[4] = 17
    with pytest.raises(MeasureError, match="held code 17 where 16"):
        model_bench.path_widths(path_record(logic, record, held=held), ORDER, 1.2)


def test_missing_pulse_fails(logic, record):
    with pytest.raises(MeasureError, match="missing pulse"):
        model_bench.path_widths(path_record(logic, record, drop=5), ORDER, 1.2)


def test_short_run_fails(logic, record):
    with pytest.raises(MeasureError, match="launches"):
        model_bench.path_widths(path_record(logic, record, order=ORDER[:9]), ORDER, 1.2)


def test_wrong_code_in_the_last_period_fails(logic, record):
    held = [0] + list(ORDER[:-1]) + [191]
    with pytest.raises(MeasureError, match="period 11 held code 191 where 192"):
        model_bench.path_widths(path_record(logic, record, held=held), ORDER, 1.2)


def test_errors_in_reference_lsb():
    reference = {3: 2.0, 192: 76.0}
    model = {3: 2.0 + 0.1, 192: 76.0 - 0.3}
    errors = model_bench.errors_lsb(reference, model, 0.4)
    assert errors[3] == pytest.approx(0.25)
    assert errors[192] == pytest.approx(-0.75)


def test_worst_keeps_sign_in_both_orders():
    assert model_bench.worst({3: 0.1, 4: -0.3}) == pytest.approx(-0.3)
    assert model_bench.worst({3: -0.3, 4: 0.1}) == pytest.approx(-0.3)
    assert model_bench.worst({3: 0.2, 4: -0.1}) == pytest.approx(0.2)
    assert model_bench.worst({3: -0.1, 4: 0.2}) == pytest.approx(0.2)


def test_missing_model_code_fails():
    with pytest.raises(MeasureError, match="code 192"):
        model_bench.errors_lsb({3: 2.0, 192: 76.0}, {3: 2.0}, 0.4)


def test_bad_values_fail():
    with pytest.raises(MeasureError):
        model_bench.errors_lsb({3: 2.0}, {3: 2.0}, 0.0)
    with pytest.raises(MeasureError):
        model_bench.worst({3: float("nan")})
    with pytest.raises(MeasureError):
        model_bench.worst({})


def test_deck_steps_every_code(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = model_bench.reference_deck(0.5, 1.2, ORDER)
    # the first code is on d from the start, each later one follows a sync edge
    assert deck.count("stop when v(sync)") == len(ORDER) + model_bench.WARMUP
    # vctrl leaves its lock after each short period's pulse and is back for the last coarse cell,
    # and the last period runs whole
    assert deck.count("alter @vctrl[pwl] = [ 0 0.5 $&tnow 0.5 $&tstep 1.2 ]") == len(ORDER) + model_bench.WARMUP - 1
    assert deck.count("alter @vctrl[pwl] = [ 0 1.2 $&tnow 1.2 $&tstep 0.5 ]") == len(ORDER) + model_bench.WARMUP - 1
    assert deck.index("stop when v(xseg3.c14)") < deck.index("alter @vctrl[pwl] = [ 0 1.2")
    assert deck.count("alter vd0 dc") == len(ORDER) - 1
    assert "vd0 d0_src 0 1.2" in deck and "vd1 d1_src 0 1.2" in deck and "vd2 d2_src 0 0.0" in deck


@pytest.mark.parametrize("line", ["Transient solution failed -", "Warning: source stepping failed",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9"])
def test_failed_operating_point_fails(tmp_path, monkeypatch, line):
    monkeypatch.setattr(model_bench.trim_search, "locked_vctrl", lambda *args: 0.5)
    monkeypatch.setattr(model_bench, "reference_deck", lambda *args: "")
    monkeypatch.setattr(model_bench.trim_search, "simulate", lambda folder, name, deck: (folder / f"{name}.log").write_text(f"Circuit: path\n{line}\n"))
    with pytest.raises(MeasureError, match="the selected path"):
        model_bench.reference(tmp_path, 1.2, 27)


def test_missing_waveform_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench.trim_search, "locked_vctrl", lambda *args: 0.5)
    monkeypatch.setattr(model_bench, "reference_deck", lambda *args: "")
    monkeypatch.setattr(model_bench.trim_search, "simulate", lambda folder, name, deck: (folder / f"{name}.log").write_text("Circuit: path\n"))
    with pytest.raises(MeasureError, match="no such waveform file"):
        model_bench.reference(tmp_path, 1.2, 27)
