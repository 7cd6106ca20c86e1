"""The offset deck's trim search and threshold measurement on a stand-in front end of known offset."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "offset_deck"
STEP = 1.5e-6

# The stand-in keeps the deck's sources and node names. Its latch input
# difference is linear near the threshold and saturates at 0.4 V, like the
# front end, and its threshold is (code - 32.5) steps plus the offset.
STAND_IN = """* offset deck on a stand-in front end
vdd vdd 0 1.2
iph 0 iph dc 0
riph iph 0 1k
{drivers}
bsignal lp 0 v = 0.4 * tanh(30k * (v(iph) / 1k - {step} * ({code}) + {pedestal} - ({offset})))
rsignal lp 0 1meg
vln ln 0 0

* the deck turns the kit's HBT self-heating off by name
.subckt npn13g2 c b e
.param selft=1
rce c e 1meg
.ends npn13g2
xq vdd vdd 0 npn13g2

* the deck reads the DAC's unit-gate line, xfe.xdac.bias
.subckt dac_gates
vbias bias 0 0.45
.ends dac_gates
.subckt front_stub
xdac dac_gates
.ends front_stub
xfe front_stub
"""


def _deck(offset):
    drivers = "".join(f"vd{bit} d{bit}s 0 {1.2 if bit == 5 else 0}\nrd{bit} d{bit}s d{bit} 1k\nrl{bit} d{bit} 0 1meg\n"
                      for bit in range(9))
    code = " + ".join(f"{2 ** bit} * (v(d{bit}) > 0.6 ? 1 : 0)" for bit in range(9))
    circuit = STAND_IN.format(drivers=drivers, code=code, step=STEP, pedestal=32.5 * STEP, offset=offset)
    deck = (ROOT / "benches" / "offset.sp").read_text()
    control = re.search(r"^\.control$.*^\.endc$", deck, re.MULTILINE | re.DOTALL)
    if not control:
        pytest.fail("benches/offset.sp has no control block")
    return circuit + control[0] + "\n.end\n"


def _run(name, offset):
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(_deck(offset))
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    result = subprocess.run(["ngspice", "-b", "-n", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", log)}
    return log, figures


def _expected(offset):
    """The last code whose threshold is below the dark level, and the thresholds there and at code 32."""
    threshold = [(code - 32.5) * STEP + offset for code in range(64)]
    code = max(code for code in range(64) if threshold[code] < 0)
    return code, abs(threshold[code]) * 1e6, abs(threshold[32]) * 1e6


@pytest.mark.parametrize("offset", [2.0e-6, -3.1e-6, 11.3e-6])
def test_known_offset(offset):
    log, figures = _run(f"offset_{offset * 1e6:+.1f}", offset)
    code, residual, untrimmed = _expected(offset)
    assert "Error" not in log, log[-2000:]
    assert figures["trim_code"] == code
    assert figures["residual_ua"] == pytest.approx(residual, abs=0.02)
    assert figures["untrimmed_ua"] == pytest.approx(untrimmed, abs=0.02)
    assert figures["step_ua"] == pytest.approx(STEP * 1e6, abs=0.02)


def test_offset_out_of_reach():
    log, figures = _run("out_of_reach", 60e-6)
    assert "Error: the dark trim ended at code 0" in log
    assert "residual_ua" not in figures
