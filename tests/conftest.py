import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

EDGE = 20e-12


def digital(edges, vdd=1.2, high=False):
    """Breakpoints of a logic signal that crosses vdd/2 at each of the edge times."""
    level = vdd if high else 0.0
    times, values = [0.0], [level]
    for edge in sorted(edges):
        times += [edge - EDGE / 2, edge + EDGE / 2]
        values += [level, vdd - level]
        level = vdd - level
    return np.array(times), np.array(values)


def assemble(end, signals):
    """Vectors on one time column from breakpoint pairs, exact for piecewise linear signals."""
    # rounding to 0.1 fs merges breakpoints that differ by float error alone
    grid = np.unique(np.round(np.concatenate([[0.0, end]] + [times for times, _ in signals.values()]), 16))
    grid = grid[grid <= end]
    waves = {"time": grid}
    for name, (times, values) in signals.items():
        waves[name] = np.interp(grid, times, values)
    return waves


@pytest.fixture
def logic():
    return digital


@pytest.fixture
def record():
    return assemble
