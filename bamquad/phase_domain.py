"""The loop's parameters at a corner, its TDC in the phase domain and the logic's set point."""
from dataclasses import dataclass, field

import numpy as np

from bamquad import control, zloop

FREF = 100e6
TREF = 1 / FREF
N = 32
FOSC = N * FREF
TOSC = 1 / FOSC
KV_NOMINAL = 0.38e6


class ModelError(ValueError):
    pass


class NoLock(ModelError):
    """A loop that does not lock within its run: a result, which a bench prints, not a failed run."""


@dataclass(frozen=True)
class Noise:
    """Noise sources of the loop.

    white_fm is the oscillator's jitter accumulation c (s^2 of timing variance a second), so its
    frequency noise is S_f = 2 f0^2 c, and flicker_fm the coefficient K of its 1/f part S_f = K / f
    (Hz^2). tdc and reference are the white timing noise of a TDC sample and of a reference edge (s rms).
    """
    white_fm: float = 0.0
    flicker_fm: float = 0.0
    tdc: float = 0.0
    reference: float = 0.0

    def only(self, name):
        return Noise(**{key: (getattr(self, key) if key == name else 0.0) for key in self.__dataclass_fields__})


def frequency_of(tank, coarse, fine):
    """Oscillator frequency (Hz) of the tank fit a, b, c of f^-2 at the codes."""
    a, b, c = tank
    return (a + b * np.asarray(coarse, float) + c * np.asarray(fine, float)) ** -0.5


def lock_code_of(tank, coarse):
    """Fractional fine code that puts the band on FOSC."""
    a, b, c = tank
    return (FOSC ** -2 - a - b * coarse) / c


def band_of(tank):
    """Coarse code whose lock code lies nearest mid-scale."""
    codes = np.arange(32)
    return int(codes[np.argmin(np.abs(lock_code_of(tank, codes) - 32))])


@dataclass(frozen=True)
class Parameters:
    """A corner's loop, in seconds and hertz.

    The tank follows f^-2 = a + b coarse + c fine, since each bank code adds a fixed count of unit
    capacitors. The vernier reads floor(delay / step + offset) codes, where delay runs from the
    TDC's reference edge to the end of the sampled quadrant, and each dither code delays that
    edge by delta.
    """
    name: str
    tank: tuple
    step: float
    offset: float = 0.0
    delta: float = 0.0
    restart: float = 0.0
    kv_logic: float = 0.0
    noise: Noise = field(default_factory=Noise)
    vern_n: int = control.VERN_N

    def __post_init__(self):
        if len(self.tank) != 3 or not all(np.isfinite(self.tank)):
            raise ModelError("tank needs three finite coefficients a, b, c of f^-2")
        if not self.step > 0 or not np.isfinite(self.step):
            raise ModelError(f"vernier step must be positive (got {self.step})")
        if not 0 <= self.delta < self.step * 2:
            raise ModelError(f"dither step {self.delta} must lie between 0 and two vernier steps")
        if self.nq_logic * 16 > 511:
            raise ModelError(f"Nq {self.nq:.2f} does not fit the logic's 9-bit field")

    @property
    def nq(self):
        return TOSC / 4 / self.step

    @property
    def nq_logic(self):
        return round(self.nq * 16) / 16

    def frequency(self, coarse, fine):
        return frequency_of(self.tank, coarse, fine)

    def kv(self, coarse, fine=32):
        """Fine step in Hz a code (positive: a higher code lowers the frequency)."""
        a, b, c = self.tank
        return 0.5 * c * self.frequency(coarse, fine) ** 3

    def lock_code(self, coarse):
        """Fractional fine code that puts the band on FOSC."""
        return lock_code_of(self.tank, coarse)

    def band(self):
        """Coarse code whose lock code lies nearest mid-scale."""
        return band_of(self.tank)

    def gains(self):
        """alpha and rho as normalised by the logic's K_v."""
        kv = self.kv_logic or float(self.kv(self.band()))
        return zloop.ALPHA * KV_NOMINAL / kv, zloop.RHO * KV_NOMINAL / kv


# tdc

def tdc_count(phase, parameters):
    """Quadrant and vernier count for oscillator phases in cycles (0 at the rising edge of I)."""
    phase = np.mod(np.asarray(phase, float), 1.0)
    quadrant = np.minimum((phase * 4).astype(int), 3)
    delay = ((quadrant + 1) / 4 - phase) * TOSC
    count = np.clip(np.floor(delay / parameters.step + parameters.offset), 0, parameters.vern_n).astype(int)
    return quadrant, count


def tdc_read(phase, parameters):
    """(quad, vern) that the TDC gives for oscillator phases in cycles."""
    quadrant, count = tdc_count(phase, parameters)
    return np.asarray(control.QUADRANT_CODES)[quadrant], (1 << count) - 1


def decoded(phase, parameters):
    """The logic's phase in vernier codes for oscillator phases in cycles."""
    quadrant, count = tdc_count(phase, parameters)
    return (quadrant + 1) * parameters.nq_logic - count


def dither_weights():
    """Probabilities of the dither codes 0 to 14, the sum of two uniform 3-bit codes."""
    return np.convolve(np.full(8, 1 / 8), np.full(8, 1 / 8))


def set_point(parameters):
    """Set point (quadrant, count) on the vernier code boundary nearest mid-quadrant of quadrant 1,
    where the count reads half a quadrant plus the code offset."""
    count = int(round(parameters.nq / 2 + parameters.offset))
    return 1, int(np.clip(count, 1, parameters.vern_n - 1))


def lock_phase(parameters, gain_codes=None):
    """Oscillator phase (cycles) at which the logic's error, averaged over the dither codes, is zero."""
    quarter, count = set_point(parameters)
    target = (quarter + 1) * parameters.nq_logic - count - 0.5
    gain_codes = parameters.delta / parameters.step if gain_codes is None else gain_codes
    codes = np.arange(15)
    weights = dither_weights()
    grid = quarter / 4 + np.linspace(0, 0.25, 4001)
    phases = grid[:, None] + codes * parameters.delta / TOSC
    mean = (decoded(phases, parameters) - codes * gain_codes) @ weights - target
    crossing = np.nonzero((mean[:-1] < 0) & (mean[1:] >= 0))[0]
    if crossing.size == 0:
        raise ModelError("the logic's error never crosses zero within the set quadrant")
    index = crossing[0]
    return float(np.interp(0.0, mean[index:index + 2], grid[index:index + 2]))


def wrapped(error):
    return (np.asarray(error, float) + TOSC / 2) % TOSC - TOSC / 2
