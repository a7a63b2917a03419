"""Drives the logic's pins in Icarus from the model's plant, one reference period at a time."""

import math
from dataclasses import dataclass, field

from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

CLOCK_DELAY_S = 150e-12   # REFCK to CKLOG, reference buffer and toggle flop
PULSE_DELAY_S = 60e-12    # REFCK to the start of a PFD output pulse
STATES = ("reset", "search", "acquire", "handover", "locked", "fail")
LOCKED = 4


@dataclass
class Record:
    """What one reference period showed: plant state and the logic's outputs at its start."""
    time_s: float
    phase_error_s: float
    f_vco: float
    vtune: float
    up_width_s: float
    dn_width_s: float
    band: int
    preset: int
    lock: int
    calfail: int
    state: int


@dataclass
class Loop:
    """The plant closed around the RTL; run() advances it until stopped."""
    dut: object
    plant: object
    f_ref: float
    records: list = field(default_factory=list)
    running: bool = True
    origin_ps: int = 0
    cycle_index: int = 0
    pending: list = field(default_factory=list)
    error: Exception | None = None

    def controls(self):
        dut = self.dut
        return (int(dut.band.value), int(dut.preset.value), int(dut.fllen.value), int(dut.ssen.value),
                int(dut.dzsel.value), int(dut.div_rst.value))

    async def run(self):
        """Runs until stopped; an error in the plant stops the loop and is kept for the case."""
        try:
            await self.periods()
        except Exception as error:
            self.error = error
            self.running = False

    async def periods(self):
        dut = self.dut
        period = 1.0 / self.f_ref
        self.origin_ps = get_sim_time("ps")
        clock = 0

        while self.running:
            start_ps = self.origin_ps + round(self.cycle_index * period * 1e12)
            now = get_sim_time("ps")
            if start_ps > now:
                await Timer(start_ps - now, "ps")

            band, preset, fllen, ssen, dzsel, div_rst = self.controls()
            cycle = self.plant.cycle(band, preset, fllen, ssen, dzsel, div_rst)
            self.records.append(Record(start_ps * 1e-12, cycle.phase_error_s, cycle.f_vco, cycle.vtune,
                                       cycle.up_width_s, cycle.dn_width_s, band, preset,
                                       int(dut.lock.value), int(dut.calfail.value),
                                       int(dut.sequencer.state.value)))

            # EDGES OF THIS PERIOD
            events = self.pending
            clock ^= 1
            events.append((CLOCK_DELAY_S, dut.clk, clock))
            half_tap = 8.0 / cycle.f_vco
            for edge in cycle.tap16_edges:
                events += [(edge, dut.tap16, 1), (edge + half_tap, dut.tap16, 0)]
            if cycle.divck_edge is not None:
                events += [(cycle.divck_edge, dut.divck, 1), (cycle.divck_edge + 2 * half_tap, dut.divck, 0)]
            for width, pin in ((cycle.up_width_s, dut.pfd_up), (cycle.dn_width_s, dut.pfd_dn)):
                if width > 0:
                    events += [(PULSE_DELAY_S, pin, 1), (PULSE_DELAY_S + max(width, 1e-12), pin, 0)]

            # Edges past this period move to the next one, with times from its start.
            events.sort(key=lambda event: event[0])
            self.pending = [(offset - period, pin, value) for offset, pin, value in events if offset >= period]
            for offset, pin, value in events:
                if offset >= period:
                    break
                at_ps = start_ps + max(round(offset * 1e12), 0)
                now = get_sim_time("ps")
                if at_ps > now:
                    await Timer(at_ps - now, "ps")
                pin.value = value

            self.cycle_index += 1


async def write_register(dut, address, data):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    await Timer(1, "ns")
    return int(dut.reg_rdata.value)


def lock_rise(records, after_s=0.0):
    """Index of the first period after AFTER_S in which lock reads high, or None."""
    for index, record in enumerate(records):
        if record.time_s >= after_s and record.lock:
            return index
    return None


def nearest_band_error(params, f_target, band, vtune):
    """How much farther BAND is from the target than the nearest band, at the preset VTUNE (Hz)."""
    distances = {candidate: abs(params.f_vco(candidate, vtune) - f_target) for candidate in params.bands}
    return distances[band] - min(distances.values())


def phase_times(records, start_s, end_s):
    """Time spent in each sequencer state between START_S and END_S (s)."""
    times = {}
    for record, following in zip(records, records[1:]):
        if start_s <= record.time_s < end_s:
            name = STATES[record.state] if record.state < len(STATES) else str(record.state)
            times[name] = times.get(name, 0.0) + following.time_s - record.time_s
    return times
