from pathlib import Path

import pytest

from azorx import ngspice
from azorx.ngspice import held, initial_solution, nodesets

CASES = Path(__file__).parent / "cases"


def test_initial_solution_reads_the_operating_point_of_a_run_that_failed_later():
    found = initial_solution((CASES / "initial_solution.log").read_text())
    assert found == {"vcc": "2.5", "anode": "0.855744", "xlane.q0p": "2.33647", "xlane.xbias.xq1.t": "0"}


def test_initial_solution_is_none_when_the_operating_point_failed():
    assert initial_solution((CASES / "op_failed.log").read_text()) is None
    assert initial_solution("") is None


def test_held_leaves_the_supplies_and_thermal_nodes_free():
    lines = held({"vcc": "2.5", "xlane.q0p": "2.33647", "xlane.xbias.xq1.t": "0.4"}).splitlines()
    assert lines == [".ic v(xlane.q0p)=2.33647"]


def test_nodesets_keep_every_net_but_the_supplies():
    lines = nodesets({"vdd": "1.2", "xlane.q0p": "2.33647", "xlane.xbias.xq1.t": "0.4"}).splitlines()
    assert lines == [".nodeset v(xlane.q0p)=2.33647", ".nodeset v(xlane.xbias.xq1.t)=0.4"]


PAUSED_DECK = """* paused transient
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.control
stop when time > 0.5n
tran 10p 1n
resume
{tail}
.endc
.end
"""


def test_a_paused_deck_passes_only_when_its_pause_is_expected(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "write_spiceinit", lambda folder: (Path(folder) / ".spiceinit").write_text(""))
    deck = PAUSED_DECK.format(tail='echo "done = 1"')
    text = ngspice.run(deck, tmp_path / "expected", "paused", paused=True)
    assert ngspice.values(text)["done"] == 1
    with pytest.raises(ngspice.SimulationError, match="interrupted"):
        ngspice.run(deck, tmp_path / "unexpected", "paused")


def test_a_paused_deck_still_fails_on_its_own_error(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "write_spiceinit", lambda folder: (Path(folder) / ".spiceinit").write_text(""))
    deck = PAUSED_DECK.format(tail='echo "Error: the transient stopped at 0.5n"')
    with pytest.raises(ngspice.SimulationError, match="Error"):
        ngspice.run(deck, tmp_path / "error", "paused", paused=True)
