import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

# ngspice prints these when a run is void even though it may exit 0
FAILURE = re.compile(
    r"(?im)^(?:error\b.*|.*\bfatal\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|"
    r".*could not find a valid modelname.*|.*unknown subckt.*|.*no such vector.*|.*measure.*failed.*|"
    r".*cosim.*(?:cannot|failed|error).*|.*mismatched xspice.*|.*i/o mismatch.*)$")


CPU_LINE = "ngspice cpu seconds"

START_UP = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
COMPATIBILITY = "Compatibility modes selected: hs a"


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff asks for, from its environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"run by signoff only: {missing} is not set") from None


def start_up(folder):
    """Write ngspice's start-up file into folder, where runs side by side start.

    An ngspice run that starts while another thread rewrites the file can read it empty and then
    runs without ngbehavior=hsa, which moved an oscillator's start and its measured frequencies,
    so the file is written whole under another name and renamed over the old one.
    """
    target = Path(folder) / ".spiceinit"
    if target.exists() and target.read_text() == START_UP:
        return target
    spare = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(START_UP)
    os.replace(spare, target)
    return target


def run(deck, folder, name):
    """Run one ngspice deck in batch mode, one thread, and return its log.

    The run ends at its own stop time; only the bench's minutes in the sign-off configuration
    guard it. The log ends with a line giving the run's own CPU time, which cpu_seconds() reads;
    it is taken from the child's resource usage, so runs in parallel threads do not mix.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    start_up(folder)
    output = folder / f"{name}.out"
    with open(output, "w") as sink:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=sink, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = output.read_text(errors="replace") + f"\n{CPU_LINE} = {cpu:.3f}\n"
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {process.returncode}; see {folder / name}.log")
    failed = FAILURE.findall(log)
    if failed:
        raise SimulationError(f"{name}: {failed[0].strip()}; see {folder / name}.log")
    check_start_up(log, name)
    return log


def check_start_up(log, name):
    """A run whose log does not name the hsa compatibility mode did not read the start-up file."""
    if COMPATIBILITY not in log:
        raise SimulationError(f"{name}: ngspice ran without its start-up file ({COMPATIBILITY!r} missing)")


def cpu_seconds(log):
    """CPU time of the ngspice run whose log this is."""
    return measures(log, [CPU_LINE])[CPU_LINE]


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as arrays, keyed by the names given in the wrdata order."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {table.shape[1]} columns, {len(names)} vectors expected")
    waves = {"time": table[:, 0]}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def measures(log, names):
    """Values printed by ngspice as 'name = value'; a missing or unparsed one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not found:
            raise SimulationError(f"no value for {name} in the ngspice log")
        values[name] = float(found[-1])
    return values
