import re
from pathlib import Path

import numpy as np

from mbasp import MeasureError


def bare_name(name):
    """Name by which a vector is looked up: v(pwm) and pwm give pwm, vdd#branch gives i(vdd)."""
    name = name.strip().lower()
    voltage = re.fullmatch(r"v\((.+)\)", name)
    if voltage:
        return voltage.group(1)
    branch = re.fullmatch(r"(.+)#branch", name)
    if branch:
        return f"i({branch.group(1)})"
    return name


class Waves(dict):
    """Vectors of one wrdata file by bare name, each a numpy array on the shared time column."""

    def __init__(self, vectors, path="waves"):
        super().__init__(vectors)
        self.path = str(path)

    def __getitem__(self, name):
        return super().__getitem__(bare_name(name))

    def __contains__(self, name):
        return super().__contains__(bare_name(name))

    def __missing__(self, name):
        raise MeasureError(f"{self.path}: no vector {name}, the file has {', '.join(self)}")

    def need(self, *names):
        missing = [name for name in names if name not in self]
        if missing:
            raise MeasureError(f"{self.path}: missing vectors {', '.join(missing)}, the file has {', '.join(self)}")


def read_wrdata(path, need=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    # header
    header_line, header = lines[0]
    names = [bare_name(name) for name in header]
    if names[0] != "time":
        raise MeasureError(f"{path}: header on line {header_line} does not begin with time: {' '.join(header)}")
    for name in set(names):
        if names.count(name) > 1:
            raise MeasureError(f"{path}: vector {name} appears {names.count(name)} times in the header")
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    # data
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, the header has {len(names)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}: line {number} has the non-numeric field {field!r}") from None
        raise
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(f"{path}: line {rows[row][0]} has the non-finite value {rows[row][1][column]} for {names[column]}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: time does not increase on line {rows[row][0]}")

    waves = Waves({name: data[:, column] for column, name in enumerate(names)}, path)
    waves.need(*need)
    return waves


def write_wrdata(path, waves):
    """Write vectors in the layout read_wrdata reads, time first."""
    names = ["time"] + [name for name in waves if name != "time"]
    data = np.column_stack([np.asarray(waves[name], dtype=float) for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, data, fmt="%.12e")
