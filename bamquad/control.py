"""Bit-exact copy of the loop logic in rtl/, one call a reference cycle.

Control.cycle(sample, ...) stands for one rising edge of the reference: the resets, the preset
and the register bus are the inputs in force at that edge, sample is the TDC's (quad, vern)
taken at it, and the result is the outputs from that edge to the next. The sample is captured
after the edge and reaches the codes two edges later.
"""
from dataclasses import dataclass, field, fields

VERN_N = 16
FRAC = 18
SETTLE = 4
OFFSET_LIMIT = 1 << 16
ERROR_LIMIT = 256
INTEGRAL_MAX = (1 << (FRAC + 6)) - 1
DITHER_GAIN_BITS = 10
NQ_BITS = 9   # Nq in sixteenths of a vernier code, up to 31.94 codes: ff reads 16.7 to 17.1
SEED_A, TAPS_A = 0x2B5D, 0x6000
SEED_B, TAPS_B = 0x1C3A7, 0x12000
QUADRANT_CODES = (0b1001, 0b1100, 0b0110, 0b0011)


class ControlError(ValueError):
    pass


@dataclass(frozen=True)
class Settings:
    """Preset and calibration inputs, named and scaled as the logic's ports."""
    preset_coarse: int = 16
    preset_fine: int = 32
    preset_integral: int = 512
    preset_tail: int = 8
    preset_dither_gain: int = 0
    cal_nq: int = 128
    set_quadrant: int = 1
    set_count: int = 2
    gain_p: int = 16384
    gain_i: int = 4096

    def __post_init__(self):
        widths = dict(preset_coarse=5, preset_fine=6, preset_integral=10, preset_tail=4,
                      preset_dither_gain=DITHER_GAIN_BITS, cal_nq=NQ_BITS, set_quadrant=2,
                      set_count=VERN_N.bit_length(), gain_p=16, gain_i=16)
        for name, bits in widths.items():
            value = getattr(self, name)
            if not isinstance(value, int) or not 0 <= value < 1 << bits:
                raise ControlError(f"{name} = {value!r} is not a {bits}-bit field")


@dataclass(frozen=True)
class Outputs:
    coarse: int
    fine: int
    tail: int
    en_bias: int
    en_core: int
    en_lane: int
    en_tdc: int
    en_div: int
    dither: int
    lock: int
    status: int
    reg_rdata: int

    def row(self):
        return [getattr(self, item.name) for item in fields(self)]


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def clamp(value, low, high):
    return max(low, min(high, value))


# tdc decoding

def clean_code(vern):
    """Bubble-corrected vernier code: the majority of each code and its two neighbours."""
    padded = [1] + [(vern >> i) & 1 for i in range(VERN_N)] + [0]
    return [int(padded[i] + padded[i + 1] + padded[i + 2] >= 2) for i in range(VERN_N)]


def bisect(clean):
    """Count of a cleaned code found by bisection, as the logic's mux tree finds it."""
    base, span = 0, 1 << VERN_N.bit_length()
    while span > 1:
        split = base + span // 2
        if split <= VERN_N and clean[split - 1]:
            base = split
        span //= 2
    return base


def decode(quad):
    """Quadrant and validity of the I Q Ib Qb samples."""
    in_phase, quadrature, in_phase_bar, quadrature_bar = ((quad >> bit) & 1 for bit in (3, 2, 1, 0))
    quadrant = {(1, 0): 0, (1, 1): 1, (0, 1): 2, (0, 0): 3}[(in_phase, quadrature)]
    return quadrant, in_phase != in_phase_bar and quadrature != quadrature_bar


# dither

def lfsr_step(state, taps):
    for _ in range(3):
        state = (state >> 1) ^ (taps if state & 1 else 0)
    return state


def dither_codes(count):
    """Dither codes leaving the logic after each edge from a reset or preset."""
    a, b, codes = SEED_A, SEED_B, []
    for _ in range(count):
        a, b = lfsr_step(a, TAPS_A), lfsr_step(b, TAPS_B)
        codes.append((a & 7) + (b & 7))
    return codes


@dataclass
class State:
    pending: int = 0
    enabled: int = 0
    running: int = 0
    tail: int = 8
    settings: Settings = field(default_factory=Settings)
    wait: int = SETTLE - 1
    sampled: int = 0
    sample_valid: int = 0
    quadrant: int = 0
    count: int = 0
    offset: int = 0
    lfsr: tuple = (SEED_A, SEED_B)
    code: int = 0
    codes: tuple = (0, 0)
    delays: tuple = (0, 0, 0)
    dither_gain: int = 0
    lms: int = 0
    coarse: int = 16
    fine: int = 32
    integral: int = 32 << FRAC
    residue: int = 0
    clamped: int = 0
    quad_fault: int = 0
    error: int = 0
    hold: tuple = (0, 0)


RESET_SETTINGS = Settings(preset_coarse=0, preset_fine=0, preset_integral=0, preset_tail=0, preset_dither_gain=0,
                          cal_nq=0, set_quadrant=0, set_count=0, gain_p=0, gain_i=0)


class Control:
    """The logic, register for register."""

    def __init__(self):
        self.state = State(settings=RESET_SETTINGS)
        self.captured = (0, 0)

    @property
    def dither_gain(self):
        """g_d in vernier codes."""
        return self.state.dither_gain / 2 ** 7

    @property
    def integral(self):
        """Integral path in fine codes."""
        return self.state.integral / 2 ** FRAC

    @property
    def error(self):
        """Clamped error of the last filter update, in vernier codes."""
        return self.state.error / 16

    def cycle(self, sample, settings=Settings(), preset_load=False, rst_n=True, reg_addr=0):
        quad, vern = sample
        if not (0 <= quad < 16 and 0 <= vern < 1 << VERN_N):
            raise ControlError(f"tdc sample {sample!r} does not fit 4 and {VERN_N} bits")
        if not isinstance(settings, Settings):
            raise ControlError("settings must be a Settings")
        if not rst_n:
            self.state = State(settings=RESET_SETTINGS, hold=(1, 1))
        elif self.state.hold[0]:
            # registers leave reset two edges after rst_n rises
            self.state.hold = (self.state.hold[1], 0)
        else:
            self._edge(settings, int(bool(preset_load)))
        # the sample of this edge, held from the falling edge to the next rising one
        self.captured = (quad, vern)
        return self._outputs(settings, int(bool(preset_load)), int(bool(rst_n)), reg_addr)

    def _edge(self, given, preset):
        s = self.state
        held = s.settings
        nq, quadrant_set, count_set = held.cal_nq, held.set_quadrant, held.set_count
        active = preset or s.pending
        settled = s.wait == 0
        restart = active or not settled
        take = s.running and not restart
        update = s.sampled and not restart
        sample_valid_before = s.sample_valid

        # stage b: the sample unwrapped at the last edge
        error = ((s.quadrant - quadrant_set) * nq + 16 * (count_set - s.count) + 8 + s.offset - s.delays[2])
        limited = abs(error) > ERROR_LIMIT
        error = clamp(error, -ERROR_LIMIT, ERROR_LIMIT)
        code_sum = (held.gain_p + held.gain_i) * error + s.integral + s.residue
        fine_next = clamp(code_sum >> FRAC, 0, 63)
        integral_next = clamp(s.integral + held.gain_i * error, 0, INTEGRAL_MAX)

        # stage a: the sample latched at the last edge
        quad, vern = self.captured
        quadrant, valid = decode(quad)
        count = bisect(clean_code(vern))
        turn = (quadrant - s.quadrant) % 4
        forward = turn == 1 or (turn == 2 and count > s.count)
        backward = turn == 3 or (turn == 2 and count <= s.count)
        cycle = 4 * nq
        offset = s.offset
        if forward and quadrant < s.quadrant and offset + cycle < OFFSET_LIMIT:
            offset += cycle
        elif backward and quadrant > s.quadrant and offset - cycle >= -OFFSET_LIMIT:
            offset -= cycle

        # dither and its gain
        a, b = lfsr_step(s.lfsr[0], TAPS_A), lfsr_step(s.lfsr[1], TAPS_B)
        code_next = (a & 7) + (b & 7)
        delay_next = (code_next * s.dither_gain + 4) >> 3
        direction = (error > 0) - (error < 0)
        direction *= (s.codes[1] > 7) - (s.codes[1] < 7)
        track = update and not limited

        # settings
        if active:
            s.settings, s.wait = given, SETTLE - 1
        elif s.wait:
            s.wait -= 1

        s.pending = preset
        s.sampled = int(take)
        s.sample_valid = int(valid)
        if active:
            s.enabled = s.running = 1
            s.tail = given.preset_tail
        if restart:
            s.quadrant, s.count, s.offset = given.set_quadrant, given.set_count, 0
        elif take:
            s.quadrant, s.count, s.offset = quadrant, count, offset
        if active:
            s.lfsr = (SEED_A, SEED_B)
            s.dither_gain = signed(given.preset_dither_gain, DITHER_GAIN_BITS)
        else:
            s.lfsr = (a, b)
            s.dither_gain = clamp(s.dither_gain + s.lms, -512, 511)
        s.lms = direction if track else 0
        s.codes = (s.code, s.codes[0])
        s.code = code_next
        s.delays = (delay_next, s.delays[0], s.delays[1])
        if active:
            s.coarse, s.fine = given.preset_coarse, given.preset_fine
            s.integral = given.preset_integral << (FRAC - 4)
            s.residue = s.clamped = 0
        elif update:
            s.fine, s.integral = fine_next, integral_next
            s.residue = code_sum & ((1 << FRAC) - 1)
            s.clamped = int(limited)
            s.error = error
        if active:
            s.quad_fault = 0
        elif update and not sample_valid_before:
            s.quad_fault = 1

    def _outputs(self, given, preset, rst_n, reg_addr):
        s = self.state
        active = int(bool(rst_n and (preset or s.pending)))
        if active:
            coarse, fine, tail = given.preset_coarse, given.preset_fine, given.preset_tail
        else:
            coarse, fine, tail = s.coarse, s.fine, s.tail
        enabled = int(bool(active or s.enabled))
        at_rail = int(s.fine in (0, 63))
        status = (s.quad_fault << 3) | (s.clamped << 2) | (at_rail << 1) | s.running
        readback = {0: status, 1: coarse, 2: fine, 3: tail}.get(reg_addr, 0)
        return Outputs(coarse, fine, tail, enabled, enabled, enabled, enabled, enabled, s.code, 0, status, readback)


def tdc_sample(phase, nq16):
    """TDC code for an oscillator phase in sixteenths of a vernier code, as the logic reads it
    with no seam: a sample in quadrant q at count c reads (q + 1) nq - 16 c."""
    if nq16 <= 0:
        raise ControlError("nq must be positive")
    phase %= 4 * nq16
    quadrant = int(phase // nq16)
    count = clamp(int(((quadrant + 1) * nq16 - phase) // 16), 0, VERN_N)
    return QUADRANT_CODES[quadrant], (1 << count) - 1

