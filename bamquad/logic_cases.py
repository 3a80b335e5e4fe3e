"""The logic bench's cases: each closes the logic around the plant (tank, divider and TDC from
the phase-domain model's parameters) and judges the outcome.

A case gives its parameters, port settings, length, events and plant options, and a check
that turns the record of a run into a list of failures (empty when the case passes). The
same cases run on control.py (Runner with Control) and on the RTL in Icarus through cocotb
(bamquad.logic_bench_tests), so a case judges the logic and not its copy.

Corners take the tank from the osc bench and the TDC step from the tdc bench, schematic
figures at each corner: the highest frequency with every bank off, K_v, and the least fine span
in coarse steps, which sets the band step near 3.2 GHz (a tank linear in f^-2 through the
lowest frequency as well would make the bands 40 % too wide there, since the banks are not);
and the vernier step and 7 delta.
"""
from dataclasses import dataclass, field, replace

import numpy as np

from bamquad import control, logic_plant
from bamquad.phase_domain import FOSC, FREF, TOSC, TREF, Parameters, lock_phase, set_point, wrapped

BAND_STEP = 16e6
COLD_LOCK_S = 50e-6            # cold lock within 50 us, the specification's row
RELOCK_S = 2e-6                # relock from standby after a 100 ps step within 2 us
LOCK_PS = 10.0                 # phase error under 10 ps, the same rows
STANDBY_EDGE, WAKE_EDGE = 3800, 4100
CORNERS = {
    # f_high (GHz, every bank off), K_v (MHz), fine span (coarse steps), vernier step (ps), 7 delta (steps)
    "tt": (3.533, 0.445, 1.56, 7.11, 1.12),
    "ss": (3.350, 0.420, 1.49, 9.99, 1.18),
    "ff": (3.732, 0.448, 1.62, 4.69, 1.20),
}


class CaseError(ValueError):
    pass


def corner_parameters(corner):
    """Tank f^-2 = a + b coarse + c fine through the highest frequency, with the corner's K_v at
    3.2 GHz and a coarse step of 64 / span fine codes."""
    if corner not in CORNERS:
        raise CaseError(f"no corner {corner!r}")
    high, kv, span, step, seven_delta = CORNERS[corner]
    c = 2 * kv * 1e6 / FOSC ** 3
    a = (high * 1e9) ** -2
    b = c * 64 / span
    return Parameters(name=corner, tank=(a, b, c), step=step * 1e-12, delta=seven_delta * step * 1e-12 / 7)


def band_parameters(lock, band, kv=0.445e6, step=6.56e-12):
    """A tank whose band `band` reaches 3.2 GHz at fine code `lock`, bands 16 MHz apart."""
    c = 2 * kv / FOSC ** 3
    b = 2 * BAND_STEP / FOSC ** 3
    a = FOSC ** -2 - b * band - c * lock
    return Parameters(name="bands", tank=(a, b, c), step=step, delta=1.2 * step / 7)


def port_settings(p, **given):
    """The ports a cold start needs: the set point and the dither gain; a preset adds its codes."""
    quarter, count = set_point(p)
    values = dict(set_quadrant=quarter, set_count=count, preset_dither_gain=int(round(p.delta / p.step * 128)),
                  cal_nq=int(round(p.nq * 16)))
    values.update(given)
    return control.Settings(**values)


@dataclass
class Record:
    """What a run left: the outputs after each edge, the logic's error (sixteenths of a code)
    and the oscillator's phase at each edge (cycles)."""
    parameters: Parameters
    rows: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    phases: list = field(default_factory=list)

    def phase_error_ps(self):
        """The oscillator's phase error at each edge against the lock phase, where the logic's
        error averaged over the dither codes is zero, within half a cycle."""
        lock = lock_phase(self.parameters)
        return wrapped((np.asarray(self.phases, float) - lock) * TOSC) * 1e12

    def column(self, name):
        return np.array([row[name] for row in self.rows])

    def first(self, test, start=0):
        return next((edge for edge in range(start, len(self.rows)) if test(self.rows[edge])), None)

    def settled(self, start, limit_ps=LOCK_PS):
        """Edges from start until the oscillator's phase error stays under limit_ps for good
        (over at least the last 30 edges), or None."""
        error = np.abs(self.phase_error_ps()[start:])
        over = np.nonzero(error >= limit_ps)[0]
        if error.size == 0 or (over.size and over[-1] >= error.size - 30):
            return None
        return int(over[-1] + 1) if over.size else 0


@dataclass
class Case:
    name: str
    parameters: Parameters
    settings: control.Settings
    cycles: int
    check: object
    events: dict = field(default_factory=dict)
    plant: dict = field(default_factory=dict)

    def new_plant(self):
        return logic_plant.Plant(self.parameters, divider=3.3, **self.plant)


class Run:
    """One case's closed loop, edge by edge, around any logic that gives the outputs after an
    edge: the caller feeds each edge's inputs (inputs()) and hands back the outputs (take())."""

    FIELDS = ("coarse", "fine", "tail", "en_bias", "en_core", "en_lane", "en_tdc", "en_div", "dither", "lock",
              "status", "reg_rdata")

    def __init__(self, case):
        self.case = case
        self.plant = case.new_plant()
        self.record = Record(case.parameters)
        self.bus = dict(rst_n=1, preset_load=0, reg_we=0, reg_addr=0, reg_wdata=0)
        self.outputs = None
        self.edge = 0

    def inputs(self):
        """The bus, the divider's edges and the TDC sample for the coming edge."""
        if self.outputs is None:
            raise CaseError("the outputs after reset come first")
        change = dict(self.case.events.get(self.edge, {}))
        if "restart" in change:
            self.plant.phase += change.pop("restart")
        for name in ("drift", "offset_hz"):
            if name in change:
                setattr(self.plant, name, change.pop(name))
        if set(change) - set(self.bus):
            raise CaseError(f"{self.case.name}: unknown event fields {sorted(set(change) - set(self.bus))}")
        self.bus.update(change)
        out = self.outputs
        div_edges, sample = self.plant.advance(out["coarse"], out["fine"], out["dither"], bool(out["en_core"]))
        return dict(self.bus), div_edges, sample

    def take(self, outputs, error, initial=False):
        missing = set(self.FIELDS) - set(outputs)
        if missing:
            raise CaseError(f"outputs lack {sorted(missing)}")
        self.outputs = outputs
        if initial:
            return
        self.record.rows.append(dict(outputs))
        self.record.errors.append(error)
        self.record.phases.append(self.plant.phase)
        self.bus["reg_we"] = 0
        self.edge += 1

    @property
    def done(self):
        return self.edge >= self.case.cycles

    def failures(self):
        return list(self.case.check(self.record))


def run_on_model(case):
    """The case on control.py; returns its list of failures."""
    logic = control.Control()
    run = Run(case)
    out = logic.cycle((0, 0), case.settings, rst_n=False)
    run.take(vars(out), 0, initial=True)
    while not run.done:
        bus, div_edges, sample = run.inputs()
        out = logic.cycle(sample, case.settings, preset_load=bus["preset_load"], rst_n=bus["rst_n"],
                          reg_addr=bus["reg_addr"], div_edges=div_edges, reg_we=bus["reg_we"],
                          reg_wdata=bus["reg_wdata"])
        run.take(vars(out), logic.state.error)
    return run.failures(), run.record


# checks

def expect(failures, condition, text):
    if not condition:
        failures.append(text)


def cold_lock_check(record):
    failures = []
    p, rows = record.parameters, record.rows
    locked = record.first(lambda row: row["lock"])
    expect(failures, locked is not None, "never locked")
    if locked is None:
        return failures
    expect(failures, all(row["lock"] for row in rows[locked:]), "lost lock after locking")
    settled = record.settled(0)
    expect(failures, settled is not None and settled * TREF <= COLD_LOCK_S,
           f"error under {LOCK_PS} ps only from edge {settled}, past {COLD_LOCK_S * 1e6:.0f} us")
    band = rows[-1]["coarse"]
    expect(failures, abs(p.lock_code(band) - 32) <= 27 + 18, f"band {band} needs fine code {p.lock_code(band):.1f}")
    expect(failures, 0 <= p.lock_code(band) <= 63, f"band {band} cannot reach 3.2 GHz")
    return failures


def invalid_check(record):
    # reads with no gate or two repeat the last error, so the loop locks as a clean one and
    # the status keeps the quadrant fault
    failures = cold_lock_check(record)
    expect(failures, record.rows[-1]["status"] & 8, "no quadrant fault in the status")
    return failures


def fail_check(record):
    failures = []
    rows = record.rows
    failed = record.first(lambda row: row["reg_rdata"] & 0x20)
    expect(failures, failed is not None, "no failure status")
    expect(failures, not any(row["lock"] for row in rows), "lock asserted")
    expect(failures, not any(row["status"] & 1 for row in rows), "the loop ran")
    expect(failures, rows[-1]["en_bias"] and not rows[-1]["en_core"], "failure state not bias alone")
    return failures


def hop_check(record):
    # the drift's ramp holds a steady error, so lock is judged by the detector alone
    failures = []
    expect(failures, record.first(lambda row: row["lock"]) is not None, "never locked")
    expect(failures, all(row["lock"] for row in record.rows[3600:]), "lock lost under the drift")
    coarse = record.column("coarse")
    hops = np.nonzero(np.diff(coarse[3600:]))[0]
    expect(failures, len(hops) == 1, f"{len(hops)} hops under the drift, not one")
    if len(hops) == 1:
        edge = hops[0] + 3601
        fine = record.column("fine")
        expect(failures, coarse[edge] == coarse[edge - 1] + 1, "the hop went the wrong way")
        expect(failures, fine[edge - 1] - fine[edge] > 20, "the fine code did not move by the coarse step")
    return failures


def relock_check(record):
    failures = []
    rows = record.rows
    standby = rows[STANDBY_EDGE + 10]
    expect(failures, standby["en_bias"] and not standby["en_core"] and not standby["en_div"],
           "standby is not bias alone")
    expect(failures, rows[WAKE_EDGE - 1]["coarse"] == rows[STANDBY_EDGE - 1]["coarse"], "codes not retained")
    settled = record.settled(WAKE_EDGE)
    expect(failures, settled is not None and settled * TREF <= RELOCK_S,
           f"relock took {settled} edges, past {RELOCK_S * 1e6:.0f} us")
    expect(failures, rows[-1]["lock"], "no lock at the end")
    return failures


def preset_check(record):
    failures = []
    rows = record.rows
    expect(failures, all(row["en_bias"] and row["en_core"] and row["en_div"] and row["en_tdc"] for row in rows),
           "a preset dropped an enable")
    settled = record.settled(0)
    expect(failures, settled is not None and settled * TREF <= 10e-6, f"settled only at edge {settled}")
    expect(failures, rows[-1]["lock"], "no lock")
    return failures


def hold_check(record):
    failures = []
    rows = record.rows
    held = {(row["coarse"], row["fine"]) for row in rows[3802:4000]}
    expect(failures, len(held) == 1, "codes moved in hold")
    expect(failures, not any(row["status"] & 1 for row in rows[3802:4000]), "the loop ran in hold")
    expect(failures, rows[-1]["lock"], "no lock after hold")
    return failures


def loss_check(record):
    failures = []
    rows = record.rows
    expect(failures, rows[3899]["lock"], "not locked before the step")
    lost = record.first(lambda row: not row["lock"], 3900)
    expect(failures, lost is not None and lost - 3900 <= 40, "lock not lost after the step")
    if lost is not None:
        back = record.first(lambda row: row["lock"], lost)
        expect(failures, back is not None, "lock did not return")
    return failures


def ratio_check(record):
    # the loop is held open at its preset codes while the oscillator runs a reference
    # frequency away, so the phase stands still and the error stays small
    failures = []
    expect(failures, not any(row["lock"] for row in record.rows), "false lock off N = 32")
    small = np.abs(np.array(record.errors[100:], float)) <= 32
    expect(failures, small.mean() > 0.9, "the error was not small, so the count went untested")
    return failures


def cases():
    tt = corner_parameters("tt")
    step = 100e-12 / TOSC
    standby = lambda restart: {STANDBY_EDGE: dict(reg_we=1, reg_addr=0, reg_wdata=2),
                               WAKE_EDGE: dict(reg_we=1, reg_addr=0, reg_wdata=0, restart=restart + step)}
    alpha, rho = tt.gains()
    band = tt.band()
    preset = port_settings(tt, preset_coarse=band, preset_fine=int(round(tt.lock_code(band))),
                           preset_integral=int(round(16 * tt.lock_code(band))), preset_tail=11,
                           gain_p=int(round(alpha / (4 * tt.nq_logic) * 2 ** 14)),
                           gain_i=int(round(rho / (4 * tt.nq_logic) * 2 ** 14)))
    found = [Case(f"cold_lock_{corner}", corner_parameters(corner), port_settings(corner_parameters(corner)), 4300,
                  cold_lock_check) for corner in CORNERS]
    # the tt calibration's seam of -4.25 codes, the counts' offset at the quadrant's end, takes
    # ff's 16.7-code quadrant up to 20 of the 24 codes in the band search
    upper = replace(corner_parameters("ff"), offset=4.25)
    found.append(Case("upper_codes_ff", upper, port_settings(upper), 4300, cold_lock_check))
    for name, band_needed in (("band_search_fails_low", -3), ("band_search_fails_high", 36)):
        p = band_parameters(32, band_needed)
        found.append(Case(name, p, port_settings(p), 3600, fail_check))
    midway = band_parameters(32 + BAND_STEP / 0.445e6 / 2, 14)
    found.append(Case("midway_between_bands", midway, port_settings(midway), 4300, cold_lock_check))
    drift = band_parameters(48, 14)
    found.append(Case("slow_drift_hop", drift, port_settings(drift), 6000, hop_check, {3700: dict(drift=2e3)}))
    for restart in (-0.5, -0.25, 0.0, 0.25, 0.49):
        found.append(Case(f"standby_relock_{restart:+.2f}", tt, port_settings(tt), 4600, relock_check,
                          standby(restart)))
    found.append(Case("preset_start", tt, preset, 1200, preset_check,
                      {0: dict(preset_load=1), 4: dict(preset_load=0)}, dict(phase=0.2)))
    found.append(Case("bubble_code", tt, port_settings(tt), 4300, cold_lock_check, plant=dict(bubble_every=7)))
    found.append(Case("skewed_quadrant", tt, port_settings(tt), 4300, cold_lock_check, plant=dict(skew=0.01)))
    found.append(Case("invalid_records", tt, port_settings(tt), 4300, invalid_check, plant=dict(invalid_every=5)))
    found.append(Case("hold", tt, port_settings(tt), 4500, hold_check,
                      {3800: dict(reg_we=1, reg_addr=0, reg_wdata=1), 3850: dict(offset_hz=0.5e6),
                       4000: dict(reg_we=1, reg_addr=0, reg_wdata=0)}))
    found.append(Case("loss_of_lock", tt, port_settings(tt), 4600, loss_check, {3900: dict(restart=0.33)}))
    # the oscillator at exactly 31 or 33 reference periods a cycle, its phase on the lock phase
    fine = int(round(tt.lock_code(band)))
    open_loop = port_settings(tt, preset_coarse=band, preset_fine=fine, preset_integral=16 * fine, gain_p=0, gain_i=0)
    for ratio in (31, 33):
        offset = ratio * FREF - float(tt.frequency(band, fine))
        found.append(Case(f"no_lock_at_n{ratio}", tt, open_loop, 1500, ratio_check,
                          {0: dict(preset_load=1), 4: dict(preset_load=0)},
                          dict(offset_hz=offset, phase=lock_phase(tt))))
    return found
