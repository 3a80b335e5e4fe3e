"""Bit-exact copy of the loop logic in rtl/, one call a reference cycle.

Control.cycle(sample, ...) stands for one rising edge of the reference: the resets, the preset
and the register bus are the inputs in force at that edge, sample is the TDC's (quad, vern)
taken at it, and the result is the outputs from that edge to the next. The sample is captured
after the edge and reaches the codes two edges later.
"""
from dataclasses import dataclass, fields

import numpy as np

VERN_N = 24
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


# sequencer states
OFF, BIAS, CAL, LOOP, HOLD, STANDBY, WAKE, FAIL = range(8)
BIAS_WAIT = 100
# band search steps and windows
S_IDLE, S_SAR, S_LOW, S_HIGH, S_KV24, S_KV40, S_NORM, S_FINISH = range(8)
SAR_WINDOW, WINDOW, GUARD = 400, 200, 4
# tdc_norm stages and the gain numerators
N_IDLE, N_NQ, N_MULTIPLY, N_CHECK, N_FINE, N_STEP, N_GAIN_P, N_GAIN_I = range(8)
GAIN_P_NUM, GAIN_I_NUM = 64694109, 1104535   # alpha 20.5 and rho 0.35 at K_v 0.38 MHz, see tdc_norm
# lock detection
LOCK_WINDOW, STREAK, LOSS = 400, 64, 16
THRESHOLD_RESET, WAKE_RESET = 32, 80
T_BITS = 21
DIV_BITS = 12
QUOTIENT_BITS = 16
HOP_STAY, HOP_UP, HOP_DOWN = 0, 1, -1


@dataclass
class State:
    # sequencer
    pending: int = 0
    seq: int = OFF
    timer: int = 0
    cal_start: int = 0
    tail: int = 8
    # registers
    mode: int = 0
    threshold: int = THRESHOLD_RESET
    wake_wait: int = WAKE_RESET
    # loop settings
    gain_p: int = 0
    gain_i: int = 0
    nq: int = 0
    quadrant_set: int = 0
    count_set: int = 0
    wait: int = SETTLE - 1
    # divider count, in the reference domain after its two flops
    div: int = 0
    near: int = 0
    far: int = 0
    # phase slope
    slope_sample: tuple = (0, 0, 0)
    last_quadrant: int = 0
    last_count: int = 0
    first: int = 0
    primed: int = 0
    turns: int = 0
    # band search
    step: int = S_IDLE
    search_timer: int = 0
    counting: int = 0
    bit: int = 0
    code: int = 0
    base: int = 0
    slope_clear: int = 0
    norm_clear: int = 0
    norm_start: int = 0
    has_high: int = 0
    windows: tuple = ((0, 0),) * 4
    code_load: int = 0
    code_coarse: int = 16
    code_fine: int = 32
    code_integral: int = 512
    band: int = 16
    cal_done: int = 0
    cal_failed: int = 0
    # tdc_norm and its divider
    stage: int = 0
    window: int = 0
    mul_bit: int = 0
    product: int = 0
    multiplicand: int = 0
    multiplier: int = 0
    phases: tuple = (0, 0, 0, 0)
    samples: int = 0
    hits: int = 0
    div_start: int = 0
    norm_done: int = 0
    norm_failed: int = 0
    norm_nq: int = 0
    fine16: int = 0
    step16: int = 0
    norm_gain_p: int = 0
    norm_gain_i: int = 0
    remainder: int = 0
    divisor: int = 0
    left: int = 0
    busy: int = 0
    overflow: int = 0
    check: int = 0
    quotient: int = 0
    div_done: int = 0
    # lock detection
    lock_timer: int = 0
    lock_base: int = 0
    under: int = 0
    over: int = 0
    count_ok: int = 0
    lock: int = 0
    # loop
    sampled: int = 0
    sample_valid: int = 0
    quadrant: int = 0
    count: int = 0
    offset: int = 0
    lfsr: tuple = (SEED_A, SEED_B)
    code_dither: int = 0
    codes: tuple = (0, 0)
    delays: tuple = (0, 0, 0)
    dither_gain: int = 0
    lms: int = 0
    coarse: int = 16
    fine: int = 32
    integral: int = 32 << FRAC
    residue: int = 0
    clamped: int = 0
    hopped: int = HOP_STAY
    hop_step: int = 0
    quad_fault: int = 0
    error: int = 0
    hold: tuple = (0, 0)


class Control:
    """The logic, register for register."""

    def __init__(self):
        self.state = State()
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

    def cycle(self, sample, settings=Settings(), preset_load=False, rst_n=True, reg_addr=0, div_edges=0,
              reg_we=False, reg_wdata=0):
        """One rising edge; div_edges counts div_out's rising edges since the last one, and
        reg_we, reg_addr and reg_wdata are the register bus in force at the edge."""
        quad, vern = sample
        if not (0 <= quad < 16 and 0 <= vern < 1 << VERN_N):
            raise ControlError(f"tdc sample {sample!r} does not fit 4 and {VERN_N} bits")
        if not isinstance(settings, Settings):
            raise ControlError("settings must be a Settings")
        if not (isinstance(div_edges, (int, np.integer)) and 0 <= div_edges < 8):
            raise ControlError(f"div_edges = {div_edges!r} is not 0 to 7 edges in a reference cycle")
        if not (0 <= reg_addr < 16 and 0 <= reg_wdata < 256):
            raise ControlError(f"register address {reg_addr!r} or data {reg_wdata!r} does not fit 4 and 8 bits")
        if not rst_n:
            self.state = State(hold=(1, 1))
        elif self.state.hold[0]:
            # registers leave reset two edges after rst_n rises
            self.state.hold = (self.state.hold[1], 0)
        else:
            self._edge(settings, int(bool(preset_load)), int(div_edges), int(bool(reg_we)), reg_addr, reg_wdata)
        # the sample of this edge, held from the falling edge to the next rising one
        self.captured = (quad, vern)
        return self._outputs(settings, int(bool(preset_load)), int(bool(rst_n)), reg_addr)

    def _edge(self, given, preset, div_edges, we, addr, wdata):
        s = self.state
        old = State(**vars(s))
        nq, quadrant_set, count_set = s.nq, s.quadrant_set, s.count_set
        active = preset or s.pending
        settled = s.wait == 0
        running = s.seq == LOOP
        restart = active or not settled or not running
        take = not restart
        update = s.sampled and not restart
        div_total = s.far

        # stage b: the sample unwrapped at the last edge, and a coarse hop from the integrator
        error = ((s.quadrant - quadrant_set) * nq + 16 * (count_set - s.count) + 8 + s.offset - s.delays[2])
        limited = abs(error) > ERROR_LIMIT
        error = clamp(error, -ERROR_LIMIT, ERROR_LIMIT)
        top = s.integral >> (FRAC + 3)
        hop_up = update and top == 7 and s.hopped != HOP_UP and s.coarse != 31 and s.hop_step != 0
        hop_down = update and top == 0 and s.hopped != HOP_DOWN and s.coarse != 0 and s.hop_step != 0
        shift = -(s.hop_step << (FRAC - 4)) if hop_up else (s.hop_step << (FRAC - 4)) if hop_down else 0
        code_sum = (s.gain_p + s.gain_i) * error + s.integral + s.residue + shift
        fine_next = clamp(code_sum >> FRAC, 0, 63)
        integral_next = clamp(s.integral + s.gain_i * error + shift, 0, INTEGRAL_MAX)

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
        settings_load = active or s.cal_done

        # the calibration's blocks, the lock and the sequencer, each from the registers
        # before this edge (old)
        moved, slope = self._phase_slope(old, quadrant, valid, count)
        use_high = self._norm_choice(old)[1]
        changes = [slope, self._band_search(old, active, div_total, use_high),
                   self._tdc_norm(old, moved, old.slope_sample[2], given.set_count), self._divider(old),
                   self._lock_detect(old, running and not active, update, error, div_total),
                   self._sequencer(old, given, active, preset, we and addr == 3, wdata)]
        for values in changes:
            for name, value in values.items():
                setattr(s, name, value)
        if we and addr == 0:
            s.mode = wdata & 3
        elif we and addr == 9:
            s.threshold = wdata
        elif we and addr == 10:
            s.wake_wait = wdata
        s.div = (old.div + div_edges) % (1 << DIV_BITS)
        s.near, s.far = s.div, old.near

        # settings: a preset's from the ports, a calibration's own
        if settings_load:
            own = not active
            s.gain_p = old.norm_gain_p if own else given.gain_p
            s.gain_i = old.norm_gain_i if own else given.gain_i
            s.nq = old.norm_nq if own else given.cal_nq
            s.quadrant_set, s.count_set = given.set_quadrant, given.set_count
            s.wait = SETTLE - 1
        elif old.wait:
            s.wait = old.wait - 1

        s.sampled = int(take)
        s.sample_valid = int(valid)
        if restart:
            s.quadrant, s.count, s.offset = quadrant_set, count_set, 0
        elif take:
            s.quadrant, s.count, s.offset = quadrant, count, offset
        if settings_load:
            s.lfsr = (SEED_A, SEED_B)
            s.dither_gain = signed(given.preset_dither_gain, DITHER_GAIN_BITS)
        else:
            s.lfsr = (a, b)
            s.dither_gain = clamp(old.dither_gain + old.lms, -512, 511)
        s.lms = direction if track else 0
        s.codes = (old.code_dither, old.codes[0])
        s.code_dither = code_next
        s.delays = (delay_next, old.delays[0], old.delays[1])

        # the filter: a load from a preset or the band search, else its update
        if old.cal_done:
            s.hop_step = old.step16
        if active or old.code_load:
            if active:
                s.coarse, s.fine, integral = given.preset_coarse, given.preset_fine, given.preset_integral
            else:
                s.coarse, s.fine, integral = old.code_coarse, old.code_fine, old.code_integral
            s.integral = integral << (FRAC - 4)
            s.residue = s.clamped = 0
            s.hopped = HOP_STAY
        elif update:
            s.fine, s.integral = fine_next, integral_next
            s.residue = code_sum & ((1 << FRAC) - 1)
            s.clamped = int(limited)
            s.error = error
            if hop_up:
                s.coarse = old.coarse + 1
                s.hopped = HOP_STAY if old.hopped == HOP_DOWN else HOP_UP
            elif hop_down:
                s.coarse = old.coarse - 1
                s.hopped = HOP_STAY if old.hopped == HOP_UP else HOP_DOWN
        if active:
            s.quad_fault = 0
        elif update and not old.sample_valid:
            s.quad_fault = 1

    # blocks of the calibration, lock and sequence: each returns the registers it changes

    @staticmethod
    def _phase_slope(s, quadrant, valid, count):
        """The calibration window's turns and first count, from the sample registered at the
        last edge, and whether that sample moved; the sample of this edge is registered."""
        q, v, c = s.slope_sample
        turn = (q - s.last_quadrant) % 4
        passed = {1: 1, 3: -1, 2: 2 if c > s.last_count else -2}.get(turn, 0)
        moved = int(s.counting and v and s.primed and (turn != 0 or c != s.last_count))
        n = dict(slope_sample=(quadrant, int(valid), count))
        if s.slope_clear:
            n.update(last_quadrant=q, last_count=c, first=c, primed=v, turns=0)
        elif s.counting and v:
            n.update(last_quadrant=q, last_count=c, primed=1)
            if not s.primed:
                n["first"] = c
            else:
                n["turns"] = signed(s.turns + passed, 11)
        return moved, n

    @staticmethod
    def _band_search(s, abort, div_total, use_high):
        n = dict(slope_clear=0, norm_clear=0, norm_start=0, code_load=0, cal_done=0, cal_failed=0)
        counted = (div_total - s.base) % (1 << DIV_BITS)
        window_end = s.counting and s.search_timer == 0
        codes = 16 * (s.first - s.last_count)
        if abort:
            n.update(step=S_IDLE, counting=0)
            return n
        if s.cal_start:
            n.update(step=S_SAR, bit=4, code=0, counting=0, search_timer=GUARD - 1, norm_clear=1, code_load=1,
                     code_coarse=16, code_fine=32, code_integral=512)
            return n
        if s.step == S_IDLE:
            return n
        if s.search_timer:
            n["search_timer"] = s.search_timer - 1
        if not s.counting and s.search_timer == 0 and s.step not in (S_NORM, S_FINISH):
            # guard over: the window opens on this edge's count and phase
            n.update(counting=1, base=div_total, slope_clear=1,
                     search_timer=(SAR_WINDOW if s.step == S_SAR else WINDOW) - 1)
        if window_end:
            n.update(counting=0, search_timer=GUARD - 1)
        window = {S_LOW: 0, S_HIGH: 1, S_KV24: 2, S_KV40: 3}.get(s.step)
        if window is not None and window_end:
            n["windows"] = s.windows[:window] + ((s.turns, codes),) + s.windows[window + 1:]
        if s.step == S_SAR and window_end:
            n["code_load"] = 1
            kept = s.code | (1 << s.bit) if counted >= SAR_WINDOW else s.code
            if s.bit == 0:
                n.update(step=S_LOW, code=kept, code_coarse=kept)
            else:
                n.update(bit=s.bit - 1, code=kept, code_coarse=kept | (1 << (s.bit - 1)))
        elif s.step == S_LOW and window_end:
            n.update(has_high=int(s.code != 31), code_load=1)
            if s.code != 31:
                n.update(step=S_HIGH, code_coarse=s.code + 1)
            else:
                n.update(step=S_KV24, code_fine=24)
            if (s.code == 31 and counted >= WINDOW + 2) or (s.code == 0 and counted <= WINDOW - 2):
                n.update(step=S_IDLE, cal_failed=1, code_load=0)
        elif s.step == S_HIGH and window_end:
            n.update(step=S_KV24, code_load=1, code_coarse=s.code, code_fine=24)
        elif s.step == S_KV24 and window_end:
            n.update(step=S_KV40, code_load=1, code_fine=40)
        elif s.step == S_KV40 and window_end:
            n.update(step=S_NORM, norm_start=1)
        elif s.step == S_NORM and s.norm_done:
            n["step"] = S_IDLE if s.norm_failed else S_FINISH
            if s.norm_failed:
                n["cal_failed"] = 1
        elif s.step == S_FINISH:
            n.update(step=S_IDLE, cal_done=1, code_load=1, code_coarse=s.code + use_high, code_fine=s.fine16 >> 4,
                     code_integral=s.fine16, band=s.code + use_high)
        return n

    @staticmethod
    def _norm_choice(s):
        """tdc_norm's slope, nearer band and its residue from the window phases."""
        low, high, t24, t40 = s.phases
        slope = signed(t24 - t40, 22)
        use_high = int(bool(s.has_high and abs(high) < abs(low)))
        chosen = high if use_high else low
        return slope, use_high, chosen, low - high

    @staticmethod
    def _tdc_norm(s, moved, count, count_set):
        n = dict(div_start=0, norm_done=0)
        if s.norm_clear:
            n.update(stage=N_IDLE, samples=0, hits=0, norm_failed=0)
            return n
        if s.counting and s.step != S_SAR and moved and s.samples != (1 << 12) - 1:
            n["samples"] = s.samples + 1
            n["hits"] = s.hits + int(count_set - 2 <= count <= count_set + 1)
        slope, use_high, chosen, band_step = Control._norm_choice(s)
        done, quotient = s.div_done, s.quotient
        if s.stage == N_IDLE and s.norm_start:
            n.update(stage=N_NQ, div_start=1)
        elif s.stage == N_NQ and done:
            n.update(norm_nq=quotient & 511, stage=N_MULTIPLY, window=0, mul_bit=0, product=0,
                     multiplicand=s.windows[0][0], multiplier=quotient & 511)
            if s.hits == 0 or quotient > 511 or quotient < 32:
                n.update(norm_failed=1, norm_done=1, stage=N_IDLE)
        elif s.stage == N_MULTIPLY:
            codes = s.windows[s.window][1]
            if s.mul_bit == 9:
                phases = list(s.phases)
                phases[s.window] = signed(s.product + codes, 21)
                following = (s.window + 1) % 4
                n.update(phases=tuple(phases), product=0, mul_bit=0, window=following,
                         multiplicand=s.windows[following][0], multiplier=s.norm_nq)
                if s.window == 3:
                    n["stage"] = N_CHECK
            else:
                if s.multiplier & 1:
                    n["product"] = signed(s.product + s.multiplicand, 21)
                n.update(multiplicand=signed(s.multiplicand << 1, 21), multiplier=s.multiplier >> 1,
                         mul_bit=s.mul_bit + 1)
        elif s.stage == N_CHECK:
            if slope <= 0:
                n.update(norm_failed=1, norm_done=1, stage=N_IDLE)
            else:
                n.update(stage=N_FINE, div_start=1)
        elif s.stage == N_FINE and done:
            n["fine16"] = ((512 - quotient) if chosen < 0 else (512 + quotient)) & 1023
            if quotient > (512 if chosen < 0 else 496):
                n.update(norm_failed=1, norm_done=1, stage=N_IDLE)
            else:
                n.update(stage=N_STEP, div_start=1)
        elif s.stage == N_STEP and done:
            n.update(step16=quotient if (s.has_high and band_step > 0 and quotient < 4096) else 0,
                     stage=N_GAIN_P, div_start=1)
        elif s.stage == N_GAIN_P and done:
            n.update(norm_gain_p=quotient, stage=N_GAIN_I, div_start=1)
        elif s.stage == N_GAIN_I and done:
            n.update(norm_gain_i=quotient, stage=N_IDLE, norm_done=1)
        return n

    @staticmethod
    def _divider(s):
        if s.div_start:
            slope, use_high, chosen, band_step = Control._norm_choice(s)
            if s.stage == N_NQ:
                dividend, divisor = s.samples << 6, s.hits
            else:
                dividend = {N_FINE: abs(chosen) << 8, N_STEP: band_step << 8,
                            N_GAIN_P: GAIN_P_NUM}.get(s.stage, GAIN_I_NUM)
                divisor = slope
            dividend %= 1 << 28
            divisor %= 1 << 22
            return dict(remainder=dividend, divisor=divisor, left=QUOTIENT_BITS, busy=1, check=1, quotient=0,
                        div_done=0)
        if s.check:
            return dict(overflow=int(s.remainder >> QUOTIENT_BITS >= s.divisor), check=0)
        if s.busy:
            aligned = s.divisor << (QUOTIENT_BITS - 1)
            fits = int(s.remainder >= aligned)
            width = 22 + QUOTIENT_BITS
            n = dict(left=s.left - 1, remainder=((s.remainder - aligned * fits) << 1) % (1 << width))
            quotient = ((s.quotient << 1) | fits) % (1 << QUOTIENT_BITS)
            if s.left == 1:
                n.update(busy=0, div_done=1)
                if s.overflow:
                    quotient = (1 << QUOTIENT_BITS) - 1
            n["quotient"] = quotient
            return n
        return dict(div_done=0)

    @staticmethod
    def _lock_detect(s, enable, update, error, div_total):
        if not enable:
            return dict(lock_timer=LOCK_WINDOW - 1, lock_base=div_total, under=0, over=0, count_ok=0, lock=0)
        n = {}
        counted = (div_total - s.lock_base) % (1 << DIV_BITS)
        in_range = LOCK_WINDOW - 1 <= counted <= LOCK_WINDOW + 1
        if s.lock_timer == 0:
            n.update(lock_timer=LOCK_WINDOW - 1, lock_base=div_total, count_ok=int(in_range))
        else:
            n["lock_timer"] = s.lock_timer - 1
        if update:
            if abs(error) <= s.threshold:
                n["over"] = 0
                if s.under != STREAK:
                    n["under"] = s.under + 1
            else:
                n["under"] = 0
                if s.over != LOSS:
                    n["over"] = s.over + 1
        if s.over == LOSS or (s.lock_timer == 0 and not in_range):
            n["lock"] = 0
        elif s.under == STREAK and s.count_ok:
            n["lock"] = 1
        return n

    @staticmethod
    def _sequencer(s, given, active, preset, tail_write, wdata):
        n = dict(pending=preset, cal_start=0)
        if s.timer:
            n["timer"] = s.timer - 1
        if active:
            n.update(seq=LOOP, tail=given.preset_tail)
            return n
        if tail_write:
            n["tail"] = wdata & 15
        if s.seq == OFF:
            n.update(seq=BIAS, timer=BIAS_WAIT - 1)
        elif s.seq == BIAS and s.timer == 0:
            n.update(seq=CAL, cal_start=1)
        elif s.seq == CAL:
            if s.cal_failed:
                n["seq"] = FAIL
            elif s.cal_done:
                n["seq"] = LOOP
        elif s.seq == LOOP:
            if s.mode == 1:
                n["seq"] = HOLD
            elif s.mode == 2:
                n["seq"] = STANDBY
        elif s.seq == HOLD:
            if s.mode == 2:
                n["seq"] = STANDBY
            elif s.mode != 1:
                n["seq"] = LOOP
        elif s.seq == STANDBY and s.mode != 2:
            n.update(seq=WAKE, timer=s.wake_wait)
        elif s.seq == WAKE and s.timer == 0:
            n["seq"] = HOLD if s.mode == 1 else LOOP
        return n

    def _outputs(self, given, preset, rst_n, reg_addr):
        s = self.state
        active = int(bool(rst_n and (preset or s.pending)))
        if active:
            coarse, fine, tail = given.preset_coarse, given.preset_fine, given.preset_tail
        else:
            coarse, fine, tail = s.coarse, s.fine, s.tail
        all_on = int(bool(active or s.seq in (CAL, LOOP, HOLD, WAKE)))
        en_bias = int(bool(active or s.seq != OFF))
        en_lane = int(bool(active or s.seq in (LOOP, HOLD, WAKE)))
        running = int(s.seq == LOOP)
        at_rail = int(s.fine in (0, 63))
        status = (s.quad_fault << 3) | (s.clamped << 2) | (at_rail << 1) | running
        slope = self._norm_choice(s)[0] % (1 << 22)
        readback = {0: (s.mode << 6) | (int(s.seq == FAIL) << 5) | (s.lock << 4) | status,
                    1: coarse, 2: fine, 3: tail, 4: s.nq >> 1, 5: (slope >> 8) & 255, 6: s.gain_p >> 8,
                    7: (s.gain_i >> 4) & 255, 8: (s.dither_gain % 1024) >> 2, 9: s.threshold, 10: s.wake_wait,
                    11: s.seq, 12: s.hop_step >> 4, 13: s.band}.get(reg_addr, 0)
        # no dither while the calibration reads the TDC
        dither = 0 if s.step != S_IDLE else s.code_dither
        return Outputs(coarse, fine, tail, en_bias, all_on, en_lane, all_on, all_on, dither, s.lock,
                       status, readback)


def tdc_sample(phase, nq16):
    """TDC code for an oscillator phase in sixteenths of a vernier code, as the logic reads it
    with no seam: a sample in quadrant q at count c reads (q + 1) nq - 16 c."""
    if nq16 <= 0:
        raise ControlError("nq must be positive")
    phase %= 4 * nq16
    quadrant = int(phase // nq16)
    count = clamp(int(((quadrant + 1) * nq16 - phase) // 16), 0, VERN_N)
    return QUADRANT_CODES[quadrant], (1 << count) - 1

