import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from mbasp import MeasureError

PARAMS = ROOT / "tests" / "cases" / "model_tt.params"


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim_search = bench("trim_search")


def test_target_is_256_periods_of_100_ns_in_tester_cycles():
    assert trim_search.TARGET == 1280


def test_code_read():
    assert trim_search.found_code("search_cycles = 7741\ntrim_code = 17\n", "case") == 17


@pytest.mark.parametrize("text", ["", "trim_code = 17\ntrim_code = 17\n", "trim_code = x\n",
                                  "trim_code = 1z\n", "trim_code = 32\n"])
def test_bad_code_fails(text):
    with pytest.raises(MeasureError):
        trim_search.found_code(text, "case")


# a target under every count keeps each trial bit, and one over every count drops each
@pytest.mark.parametrize("target, code", [(1, 31), (4000, 0)])
def test_search_on_model_ends_at_the_range(tmp_path, monkeypatch, target, code):
    monkeypatch.setattr(trim_search, "TARGET", target)
    assert trim_search.search(tmp_path, PARAMS, "search") == code


def test_search_without_model_parameters_fails(tmp_path):
    with pytest.raises(MeasureError):
        trim_search.search(tmp_path, tmp_path / "missing.params", "search")


# the search keeps the fastest code whose period is still 100 ns, to one count of its window
def test_search_brackets_100_ns_on_model(tmp_path):
    code = trim_search.search(tmp_path, PARAMS, "search")
    count_ns = trim_search.PERIOD_NS / trim_search.TARGET
    assert trim_search.model_locked(tmp_path, PARAMS, code).period_ns > trim_search.PERIOD_NS - count_ns
    if code < 31:
        assert trim_search.model_locked(tmp_path, PARAMS, code + 1).period_ns < trim_search.PERIOD_NS + count_ns
