import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bamquad import loop, osc, spice

ROOT = Path(__file__).resolve().parent.parent

# codes near 3.2 GHz at tt, every block enabled, the tail at its code
COARSE = 16
FINE = 32
DITHER = 7
START = 20e-9
STOP = 40e-9
# share of reference cycles in which a logic net toggles, for the logic's estimate
ACTIVITY = 0.2


class PowerError(RuntimeError):
    pass


def levels(value, bits):
    return [(value >> bit) & 1 for bit in reversed(range(bits))]


def deck(corner, lanes=True):
    """The analog top with fixed codes and enables, its TDC outputs into flop inputs, over two
    reference cycles after start-up."""
    vdd = corner["vdd"]
    codes = levels(COARSE, 5) + levels(FINE, 6) + levels(osc.TAIL_CODE, 4)
    enables = [1, 1, 1 if lanes else 0, 1, 1]
    # the dither delay's code is held at mid-range through the top's own kit buffers, where the
    # logic's code would move it every cycle
    dither = levels(DITHER, 4)
    drives = [f"vcode_{name} {name} 0 {vdd * bit:g}"
              for name, bit in zip(loop.CODE_NODES + loop.ENABLE_NODES + loop.DITHER_NODES, codes + enables + dither)]
    loads = [f"xflop_{name} {name} 0 0 vdd vdd nc_{name} sky130_fd_sc_hd__buf_2" for name in loop.TDC_NODES]
    chip = " ".join(["ref_in", "ref"] + loop.CODE_NODES + loop.ENABLE_NODES + loop.DITHER_NODES + ["div_out"]
                    + loop.TDC_NODES
                    + ["cki", "ckib", "ckq", "ckqb", "vdd", "0"])
    period = 1 / loop.FREF
    lines = [
        f"* bamquad power, {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        *(f".include {level}" for level in loop.LEVELS),
        f"vdd vdd 0 {vdd}",
        f"vref refsource 0 pulse(0 {vdd} {loop.FIRST_EDGE:g} 200p 200p {period / 2 - 200e-12:g} {period:g})",
        "rref refsource ref_in 50",
        f"xchip {chip} bamquad",
        *drives,
        "* the logic's capture flops and the divider's counter input",
        *loads,
        "xflop_div div_out 0 0 vdd vdd nc_div sky130_fd_sc_hd__buf_2",
        *loop.start_kicks("xchip.", True),
        ".options method=trap klu",
        ".control",
        "save i(vdd) v(xchip.ip) v(xchip.in)",
        f"tran {loop.TOSC / loop.STEPS_PER_CYCLE:.4g} {STOP:g} 0 {loop.TOSC / loop.STEPS_PER_CYCLE:.4g}",
        f"meas tran supply avg i(vdd) from={START:g} to={STOP:g}",
        "let swing = v(xchip.ip)-v(xchip.in)",
        f"meas tran swing_max max swing from={START:g} to={STOP:g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analog_mw(corner, lanes, name):
    log = spice.run(deck(corner, lanes), corner["folder"], name)
    values = spice.measures(log, ["supply", "swing_max"])
    if values["swing_max"] < 0.2:
        raise PowerError(f"{name}: the oscillator did not start ({values['swing_max']:.3f} V peak)")
    return -values["supply"] * corner["vdd"] * 1e3, spice.cpu_seconds(log)


def total_power(report):
    """Total power (W) from OpenSTA's report_power."""
    for line in report.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            return float(fields[4])
    raise PowerError("report_power printed no total")


def logic_mw(folder):
    """The logic's power at tt from the stock flow's synthesis, unplaced, at ACTIVITY."""
    environment = dict(os.environ, OUT=str(folder))
    synthesis = subprocess.run(["yosys", "-q", "-c", "flow/logic_synth.tcl", "-l", str(folder / "synth.log")],
                               cwd=ROOT, env=environment, capture_output=True, text=True)
    if synthesis.returncode != 0:
        raise PowerError(f"logic synthesis failed; see {folder / 'synth.log'}")
    environment.update(NETLIST=str(folder / "bamquad_ctrl.v"), ACTIVITY=str(ACTIVITY))
    power = subprocess.run(["sta", "-no_splash", "-exit", "flow/logic_power.tcl"], cwd=ROOT, env=environment,
                           capture_output=True, text=True)
    (folder / "logic_power.log").write_text(power.stdout + power.stderr)
    if power.returncode != 0:
        raise PowerError(f"OpenSTA failed; see {folder / 'logic_power.log'}")
    return total_power(power.stdout) * 1e3


def main():
    corner = spice.corner()
    # the two analog runs go one after the other, since each holds about 1.5 GB beside the
    # calibrations of the benches that start with it
    with ThreadPoolExecutor(1) as pool:
        logic_job = pool.submit(logic_mw, corner["folder"])
        whole, whole_cpu = analog_mw(corner, True, "power")
        without, without_cpu = analog_mw(corner, False, "power_no_lanes")
        logic = logic_job.result()
    figures = {
        "total_mw": whole + logic,
        "analog_mw": whole,
        "lanes_mw": whole - without,
        "logic_mw": logic,
        "power_cpu_s": whole_cpu + without_cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PowerError, spice.SimulationError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
