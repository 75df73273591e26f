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


def loop_gain(e1, e2, e3):
    """Gain per period of a first-order sampled loop from three successive errors."""
    if e2 == e1:
        raise MeasureError(f"the first two errors are both {e1}, the loop made no correction")
    return 1 - (e3 - e2) / (e2 - e1)


def first_order_fit(errors):
    """Settled value, amplitude and ratio of e(n) = e_final + A * r**n, n from 1, by least squares.

    The ratio is searched on a fixed grid and then on a finer one around the best point, so the
    fit is the same on every machine. Periods without edges (nan) are left out of the fit.
    """
    errors = np.asarray(errors, dtype=float)
    n = np.arange(1, len(errors) + 1)
    keep = np.isfinite(errors)
    if keep.sum() < 3:
        raise MeasureError(f"{keep.sum()} periods with edges, a first-order fit needs three")
    n, e = n[keep], errors[keep]

    def solve(r):
        basis = np.column_stack([np.ones(len(n)), r ** n.astype(float)])
        coef, *_ = np.linalg.lstsq(basis, e, rcond=None)
        return float(np.sum((basis @ coef - e) ** 2)), coef

    best = None
    for grid in (np.linspace(-0.95, 0.999, 1950), None):
        if grid is None:
            grid = np.linspace(best[0] - 1e-3, min(best[0] + 1e-3, 0.9999), 201)
        for r in grid:
            residual, coef = solve(r)
            if best is None or residual < best[1]:
                best = (float(r), residual, coef)
    r, _, (e_final, amplitude) = best
    return float(e_final), float(amplitude), r


def lock_by_fit(errors, step, vctrl, vdd, tolerance=0.1, tail=8, rail=0.15, offset=0.5, min_gain=0.02, minimum=0):
    """Lock period against the settled value of a first-order fit over the run, as the plan defines it.

    Gives NOT_LOCKED when the fitted gain 1 - r is under min_gain, when any of the last tail
    periods lies more than tolerance LSB from e_final, when the run ends before the lock period
    plus tail, when vctrl of the last tail periods lies within rail V of a supply, when
    abs(e_final) exceeds offset LSB, or when the run has fewer than minimum periods. A run that
    never leaves tolerance of its mean has no transient to fit, so its mean is e_final and its
    gain is not judged. Returns the lock period, e_final and the fitted gain (nan when not judged).
    """
    errors = np.asarray(errors, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if len(vctrl) != len(errors):
        raise MeasureError(f"{len(errors)} errors and {len(vctrl)} vctrl samples, one of each a period is needed")
    if len(errors) < tail:
        raise MeasureError(f"{len(errors)} periods, lock needs at least {tail}")
    if not np.all(np.isfinite(errors[-tail:])):
        return NOT_LOCKED, float("nan"), float("nan")
    finite = errors[np.isfinite(errors)]
    if np.all(np.isfinite(errors)) and np.max(np.abs(finite - finite.mean())) <= tolerance * step:
        e_final, gain = float(finite.mean()), float("nan")
    else:
        e_final, _, r = first_order_fit(errors)
        gain = 1 - r
    if len(errors) < minimum or (np.isfinite(gain) and gain < min_gain):
        return NOT_LOCKED, e_final, gain
    if abs(e_final) > offset * step:
        return NOT_LOCKED, e_final, gain
    end = vctrl[-tail:]
    if np.any(end < rail) or np.any(end > vdd - rail):
        return NOT_LOCKED, e_final, gain
    inside = np.abs(errors - e_final) <= tolerance * step
    if not inside[-tail:].all():
        return NOT_LOCKED, e_final, gain
    outside = np.flatnonzero(~inside)
    locked = int(outside[-1]) + 2 if len(outside) else 1
    if len(errors) < locked + tail:
        return NOT_LOCKED, e_final, gain
    return locked, e_final, gain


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
