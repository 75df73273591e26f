import re
import subprocess
import sys
from pathlib import Path

import pytest

from mbasp import junctions

CASES = Path(__file__).resolve().parent / "cases"
PYTHON = Path(__file__).resolve().parent.parent / "python"


def rewritten(name):
    lines = (CASES / name).read_text().splitlines(keepends=True)
    out, counts = junctions.rewrite(lines)
    return lines, out, counts


def sides(line):
    """drain and source (area um2, perimeter um) of one rewritten device line"""
    values = {key: junctions.value(text, "test") for key, text in re.findall(r"\b(ad|pd|as|ps)=(\S+)", line)}
    return ((values["ad"] * 1e12, values["pd"] * 1e6), (values["as"] * 1e12, values["ps"] * 1e6))


def device(out, name):
    found = [line for line in out if line.split() and line.split()[0] == name]
    assert len(found) == 1
    return sides(found[0])


def close(got, want):
    return got[0] == pytest.approx(want[0], rel=1e-3) and got[1] == pytest.approx(want[1], rel=1e-3)


def junctions_are(out, name, drain, source):
    got_drain, got_source = device(out, name)
    return close(got_drain, drain) and close(got_source, source)


# active less gate poly of the kit's PCells, measured in KLayout: (w, ng) and each diffusion's area and perimeter
@pytest.mark.parametrize("w, end, shared", [
    (0.15, (0.1005, 1.34), None),
    (0.29, (0.1103, 1.34), None),
    (0.3, (0.102, 1.28), None),
    (0.45, (0.153, 1.58), None),
    (1.23, (0.4182, 3.14), None),
    (4.0, (1.36, 8.68), None),
    (1.0, (0.34, 2.68), (0.38, 2.76)),
    (0.15, (0.1005, 1.34), (0.111, 1.48)),
])
def test_pcell_geometry(w, end, shared):
    assert close(junctions.end_diffusion(w), end)
    if shared:
        half = junctions.shared_half(w)
        assert close((2 * half[0], 2 * half[1]), shared)


def test_known_answer():
    lines, out, counts = rewritten("junctions_known.spice")
    assert junctions_are(out, "X3", (0.306, 2.48), (0.306, 2.48))
    assert junctions_are(out, "X26", (0.1005, 1.34), (0.1005, 1.34))
    assert counts == {"end": 3, "shared": 0, "lump": 1}


def test_only_junctions_change():
    lines, out, _ = rewritten("junctions_known.spice")
    assert len(out) == len(lines)
    strip = re.compile(r"\b(ad|pd|as|ps)=\S+")
    for before, after in zip(lines, out):
        assert strip.sub("", before) == strip.sub("", after)
    assert out[-2] == lines[-2]


def test_lump_on_source():
    _, out, counts = rewritten("junctions_lump_source.spice")
    assert junctions_are(out, "X10", (1.36, 8.68), (1.36, 8.68))
    assert junctions_are(out, "X12", (0.153, 1.58), (0.153, 1.58))
    assert counts["lump"] == 2


def test_lump_on_drain():
    _, out, _ = rewritten("junctions_lump_drain.spice")
    assert junctions_are(out, "X1", (0.17, 1.68), (0.17, 1.68))
    assert junctions_are(out, "X2", (0.408, 3.08), (0.408, 3.08))


def test_fingers_keep_their_shared_halves():
    _, out, counts = rewritten("junctions_fingers.spice")
    end, half = (0.34, 2.68), (0.19, 1.38)
    # nmos: a | b shared | a, the lump on X1's drain is an end
    assert junctions_are(out, "X0", half, end)
    assert junctions_are(out, "X1", end, half)
    # pmos: vdd | c | d | e, the zero on the middle finger's drain is shared with X3's source
    assert junctions_are(out, "X4", half, end)
    assert junctions_are(out, "X5", half, half)
    assert junctions_are(out, "X3", end, half)
    assert counts == {"end": 3, "shared": 5, "lump": 2}


def test_swap_and_factor_two_are_seen():
    _, out, _ = rewritten("junctions_fingers.spice")
    drain, source = device(out, "X0")
    assert not close(drain, source)
    assert not close(source, (2 * 0.34, 2 * 2.68))


def test_garbled_line_fails():
    lines = (CASES / "junctions_garbled.spice").read_text().splitlines(keepends=True)
    with pytest.raises(junctions.Garbled, match="line 3"):
        junctions.rewrite(lines)


@pytest.mark.parametrize("line", [
    "R1 a b 100\n",
    "X1 a b vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u\n",
    "X1 a b vss vss sg13_lv_nmos ad=0.102p pd=1.28u ps=1.28u w=0.3u l=0.13u\n",
    "X1 a b vss vss sg13_lv_nmos ad=0.05p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u\n",
    "+ w=0.3u\n",
])
def test_unparsed_lines_fail(line):
    with pytest.raises(junctions.Garbled):
        junctions.rewrite([".subckt t a b vss\n", line, ".ends\n"])


def test_command_fails_on_garbled(tmp_path):
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, "-m", "mbasp.junctions", str(CASES / "junctions_garbled.spice"), str(out)],
                          capture_output=True, text=True, env={"PYTHONPATH": str(PYTHON)})
    assert done.returncode == 1
    assert "not a number" in done.stderr
    assert not out.exists()


def test_command_writes_netlist(tmp_path):
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, "-m", "mbasp.junctions", str(CASES / "junctions_known.spice"), str(out)],
                          capture_output=True, text=True, env={"PYTHONPATH": str(PYTHON)})
    assert done.returncode == 0
    assert close(sides(out.read_text().splitlines()[2])[1], (0.306, 2.48))
