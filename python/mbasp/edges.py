from dataclasses import dataclass

import numpy as np

from mbasp import MeasureError


def crossings(t, v, level, rising=True):
    """Times where v crosses level, linearly interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def launches(t, phi, vdd=1.2):
    """Falling edges of phi, each the start of a period."""
    return crossings(t, phi, vdd / 2, rising=False)


def first_in_periods(times, launch):
    """First of the sorted times inside each complete period, nan where there is none."""
    times = np.asarray(times, dtype=float)
    first = np.full(max(len(launch) - 1, 0), np.nan)
    for n in range(len(first)):
        index = np.searchsorted(times, launch[n], side="left")
        if index < len(times) and times[index] < launch[n + 1]:
            first[n] = times[index]
    return first


def count_in_periods(times, launch):
    """Number of the times inside each complete period."""
    counts = np.searchsorted(times, launch, side="left")
    return np.diff(counts)


@dataclass
class Pulse:
    rises: int
    rise: float | None
    width: float | None

    @property
    def good(self):
        return self.rises == 1 and self.width is not None

    @property
    def fault(self):
        if self.rises == 0:
            return "missing pulse"
        if self.rises > 1:
            return f"{self.rises} pulses"
        if self.width is None:
            return "pulse not reset inside the period"
        return None


def pulses(t, pwm, launch, vdd=1.2):
    """The pwm pulse of each complete period, from its rise to the fall that follows inside the period."""
    rises = crossings(t, pwm, vdd / 2, rising=True)
    falls = crossings(t, pwm, vdd / 2, rising=False)
    found = []
    for n in range(len(launch) - 1):
        inside = rises[(rises >= launch[n]) & (rises < launch[n + 1])]
        if len(inside) == 0:
            found.append(Pulse(0, None, None))
            continue
        rise = inside[0]
        after = falls[(falls > rise) & (falls < launch[n + 1])]
        width = after[0] - rise if len(after) else None
        found.append(Pulse(len(inside), rise, width))
    return found


def codes(t, pins, phi, launch, vdd=1.2):
    """Duty code of each period, sampled on the phi rise before its launch, None where there is none.

    pins are the d0..d7 voltages, least significant first.
    """
    samples = crossings(t, phi, vdd / 2, rising=True)
    found = []
    for start in launch:
        index = np.searchsorted(samples, start, side="left") - 1
        if index < 0:
            found.append(None)
            continue
        when = samples[index]
        code = 0
        for bit, pin in enumerate(pins):
            value = np.interp(when, t, pin)
            # a pin between a quarter and three quarters of vdd is switching on the sampling edge
            if abs(value - vdd / 2) < vdd / 4:
                raise MeasureError(f"d{bit} is at {value:.3f} V on the phi rise at {when * 1e9:.3f} ns")
            code |= int(value > vdd / 2) << bit
        found.append(code)
    return found


def high_intervals(t, v, level):
    """Intervals (start, end) where v is above level, closed by the ends of the record."""
    ups = list(crossings(t, v, level, rising=True))
    downs = list(crossings(t, v, level, rising=False))
    if v[0] > level:
        ups.insert(0, t[0])
    if len(downs) < len(ups):
        downs.append(t[-1])
    return list(zip(ups, downs))


def low_intervals(t, v, level):
    """Intervals (start, end) where v is at or below level."""
    bounds = [t[0]] + [edge for interval in high_intervals(t, v, level) for edge in interval] + [t[-1]]
    return [(start, end) for start, end in zip(bounds[::2], bounds[1::2]) if end > start]


def overlaps(first, second):
    """Intersections of two sorted lists of disjoint intervals."""
    found = []
    i = j = 0
    while i < len(first) and j < len(second):
        start = max(first[i][0], second[j][0])
        end = min(first[i][1], second[j][1])
        if end > start:
            found.append((start, end))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return found
