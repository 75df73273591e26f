import numpy as np

from mbasp import MeasureError

CODES = 256


def lsb(period):
    """One code step of the pulse width, a 256th of the period."""
    return period / CODES


def dnl(width, width_next, step):
    """DNL in LSB between a code of pulse width width and the next code."""
    return (width_next - width) / step - 1


def inl_endpoint(widths, codes=None):
    """INL in LSB of each code against the line through the lowest and highest code."""
    widths = np.asarray(widths, dtype=float)
    codes = np.arange(len(widths)) if codes is None else np.asarray(codes)
    low, high = np.argmin(codes), np.argmax(codes)
    if codes[high] == codes[low]:
        raise MeasureError("INL needs at least two different codes")
    step = (widths[high] - widths[low]) / (codes[high] - codes[low])
    return (widths - widths[low]) / step - (codes - codes[low])


def duty_error_pct(width, period, code):
    """|width / period - code / 256| in percent."""
    return np.abs(np.asarray(width) / period - np.asarray(code) / CODES) * 100


def max_abs(values):
    """Largest magnitude of the values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to take the worst of")
    return float(np.max(np.abs(values)))


def pp_lsb(widths, step):
    """Peak-to-peak spread of the pulse widths in LSB."""
    widths = np.asarray(widths, dtype=float)
    if widths.size == 0:
        raise MeasureError("no pulse widths for the ripple")
    return float((widths.max() - widths.min()) / step)


def mean_current_ua(t, current, start, stop):
    """Mean supply current in uA between two times, from a source current that is negative while it delivers."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"current window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    drawn = -np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    charge = np.sum((drawn[1:] + drawn[:-1]) * np.diff(times)) / 2
    return float(charge / (stop - start) * 1e6)


NOT_LOCKED = 81


def lock_periods(errors, e_final, step, tolerance=0.1, tail=8, minimum=64):
    """First period, counted from 1, from which every error stays within tolerance LSB of e_final.

    Gives NOT_LOCKED when the run is shorter than minimum periods or its last tail periods
    are not all within tolerance. A nan error, a period without the edges, counts as outside.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < minimum:
        return NOT_LOCKED
    inside = np.abs(errors - e_final) <= tolerance * step
    if not inside[-tail:].all():
        return NOT_LOCKED
    outside = np.flatnonzero(~inside)
    return int(outside[-1]) + 2 if len(outside) else 1


def loop_gain(e1, e2, e3):
    """Gain per period of a first-order sampled loop from three successive errors."""
    if e2 == e1:
        raise MeasureError(f"the first two errors are both {e1}, the loop made no correction")
    return 1 - (e3 - e2) / (e2 - e1)


def lock_against_settled(errors, step, vctrl, vdd, tolerance=0.1, tail=8, movement=0.05, rail=0.15, minimum=64):
    """Lock period against the run's own settled error, the mean of its last tail periods.

    Gives NOT_LOCKED when the last tail periods spread over more than movement LSB, when any
    vctrl of those periods lies within rail V of either supply, or as lock_periods does.
    Returns the lock period and the settled error.
    """
    errors = np.asarray(errors, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if len(vctrl) != len(errors):
        raise MeasureError(f"{len(errors)} errors and {len(vctrl)} vctrl samples, one of each a period is needed")
    if len(errors) < tail:
        raise MeasureError(f"{len(errors)} periods, the settled error needs {tail}")
    last = errors[-tail:]
    if not np.all(np.isfinite(last)):
        return NOT_LOCKED, float("nan")
    e_final = float(last.mean())
    if (last.max() - last.min()) > movement * step:
        return NOT_LOCKED, e_final
    end = vctrl[-tail:]
    if np.any(end < rail) or np.any(end > vdd - rail):
        return NOT_LOCKED, e_final
    return lock_periods(errors, e_final, step, tolerance, tail, minimum), e_final


def period_on_line(row, rows, periods, dead=None):
    """Period at a row time, from macro runs at other row times.

    Takes the line through the two runs nearest in row time, or with a single distinct row time
    scales that run's period past the dead time in proportion to the row time.
    """
    rows = np.asarray(rows, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if len(rows) != len(periods) or len(rows) == 0:
        raise MeasureError(f"{len(rows)} row times and {len(periods)} periods, at least one run of each is needed")
    if not (np.all(np.isfinite(rows)) and np.all(np.isfinite(periods)) and np.isfinite(row)):
        raise MeasureError("a row time or period is not a number")
    nearest = np.argsort(np.abs(rows - row), kind="stable")
    first = nearest[0]
    others = [index for index in nearest[1:] if rows[index] != rows[first]]
    if others:
        second = others[0]
        slope = (periods[second] - periods[first]) / (rows[second] - rows[first])
        return float(periods[first] + slope * (row - rows[first]))
    if dead is None or not np.isfinite(dead):
        raise MeasureError("one row time only, and no dead time to scale the period past")
    if rows[first] <= 0:
        raise MeasureError(f"row time {rows[first]} is not positive")
    return float(dead + (periods[first] - dead) * row / rows[first])
