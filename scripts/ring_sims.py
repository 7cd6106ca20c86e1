"""Ring tuning table and proportional step from block simulations at the bench's corner."""

import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from azorx import measure, ngspice  # noqa: E402
from azorx.waveform import read_wrdata  # noqa: E402
from bench_steps import bias_loads, hold, ring_body, ring_held_run, ring_run  # noqa: E402
from model import ring  # noqa: E402

# Every code acts on the ring through one current, ring_tune's TUNE output.
# A DC sweep gives that current at each band's ends, a few ring transients
# give frequency against it, and a monotone cubic through those maps the rest.

# Where the ring runs sit along the TUNE current range. The map bends near the
# top, where the cross-coupled pairs run out of current, so the runs crowd there.
TABLE_FRACTIONS = (0.0, 0.4, 0.75, 1.0)
TABLE_STOP = 3e-9
TABLE_SETTLE = 1.5e-9


def tune_diode():
    """The ring stage's TUNE diode, as written in ring_stage."""
    text = (ROOT / "cells" / "ring_stage.spice").read_text()
    match = re.search(r"^xmt\s+TUNE\s+TUNE\s+VSS\s+VSS\s+([^;$\n]+)", text, re.M | re.I)
    if not match:
        raise ngspice.SimulationError("ring_stage has no TUNE diode xmt")
    return match.group(1).strip()


def tune_currents(bench, core, points, name="tune_dc"):
    """ring_tune's TUNE current in A at each (band, integral) of `points`.

    TUNE feeds the four stages' diodes, and the stages' other devices only
    take its voltage, so the diodes stand in for the stages. With the whole
    stages in, every operating point went through every fallback, about
    eight CPU-s each. The sweep runs without HBT self-heating, because no HBT
    lies in the DAC's current path. Each point is a transient's first point,
    so the bias core is held as in the ring runs, and the plots are destroyed
    before it, so a point that fails leaves no stale current behind. At the
    default tolerances the same point came out up to 0.3% apart at slow_cold,
    depending on the fallback that solved it, so the tolerances are tight.
    """
    diodes = "".join(f"xtune{k} tune tune 0 0 {tune_diode()}\n" for k in range(4))
    sweep = []
    for band, integral in points:
        sweep += ["destroy all"] + [f"alter vband{k} dc = {((band >> k) & 1) * bench.vdd}" for k in range(4)]
        sweep += [f"alter vint{k} dc = {((integral >> k) & 1) * bench.vdd}" for k in range(10)]
        sweep += ["tran 0.1p 0.2p", "let itune = vtune#branch[0]", f'echo "itune_{band}_{integral} = $&itune"']
    parts = {
        "bias_loads.spice": bias_loads(used=(6,)),
        "tune_codes.spice": bench.codes("band", 0, 4, "band") + bench.codes("int", 0, 10, "int"),
        "tune_diodes.spice": diodes,
        "bias_hold.spice": hold("xbias.", core),
        "tune_sweep.spice": "\n".join(sweep) + "\n",
    }
    body = bench.block("ring_tune_dc", name, parts)
    text = bench.deck("ring_tune current against band and integral code", body)
    header, netlist = ngspice.kit_environment()
    folder = bench.dir / name
    cold = folder / "cells_cold.spice"
    cold.write_text(ngspice.self_heating_off(netlist.read_text()))
    text = text.replace(f".include {netlist}", f".include {cold}")
    found = ngspice.values(bench.run(name, text, seed=False))
    return read_currents(found, points)


def read_currents(found, points):
    """The swept currents from a deck's echoed values, each positive and finite."""
    currents = {}
    for band, integral in points:
        key = f"itune_{band}_{integral}"
        if key not in found:
            raise ngspice.SimulationError(f"the TUNE sweep printed no current for band {band}, integral {integral}")
        if not np.isfinite(found[key]) or found[key] <= 0:
            raise ngspice.SimulationError(f"the TUNE sweep gave {found[key]} A at band {band}, integral {integral}")
        currents[band, integral] = found[key]
    return currents


def pick_runs(currents, fractions=TABLE_FRACTIONS):
    """The points of `currents` nearest the given fractions of the way from the least current to the most."""
    if len(fractions) < 2:
        raise ValueError("the map needs at least two ring runs")
    order = sorted(currents, key=currents.get)
    low, high = currents[order[0]], currents[order[-1]]
    chosen = []
    for fraction in fractions:
        target = low + fraction * (high - low)
        point = min((p for p in order if p not in chosen), key=lambda p: abs(currents[p] - target))
        chosen.append(point)
    return sorted(chosen, key=currents.get)


def frequency_map(currents, frequencies):
    """Monotone cubic (PCHIP) of frequency against TUNE current through the given points."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.shape != frequencies.shape or currents.ndim != 1 or currents.size < 2:
        raise ValueError("the map needs at least two pairs of current and frequency")
    if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(frequencies)):
        raise ValueError("the map's points must be finite")
    order = np.argsort(currents)
    currents, frequencies = currents[order], frequencies[order]
    if np.any(np.diff(currents) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequency must rise with TUNE current at distinct currents")
    curve = PchipInterpolator(currents, frequencies, extrapolate=False)

    def frequency(current):
        if not currents[0] <= current <= currents[-1]:
            raise ValueError(f"{current} A lies outside the mapped currents")
        return float(curve(current))
    return frequency


def table_from(currents, frequency):
    """TuningTable from each band's currents at the integral ends and a frequency map."""
    return ring.TuningTable([(frequency(currents[band, 0]), frequency(currents[band, ring.INT_CODES - 1]))
                             for band in range(ring.BANDS)])


def ring_frequency(bench, core, band, integral, stop=TABLE_STOP, settle=TABLE_SETTLE):
    """The ring's frequency at one code from a lane ring run."""
    time, _, phase = ring_run(bench, core, band, integral, f"table_b{band}_i{integral}", stop=stop)
    # crossings of both directions, because the lowest band gives only two periods at slow_hot
    return window_frequency(measure.crossing_times(time, phase, 0.0), settle, stop)


def ring_table(bench, core, fractions=TABLE_FRACTIONS):
    """TuningTable at the bench's corner from the TUNE sweep and a ring transient at each of `fractions`."""
    ends = [(band, integral) for band in range(ring.BANDS) for integral in (0, ring.INT_CODES - 1)]
    currents = tune_currents(bench, core, ends)
    chosen = pick_runs(currents, fractions)
    frequencies = [ring_frequency(bench, core, band, integral) for band, integral in chosen]
    return table_from(currents, frequency_map([currents[p] for p in chosen], frequencies))


# Proportional step

# Detector 0 votes none, then early (D1 falls), late (E0 falls) and early
# again (E0 rises). The two early windows around the late one cancel the
# slow drift of TUNE after the start, to first order.
VOTE_EDGES = (3.0e-9, 4.5e-9, 6.0e-9)
VOTE_STOP = 7.5e-9
VOTE_GAP = 0.5e-9
EDGE_TIME = 20e-12


def vote_detectors(vcc, edges=VOTE_EDGES):
    """Four alex_pd, detector 0 fed a stepped vote pattern through 100 ohm and the others no vote."""
    high, low = vcc, vcc - 0.35
    early, late, back = edges

    def pwl(levels):
        points, level = [(0.0, levels[0][1])], levels[0][1]
        for time, value in levels[1:]:
            points += [(time - EDGE_TIME / 2, level), (time + EDGE_TIME / 2, value)]
            level = value
        return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in points) + ")"

    e0 = [(0, 1), (late, 0), (back, 1)]
    d1 = [(0, 1), (early, 0)]
    lines = []
    for signal, pattern in (("e0", e0), ("d1", d1)):
        for side, sign in (("p", 1), ("n", 0)):
            levels = [(t, high if bit == sign else low) for t, bit in pattern]
            lines.append(f"v{signal}{side} s{signal}{side} 0 {pwl(levels)}")
            lines.append(f"r{signal}{side} s{signal}{side} {signal}{side} 100")
    lines.append("xpd0 dh dl e0p e0n d1p d1n prop ib8 vcc 0 alex_pd")
    lines += [f"xpd{j} dh dl dh dl dh dl prop ib8 vcc 0 alex_pd" for j in (1, 2, 3)]
    return "\n".join(lines) + "\n"


def window_frequency(crossings, start, stop):
    """Frequency from a line fit of crossing time against count, crossings of both directions."""
    crossings = np.asarray(crossings, dtype=float)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 4:
        raise measure.MeasureError(f"{inside.size} crossings from {start:.3e} to {stop:.3e} s, fewer than 4")
    slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
    if slope <= 0:
        raise measure.MeasureError("crossing times do not increase")
    return 1 / (2 * slope)


def step_latency(crossings, edge, before, after):
    """Time from a vote edge to the ring's half change of period, less half a period.

    Each period is taken between crossings two apart, so it spans a whole
    period and reaches half a step change half a period after the change.
    before and after are the windows (start, stop) that set the old and new
    periods.
    """
    crossings = np.asarray(crossings, dtype=float)
    periods = crossings[2:] - crossings[:-2]
    ends = crossings[2:]
    old = periods[(ends >= before[0]) & (ends <= before[1])]
    new = periods[(ends >= after[0]) & (ends <= after[1])]
    if old.size == 0 or new.size == 0:
        raise measure.MeasureError(f"no periods around the vote edge at {edge:.3e} s")
    half = (old.mean() + new.mean()) / 2
    sign = np.sign(new.mean() - old.mean())
    for n in range(1, periods.size):
        if ends[n] > edge and (periods[n] - half) * sign >= 0:
            fraction = (half - periods[n - 1]) / (periods[n] - periods[n - 1])
            return ends[n - 1] + fraction * (ends[n] - ends[n - 1]) - periods[n] / 2 - edge
    raise measure.MeasureError(f"the period never passes half its change after {edge:.3e} s")


def vote_response(crossings, edges=VOTE_EDGES, stop=VOTE_STOP, gap=VOTE_GAP):
    """Fractional step per vote and worst latency from the ring's crossings under the vote schedule.

    The step is positive when an early vote lowers the frequency.
    """
    early, late, back = edges
    none = window_frequency(crossings, early - 1e-9, early)
    first = window_frequency(crossings, early + gap, late)
    late_frequency = window_frequency(crossings, late + gap, back)
    second = window_frequency(crossings, back + gap, stop)
    step = (late_frequency - (first + second) / 2) / 2 / none
    bounds = (early - 1e-9, *edges, stop)
    latency = max(step_latency(crossings, bounds[k], (bounds[k - 1] + (gap if k > 1 else 0), bounds[k]),
                               (bounds[k] + gap, bounds[k + 1])) for k in (1, 2, 3))
    return step, latency


def proportional_step(bench, core, band=5, integral=512):
    """(fractional step per vote, latency in s) from a ring run with stepped detector votes."""
    name = "prop_step"
    body = ring_body(bench, core, band, integral, name, stop=VOTE_STOP, extra=vote_detectors(bench.vcc))
    text = bench.deck(f"ring with stepped votes at band {band}, integral {integral}", body, ["lane/ring.spice"])
    ring_held_run(bench, name, text)
    wave = read_wrdata(bench.dir / name / f"{name}.txt")
    crossings = measure.crossing_times(wave.scale, wave.vectors["ph"], 0.0)
    return vote_response(crossings)
