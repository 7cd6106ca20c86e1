"""Lane parameters at one corner, as the block simulations give them."""

from dataclasses import dataclass

from model.ring import TuningTable


@dataclass
class LaneParams:
    corner: str
    table: TuningTable
    dac_step: float          # A a code, measured at this corner
    dark_threshold: float    # A of photocurrent where the latches switch, at DAC code 32
    ipp: float               # A, peak-to-peak photocurrent
    crossing: float          # A, photocurrent at the eye's crossing level
    eye_ua: float            # inner eye referred to the photocurrent, A
    prop_step: float         # fractional ring frequency step for one net vote
    prop_latency: float      # s from a vote to the ring's step
    noise_rms: float = 1.2e-6        # A rms, input referred
    random_jitter_rms: float = 1e-12  # s rms
