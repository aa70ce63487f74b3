import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, spicedata  # noqa: E402

CASES = ROOT / "tests/cases/measure"


def test_complex_pairs_and_real_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency       v(a)            v(a)            g\n"
        " 1.00000000e+08  1.00000000e+00  0.00000000e+00  4.99938326e-01\n"
        " 1.00000000e+09  9.99014013e-01 -3.13849508e-02  4.93943351e-01\n")
    data = spicedata.read(path, ["v(a)", "g"])
    assert list(data) == ["frequency", "v(a)", "g"]
    assert np.iscomplexobj(data["v(a)"])
    assert not np.iscomplexobj(data["g"])
    assert data["v(a)"][1] == pytest.approx(0.999014013 - 0.0313849508j)
    assert spicedata.scale(data)[1] == 1e9


def test_write_then_read(tmp_path):
    frequency = np.array([1e7, 1e8, 1e9])
    written = {"frequency": frequency, "v(p1)": np.array([1, 0.5j, -0.25]), "x": frequency / 7}
    spicedata.write(tmp_path / "round.txt", written)
    data = spicedata.read(tmp_path / "round.txt")
    for name, values in written.items():
        assert np.allclose(data[name], values, rtol=1e-8)


@pytest.mark.parametrize("case, message", [
    ("truncated.txt", "fields where the header has"),
    ("nan.txt", "not finite"),
    ("garbled.txt", "not a number"),
    ("header_only.txt", "no data rows"),
    ("empty.txt", "empty"),
    ("wrong_column.txt", "no column 'v(p2)'"),
    ("absent.txt", "no such file"),
])
def test_bad_files_raise(case, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        spicedata.read(CASES / case, ["v(p1)", "v(p2)"])


def test_values_file(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("tone_start = 5e-6\n\ntone_frequency = 1e9\n")
    assert spicedata.read_values(path, ["tone_start"]) == {"tone_start": 5e-6, "tone_frequency": 1e9}
    with pytest.raises(MeasureError, match="no value 'tone_emf'"):
        spicedata.read_values(path, ["tone_emf"])
    with pytest.raises(MeasureError, match="expected 'name = number'"):
        spicedata.read_values(CASES / "tone_garbled.txt", [])
    path.write_text("tone_start = nan\n")
    with pytest.raises(MeasureError):
        spicedata.read_values(path, ["tone_start"])
