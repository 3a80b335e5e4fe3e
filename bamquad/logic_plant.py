"""The oscillator, divider and TDC around the logic, one reference cycle a step, for the
logic's own cases: cold lock, band edges, hops, standby, hold and loss of lock.

The plant reads the codes and the dither code that the logic put out after an edge, runs
the oscillator at the tank's frequency for one reference period, and returns the divider's
rising edges in that period and the TDC sample at the next edge, the form that
Control.cycle and the logic's test bench take. The oscillator runs only with its core
enabled; a restart puts its phase where the case says.
"""
from dataclasses import dataclass

import numpy as np

from bamquad import control
from bamquad.phase_domain import N, TOSC, TREF, Parameters, tdc_read


class PlantError(ValueError):
    pass


@dataclass
class Plant:
    parameters: Parameters
    phase: float = 0.0            # oscillator cycles since the start, at the last reference edge
    divider: float = 0.0          # the divider's phase offset in oscillator cycles
    skew: float = 0.0             # extra width of quadrant 1 in cycles, a duty or phase skew
    bubble_every: int = 0         # a bubble in every nth sample's vernier code
    invalid_every: int = 0        # every nth sample's quadrant record holds no gate, or two, in turn
    drift: float = 0.0            # frequency drift in Hz a reference cycle
    offset_hz: float = 0.0
    edges: int = 0

    def __post_init__(self):
        if not isinstance(self.parameters, Parameters):
            raise PlantError("parameters must be the model's Parameters")
        if not 0 <= self.skew < 0.05:
            raise PlantError(f"skew {self.skew} must lie between 0 and 0.05 cycle")
        if self.invalid_every < 0 or self.bubble_every < 0:
            raise PlantError("bubble_every and invalid_every must not be negative")

    def frequency(self, coarse, fine):
        return float(self.parameters.frequency(coarse, fine)) + self.offset_hz

    def advance(self, coarse, fine, dither, running=True):
        """One reference period at these codes; returns (div_edges, (quad, vern)) at the next edge."""
        if not (0 <= coarse < 32 and 0 <= fine < 64 and 0 <= dither < 16):
            raise PlantError(f"codes {coarse}, {fine}, {dither} are out of range")
        before = self.phase
        if running:
            self.phase += self.frequency(coarse, fine) * TREF
        self.offset_hz += self.drift
        div_edges = int(np.floor((self.phase + self.divider) / N) - np.floor((before + self.divider) / N))
        return div_edges, self.sample(dither)

    def sample(self, dither):
        p = self.parameters
        phase = (self.phase + dither * p.delta / TOSC) % 1.0
        # a skew widens quadrant 1 into quadrant 2 by moving the sampler's threshold there
        if self.skew and 0.5 <= phase < 0.5 + self.skew:
            phase = 0.5 - 1e-9
        quad, vern = tdc_read(phase, p)
        quad, vern = int(quad), int(vern)
        self.edges += 1
        if self.bubble_every and self.edges % self.bubble_every == 0 and vern >> 3:
            vern ^= 1 << 1
        if self.invalid_every and self.edges % self.invalid_every == 0:
            if (self.edges // self.invalid_every) % 2:
                quad = 0
            else:
                quad |= ((quad << 1) | (quad >> 3)) & 0xF
        return quad, vern


def run(plant, settings, cycles, events=None, logic=None):
    """Closed loop of the logic's bit-exact copy and the plant over cycles reference edges.

    events maps an edge to a dict of changes before it: rst_n, preset_load, reg_we with
    reg_addr and reg_wdata, restart (a phase jump in cycles), drift or offset_hz. Returns
    the stimulus lines, in the order Control.cycle takes them, and the outputs after each edge.
    """
    logic = logic or control.Control()
    events = events or {}
    outputs = logic.cycle((0, 0), settings, rst_n=False)
    lines, rows = [], []
    bus = dict(rst_n=True, preset_load=False, reg_we=False, reg_addr=0, reg_wdata=0)
    for edge in range(cycles):
        change = dict(events.get(edge, {}))
        if "restart" in change:
            plant.phase += change.pop("restart")
        for name in ("drift", "offset_hz"):
            if name in change:
                setattr(plant, name, change.pop(name))
        bus.update(change)
        unknown = set(bus) - {"rst_n", "preset_load", "reg_we", "reg_addr", "reg_wdata"}
        if unknown:
            raise PlantError(f"unknown event fields {sorted(unknown)}")
        div_edges, sample = plant.advance(outputs.coarse, outputs.fine, outputs.dither, bool(outputs.en_core))
        lines.append(dict(sample=sample, settings=settings, div_edges=div_edges, **bus))
        outputs = logic.cycle(sample, settings, preset_load=bus["preset_load"], rst_n=bus["rst_n"],
                              reg_addr=bus["reg_addr"], div_edges=div_edges, reg_we=bus["reg_we"],
                              reg_wdata=bus["reg_wdata"])
        rows.append(outputs)
        bus["reg_we"] = False
    return lines, rows
