from pathlib import Path

import numpy as np
import pytest

from azorx.waveform import WrdataError, read_wrdata

CASES = Path(__file__).parent / "cases"


def _sine(time):
    return np.sin(2 * np.pi * 1e9 * time)


@pytest.mark.parametrize("name", ["wrdata_tran_named.txt", "wrdata_tran_single.txt"])
def test_named_transient(name):
    scale, vectors = read_wrdata(CASES / name)
    assert list(vectors) == ["v(a)", "v(b)"]
    assert len(scale) == 8
    assert scale[-1] == pytest.approx(3.2e-13)
    assert vectors["v(a)"] == pytest.approx(_sine(scale), abs=1e-10)
    assert vectors["v(b)"][-1] == pytest.approx(3.21819225e-07)


def test_plain_transient_takes_given_names():
    scale, vectors = read_wrdata(CASES / "wrdata_tran_plain.txt", names=["a", "b"])
    assert list(vectors) == ["a", "b"]
    assert vectors["a"] == pytest.approx(_sine(scale), abs=1e-10)
    scale, vectors = read_wrdata(CASES / "wrdata_tran_plain.txt")
    assert list(vectors) == [0, 1]


def test_complex_ac():
    # 1 A into 1 kohm in series with 1 pF
    scale, vectors = read_wrdata(CASES / "wrdata_ac_named.txt", complex_values=True)
    assert scale == pytest.approx([1e9, 2e9, 3e9])
    reactance = 1 / (2j * np.pi * scale * 1e-12)
    assert vectors["v(b)"] == pytest.approx(reactance, rel=1e-8, abs=1e-9)
    assert vectors["v(a)"] == pytest.approx(1e3 + reactance, rel=1e-8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


def _garble(tmp_path, edit):
    lines = (CASES / "wrdata_tran_named.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def _token(lines, row, column, text):
    tokens = lines[row].split()
    tokens[column] = text
    return lines[:row] + [" ".join(tokens)] + lines[row + 1:]


GARBLES = {
    "empty": lambda lines: [],
    "header only": lambda lines: lines[:1],
    "one row": lambda lines: lines[:2],
    "word in a row": lambda lines: _token(lines, 3, 1, "abc"),
    "nan": lambda lines: _token(lines, 3, 1, "nan"),
    "scales differ": lambda lines: _token(lines, 3, 2, "2.1e-14"),
    "short row": lambda lines: lines[:3] + [" ".join(lines[3].split()[:3])] + lines[4:],
    "scale backwards": lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:],
    "header too short": lambda lines: [" time v(a) v(b)"] + lines[1:],
    "truncated last row": lambda lines: lines[:-1] + [lines[-1][:30]],
}


@pytest.mark.parametrize("garble", GARBLES, ids=list(GARBLES))
def test_garbled_file_fails(tmp_path, garble):
    with pytest.raises(WrdataError):
        read_wrdata(_garble(tmp_path, GARBLES[garble]))


def test_name_count_must_match(tmp_path):
    with pytest.raises(WrdataError):
        read_wrdata(CASES / "wrdata_tran_plain.txt", names=["only_one"])
