"""Per-line diagnostic of a lane run's demultiplexer outputs.

This is not the lane's bit check, which is azorx.words. It rebuilds each
latch line's order from the waveform's own clocks and merges the lines by
time stamp, so a word whose lines are out of step still passes here, and it
reads the banks a fixed 150 ps after their clock edge. We keep it to tell a
fault in one line from a fault in the word.
"""

import numpy as np

from azorx import measure
from azorx.words import line_pins
from azorx.prbs import UI


def received_bits(wave, vdd):
    """Bits at the data demultiplexer outputs, ordered by the latch clock edge that took each."""
    time = wave.scale
    vec = wave.vectors
    half = vdd / 2
    taken = []
    spans = []
    for line in (0, 2, 4, 6):
        latch_edges = measure.crossing_times(time, vec[f"ck{line}"], 0.0, "rise")
        capture = measure.crossing_times(time, vec[f"xlane.xdmx{line}.ckl"], half, "rise")
        bank = measure.crossing_times(time, vec[f"xlane.xdmx{line}.ckwl"], half, "rise")
        line_data = vec[f"xlane.xdmx{line}.dl"]
        changes = measure.crossing_times(time, line_data, half)
        before = np.searchsorted(latch_edges, changes) - 1
        lag = float(np.median(changes[before >= 0] - latch_edges[before[before >= 0]]))
        sampled = np.interp(capture - 1e-12, time, line_data) > half

        pins = line_pins(line)
        words = []
        for edge in bank:
            last = np.searchsorted(capture, edge) - 1
            if last - 8 < 0 or edge + 150e-12 > time[-1]:
                continue
            values = [np.interp(edge + 150e-12, time, vec[pin]) > half for pin in pins]
            words.append((last, values))
        if not words:
            raise measure.MeasureError(f"no complete word on data line {line}")

        # Which capture edge fills Q0 is settled by agreement with the line itself.
        best = None
        for offset in (-1, 0, 1, 2):
            agree = sum(values[i] == sampled[last - (7 - i) - offset]
                        for last, values in words for i in range(8) if 0 <= last - (7 - i) - offset < sampled.size)
            if best is None or agree > best[0]:
                best = (agree, offset)
        offset = best[1]
        line_taken = []
        for last, values in words:
            for i in range(8):
                index = last - (7 - i) - offset
                if not 0 <= index < capture.size:
                    continue
                source = latch_edges[latch_edges <= capture[index] - lag]
                if len(source):
                    line_taken.append((source[-1], int(values[i])))
        if not line_taken:
            raise measure.MeasureError(f"no bit on data line {line} traces back to a latch edge")
        spans.append((min(t for t, _ in line_taken), max(t for t, _ in line_taken)))
        taken += line_taken

    # The lines' first and last words fall at different times, so the stream
    # is cut to the span that every line covers. Outside it the stream has
    # holes, which no single latency can align.
    start = max(first for first, _ in spans)
    stop = min(last for _, last in spans)
    taken = sorted(item for item in taken if start <= item[0] <= stop)
    times = np.array([t for t, _ in taken])
    keep = np.concatenate(([True], np.diff(times) > UI / 4))
    return [bit for (t, bit), k in zip(taken, keep) if k]
