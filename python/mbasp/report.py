import sys

import numpy as np

from mbasp import MeasureError


class Report:
    """Lines of a post-processor, printed only once every figure has been measured."""

    def __init__(self):
        self.lines = []
        self.failure = None

    def fail(self, message):
        """A failure found after the figures were measured, which still prints them."""
        self.failure = message

    def figure(self, name, value):
        """One figure as signoff reads it, name = number."""
        if isinstance(value, (int, np.integer)):
            self.lines.append(f"{name} = {int(value)}")
            return
        if not np.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")
        self.lines.append(f"{name} = {float(value):.9g}")

    def table(self, *fields):
        """One table line, which carries no '=' so that signoff passes it over."""
        line = " ".join(str(field) for field in fields)
        if "=" in line:
            raise MeasureError(f"table line with '=': {line}")
        self.lines.append(line)


def number(value, scale=1e9, digits=6):
    """A time for a table, in ns by default, or missing."""
    if value is None or not np.isfinite(value):
        return "missing"
    return f"{value * scale:.{digits}f}"


def run(main, name):
    """Run a post-processor and print its report, and any failure on stderr with exit status 1."""
    try:
        report = main()
    except (MeasureError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(report.lines))
    if report.failure:
        print(f"{name}: {report.failure}", file=sys.stderr)
        sys.exit(1)
