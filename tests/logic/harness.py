"""The plant around azorx_logic in Icarus, batch by batch of words."""

import json
import os
from dataclasses import dataclass

from cocotb.triggers import RisingEdge

from model import plant as lane_plant
from model.plant import params_from_dict

WORDS = 8

# registers
STATUS = 0x00
BAND = 0x01
INT_CODE = 0x02
DAC_CODE = 0x03
DARK_CODE = 0x04
FA_TARGET = 0x05
FA_TOLERANCE = 0x06
INT_THRESHOLD = 0x07
BAND_TIMEOUT = 0x08
TRIM_TIMEOUT = 0x09
LOCK_TIMEOUT = 0x0A
LIGHT_WAIT = 0x0B
LOS_ASSERT_CODE = 0x0C
LOS_DEASSERT_CODE = 0x0D
TRIM_SETTLE = 0x0E
PRBS_ERRORS = 0x10
PRBS_WORDS = 0x11
CONTROL = 0x12

# states
STATE_NAMES = {0: "BAND", 1: "TRIM", 2: "WAIT_LIGHT", 3: "LOCK", 4: "DATA", 5: "FAIL", 7: "RESET"}
BAND_STATE, TRIM, WAIT_LIGHT, LOCK, DATA, FAIL, RESET = 0, 1, 2, 3, 4, 5, 7


def load_params(path=None):
    path = path or os.environ["AZORX_PARAMS"]
    with open(path) as handle:
        return params_from_dict(json.load(handle))


@dataclass
class Status:
    band: int
    int_code: int
    dac_code: int
    assert_code: int
    deassert_code: int
    rdata: int

    @classmethod
    def unpack(cls, value):
        return cls(value & 0xF, (value >> 4) & 0x3FF, (value >> 14) & 0x1FF,
                   (value >> 23) & 0x3F, (value >> 29) & 0x3F, (value >> 48) & 0xFFFF)


class Lane:
    """Drives the bench top with a plant and keeps a trace of the codes."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.words = 0
        self.status = None
        self.state = RESET
        self.fail_code = 0
        self.trim_skipped = False
        self.rebanded = False
        self.trace = []
        self.trace_every = 64
        self._reads = []

    @property
    def time_s(self):
        return self.plant.time

    async def reset(self, batches=8):
        """Hold rst_n low for a few batches while the plant keeps feeding words."""
        self.dut.rst_n.value = 0
        self.dut.reg_we.value = 0
        self.dut.reg_addr.value = STATUS
        self.dut.reg_wdata.value = 0
        self._feed(self._codes_at_reset())
        for _ in range(batches):
            await self.step()
        self.dut.rst_n.value = 1

    @staticmethod
    def _codes_at_reset():
        return Status(0, 0, 32, lane_plant.LOS_ASSERT_CODE, lane_plant.LOS_DEASSERT_CODE, 0)

    def _feed(self, status):
        """Compute the next batch from the codes and hand it to the bench top."""
        data, edges, periods, los = self.plant.words(
            WORDS, status.band, status.int_code, status.dac_code, status.assert_code, status.deassert_code)
        self.dut.next_data.value = sum(word << (32 * slot) for slot, word in enumerate(data))
        self.dut.next_edges.value = sum(word << (32 * slot) for slot, word in enumerate(edges))
        self.dut.next_half_fs.value = sum(int(round(period * 0.5e15)) << (32 * slot)
                                          for slot, period in enumerate(periods))
        self.dut.los.value = int(los[-1])
        self.words += WORDS

    async def step(self):
        """One batch: read the codes and STATUS, then compute the batch after next."""
        await RisingEdge(self.dut.batch)
        status = Status.unpack(self.dut.observed.value.to_unsigned())
        self.status = status
        if self._reads:
            self._advance_register(status)
        else:
            self.state = status.rdata & 0x7
            self.fail_code = (status.rdata >> 3) & 0xF
            self.trim_skipped = bool(status.rdata >> 7 & 1)
            self.rebanded = bool(status.rdata >> 10 & 1)
        self._feed(status)
        if self.words % self.trace_every == 0:
            self.trace.append((self.plant.time, status.band, status.int_code, status.dac_code,
                               self.plant.ring_hz, self.state))

    def _advance_register(self, status):
        operation = self._reads[0]
        if operation["phase"] == 0:
            self.dut.reg_addr.value = operation["address"]
            if operation["write"] is not None:
                self.dut.reg_wdata.value = operation["write"]
                self.dut.reg_we.value = 1
            operation["phase"] = 1
        elif operation["phase"] == 1:
            self.dut.reg_we.value = 0
            operation["phase"] = 2
        else:
            operation["value"] = status.rdata
            self.dut.reg_addr.value = STATUS
            self._reads.pop(0)
            operation["phase"] = 3

    async def access(self, address, write=None):
        """Register read or write between batches; returns the read value."""
        operation = {"address": address, "write": write, "phase": 0, "value": None}
        self._reads.append(operation)
        while operation["phase"] != 3:
            await self.step()
        # let STATUS come back before the next batch reads it
        await self.step()
        await self.step()
        return operation["value"]

    async def write(self, address, value):
        await self.access(address, value)

    async def read(self, address):
        return await self.access(address)

    async def run(self, words):
        end = self.words + words
        while self.words < end:
            await self.step()

    async def until(self, condition, words):
        """Step until condition(lane) holds; False when `words` pass first."""
        end = self.words + words
        while self.words < end:
            await self.step()
            if condition(self):
                return True
        return False

