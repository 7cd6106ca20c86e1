"""The ring table case writer: the band that holds 2.5 GHz nearest mid-range, and the step in ppm."""

import importlib.util
import json
from pathlib import Path

import pytest

from model import ring

ROOT = Path(__file__).resolve().parents[1]


def _ring_case():
    spec = importlib.util.spec_from_file_location("ring_case", ROOT / "scripts" / "ring_case.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


case = _ring_case()


def table_with(bands):
    """Sixteen bands, far below 2.5 GHz except those given as {band: (low, high)}."""
    rows = [(1.0e9 + 1e6 * k, 1.1e9 + 1e6 * k) for k in range(ring.BANDS)]
    for band, pair in bands.items():
        rows[band] = pair
    return ring.TuningTable(rows)


def test_centred_code_takes_the_band_nearest_mid_range_in_either_order():
    # band 3 holds 2.5 GHz at code 900 and band 4 at code 300
    high_first = table_with({3: (2.12e9, 2.5426e9), 4: (2.4e9, 2.741e9)})
    assert case.centred_code(high_first) == (4, 300)
    # the same codes with the bands swapped in time
    low_first = table_with({3: (2.4e9, 2.741e9), 4: (2.12e9, 2.5426e9)})
    assert case.centred_code(low_first) == (3, 300)


def test_centred_code_refuses_a_table_without_the_target():
    with pytest.raises(ValueError):
        case.centred_code(table_with({}))


def test_step_ppm_of_a_known_band():
    table = table_with({5: (2.4e9, 2.4e9 + 1023 * 250e3)})
    assert case.step_ppm(table, 5) == pytest.approx(100.0, rel=1e-9)


def test_case_text_reads_back(tmp_path):
    table = table_with({4: (2.4e9, 2.741e9)})
    path = tmp_path / "case.json"
    path.write_text(case.case_text("a run", "typ", table))
    content = json.loads(path.read_text())
    assert content["corner"] == "typ" and content["source"] == "a run"
    assert content["bands_hz"][4] == [2400000000, 2741000000]


@pytest.mark.parametrize("text", ["not json", json.dumps({"run": "x"}), json.dumps({"params": {"corner": "typ"}})])
def test_read_table_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises((ValueError, json.JSONDecodeError)):
        case.read_table(path)
