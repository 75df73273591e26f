import numpy as np
import pytest

from mbasp import MeasureError
from mbasp.waves import bare_name, read_wrdata, write_wrdata

NGSPICE = """ time            v(pwm)          d7              vdd#branch      v(xdut.end)
 0.000000000e+00  0.000000000e+00  1.200000000e+00 -1.000000000e-04  0.000000000e+00
 1.000000000e-09  6.000000000e-01  1.200000000e+00 -2.000000000e-04  1.200000000e+00
 2.500000000e-09  1.200000000e+00  0.000000000e+00 -3.000000000e-04  1.200000000e+00
"""


def write(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_names():
    assert bare_name("v(pwm)") == "pwm"
    assert bare_name("PWM") == "pwm"
    assert bare_name("vdd#branch") == "i(vdd)"
    assert bare_name("i(vdd)") == "i(vdd)"


def test_ngspice_layout(tmp_path):
    waves = read_wrdata(write(tmp_path, NGSPICE), need=["pwm", "d7", "i(vdd)"])
    assert list(waves) == ["time", "pwm", "d7", "i(vdd)", "xdut.end"]
    assert waves["time"][2] == 2.5e-9
    assert waves["v(pwm)"][1] == 0.6
    assert waves["vdd#branch"][2] == -3e-4
    assert waves["d7"][2] == 0.0


def test_round_trip(tmp_path):
    path = tmp_path / "round.txt"
    write_wrdata(path, {"time": [0.0, 1e-9, 3e-9], "v(phi)": [1.2, 0.3, 0.0], "i(vdd)": [-1e-4, 2e-5, 0.0]})
    waves = read_wrdata(path)
    assert np.array_equal(waves["phi"], [1.2, 0.3, 0.0])
    assert np.array_equal(waves["i(vdd)"], [-1e-4, 2e-5, 0.0])


GOOD_HEAD = "time v(pwm)\n"
BROKEN = {
    "empty": "",
    "blank": "\n  \n",
    "no time": "v(pwm) v(phi)\n0 0\n1e-9 1\n",
    "header only": GOOD_HEAD,
    "one row": GOOD_HEAD + "0 0\n",
    "non-numeric": GOOD_HEAD + "0 0\n1e-9 1.2x\n",
    "short row": GOOD_HEAD + "0 0\n1e-9\n2e-9 1\n",
    "long row": GOOD_HEAD + "0 0\n1e-9 1 1\n",
    "repeated time": GOOD_HEAD + "0 0\n1e-9 1\n1e-9 1\n",
    "falling time": GOOD_HEAD + "0 0\n2e-9 1\n1e-9 1\n",
    "nan": GOOD_HEAD + "0 0\n1e-9 nan\n",
    "twice named": "time v(pwm) pwm\n0 0 0\n1e-9 1 1\n",
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_files_raise(tmp_path, case):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, BROKEN[case]))


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_vector_raises(tmp_path):
    path = write(tmp_path, NGSPICE)
    with pytest.raises(MeasureError, match="phi"):
        read_wrdata(path, need=["pwm", "phi"])
    with pytest.raises(MeasureError, match="start"):
        read_wrdata(path)["start"]
