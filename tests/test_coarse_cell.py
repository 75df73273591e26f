from pathlib import Path

import pytest

NETLISTS = Path(__file__).resolve().parent.parent / "build" / "xschem"
SHARED = {"vdd", "vss", "phib", "vb"}


def devices(name):
    """transistors of one xschem netlist by instance name, wire estimates left out"""
    path = NETLISTS / f"{name}.spice"
    if not path.exists():
        pytest.skip(f"{path} is built by make netlist")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            found[words[0]] = (words[1:5], words[5:])
    return found


def copy_net(net, copy):
    """net of the segment 2 cell as it is named in copy 1 to 4 of the coarse cell"""
    if net in SHARED:
        return net
    if net == "in":
        return "in" if copy == 1 else f"q{copy - 1}"
    if net == "out":
        return "out" if copy == 4 else f"q{copy}"
    if net == "tap":
        return "tap" if copy == 4 else f"tap_{copy}"
    return f"{net}_{copy}"


def test_coarse_cell_is_four_segment2_cells():
    cell = devices("mbasp_cell")
    coarse = devices("mbasp_cell_x4")
    want = {}
    for copy in range(1, 5):
        for name, (nets, rest) in cell.items():
            want[f"{name}_{copy}"] = ([copy_net(net, copy) for net in nets], rest)
    assert coarse == want
