import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "net_caps.spice"

spec = importlib.util.spec_from_file_location("net_caps", ROOT / "scripts" / "net_caps.py")
net_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(net_caps)


def test_sums_every_capacitor_on_each_net(capsys):
    assert net_caps.main(["--netlist", str(CASE), "IN", "OUT", "VSS", "mid"]) == 0
    assert capsys.readouterr().out.splitlines() == ["IN = 3.75 fF", "OUT = 2.50 fF", "VSS = 2.00 fF", "mid = 0.25 fF"]


@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("2e-15", 2e-15), ("0.5fF", 0.5e-15), ("250a", 0.25e-15), ("3P", 3e-12), ("1meg", 1e6),
])
def test_reads_spice_values(text, value):
    assert net_caps.farads(text) == pytest.approx(value)


def test_missing_net_fails(capsys):
    assert net_caps.main(["--netlist", str(CASE), "IN", "nowhere"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "nowhere" in err


def test_missing_netlist_fails(tmp_path, capsys):
    assert net_caps.main(["--netlist", str(tmp_path / "tia.spice"), "IN"]) == 1
    assert "no netlist" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["Cw0 IN VSS 1.5q", "Cw0 IN VSS fF", "Cw0 IN VSS 1.5.2f", "Cw0 IN VSS {cw}", "Cw0 IN VSS 1.5f m=2"])
def test_garbled_capacitor_fails(tmp_path, capsys, line):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(CASE.read_text().replace("Cw0 IN VSS 1.5f", line))
    assert net_caps.main(["--netlist", str(netlist), "OUT"]) == 1
    assert "cannot read" in capsys.readouterr().err


EXTRACTED = """* The cells of bench tia_ac
* amp, extracted by Magic
.subckt amp IN OUT VSS
Xr IN OUT VSS rppd l=1u w=1u b=0
Cw0 IN VSS 1.5f
Cw1 IN OUT 2e-15
.ends amp
* load
.subckt load A VSS
Xc A VSS cap_cmim w=4u l=4u
.ends load
"""


def test_subckt_view_tells_an_extraction_from_a_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    extracted, wiring = net_caps.subckt_view(netlist, "amp")
    assert extracted and wiring == pytest.approx(3.5e-15)
    assert net_caps.subckt_view(netlist, "load") == (False, 0)


@pytest.mark.parametrize("text", [
    EXTRACTED.replace(".subckt amp", ".subckt amp2"),
    EXTRACTED.replace(".ends amp", ""),
    EXTRACTED.replace("2e-15", "2x-15"),
    EXTRACTED.replace("* amp, extracted by Magic", "* amp"),
    EXTRACTED.replace("Cw0 IN VSS 1.5f\nCw1 IN OUT 2e-15\n", ""),
])
def test_subckt_view_fails_when_it_cannot_tell(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(net_caps.NetlistError):
        net_caps.subckt_view(netlist, "amp")
