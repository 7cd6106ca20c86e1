"""PRBS7 lane sequence and its PWL photocurrent stimulus for ngspice."""

from pathlib import Path

UI = 100e-12
RISE_20_80 = 20e-12
PREAMBLE = (1, 1, 0, 0) * 4
PRBS7_PERIOD = 127
SEED = 0x7F


def prbs7(length, seed=SEED):
    """PRBS7 bits for the polynomial x^7 + x^6 + 1, with x one bit of delay.

    The seed's seven bits, most significant first, are the first seven bits
    of the sequence, and every later bit is b[n] = b[n-6] xor b[n-7].
    """
    if not 0 < seed < 1 << 7:
        raise ValueError(f"PRBS7 seed must be a non-zero 7-bit value, got {seed!r}")
    if length < 0:
        raise ValueError(f"length must not be negative, got {length}")

    bits = [(seed >> (6 - k)) & 1 for k in range(7)]
    while len(bits) < length:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:length]


def lane_bits(prbs_length=PRBS7_PERIOD, seed=SEED):
    """The lane's sent sequence: the 1100 preamble, then PRBS7."""
    return list(PREAMBLE) + prbs7(prbs_length, seed)


def pwl_points(bits, amplitude, ui=UI, delay=200e-12, rise_20_80=RISE_20_80):
    """Corner points of an NRZ current with linear edges.

    Bit k occupies [delay + k*ui, delay + (k+1)*ui). Each edge is a straight
    ramp centred on the bit boundary, so the 50% crossing sits on the
    boundary and the ramp takes rise_20_80 / 0.6 from 0 to 100%. The current
    is 0 before the first bit and holds the last level after the last one.
    """
    bits = _check_bits(bits)
    ramp = rise_20_80 / 0.6
    if not 0 < ramp < ui:
        raise ValueError(f"edge of {ramp:.3g} s (0 to 100%) does not fit a UI of {ui:.3g} s")
    if delay < ramp / 2:
        raise ValueError(f"delay {delay:.3g} s leaves no room for the first edge")
    if amplitude <= 0:
        raise ValueError(f"amplitude must be positive, got {amplitude}")

    times = [0.0]
    values = [0.0]
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            boundary = delay + index * ui
            times += [boundary - ramp / 2, boundary + ramp / 2]
            values += [level * amplitude, bit * amplitude]
            level = bit

    end = delay + len(bits) * ui
    if end > times[-1]:
        times.append(end)
        values.append(level * amplitude)
    return times, values


def write_pwl_source(path, bits, amplitude, name="Iph", plus="0", minus="iph", **edges):
    """Write an include file holding one PWL current source card.

    ngspice 45 takes no `pwl file=` on its core sources, so the points go
    inline on continuation lines. With the default nodes the current flows
    from ground through the source into `iph`.
    """
    times, values = pwl_points(bits, amplitude, **edges)
    lines = [f"{name} {plus} {minus} pwl("]
    lines += [f"+ {time:.9e} {value:.9e}" for time, value in zip(times, values)]
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_pwl_table(path, bits, amplitude, **edges):
    """Write the same points as a two-column table for an XSPICE filesource.

    The filesource reads plain numbers only, so no SI suffixes are written.
    """
    times, values = pwl_points(bits, amplitude, **edges)
    text = "".join(f"{time:.9e} {value:.9e}\n" for time, value in zip(times, values))
    Path(path).write_text(text)
    return Path(path)


def _check_bits(bits):
    bits = list(bits)
    if not bits:
        raise ValueError("no bits to send")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    return [int(bit) for bit in bits]
