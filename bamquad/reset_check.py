"""Outputs of the logic after a reset with every other input unknown, in Icarus.

Prints unknown_outputs and reset_checked_bits, and exits non-zero on any unknown output bit,
on fewer than MIN_CHECKED bits checked, or when the check cannot run.
"""
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "tb_reset.sv"
MIN_CHECKED = 20


class ResetCheckError(RuntimeError):
    pass


def figures(text):
    """The bench's figures from its output; a missing one fails."""
    found = dict(re.findall(r"^(\w+) = (\d+)$", text, re.MULTILINE))
    names = ("unknown_before_reset", "unknown_outputs", "reset_checked_bits")
    if any(name not in found for name in names):
        raise ResetCheckError(f"reset bench printed no {', '.join(n for n in names if n not in found)}")
    return {name: int(found[name]) for name in names}


def run(rtl=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetCheckError(f"{tool} is not installed")
    sources = rtl or sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "cosim_top.sv")
    with tempfile.TemporaryDirectory() as folder:
        binary = Path(folder) / "reset.vvp"
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(BENCH), *map(str, sources)],
                               capture_output=True, text=True)
        if built.returncode:
            raise ResetCheckError(f"iverilog failed:\n{built.stderr}")
        done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
        if done.returncode:
            raise ResetCheckError(f"vvp failed:\n{done.stderr}")
    result = figures(done.stdout)
    # the bench must see unknowns before the reset, or a clean result after it means nothing
    if result["unknown_before_reset"] == 0:
        raise ResetCheckError("no output was unknown before the reset, so the check sees nothing")
    return result


def main():
    try:
        result = run()
    except ResetCheckError as error:
        print(f"reset check failed: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {result['unknown_outputs']}")
    print(f"reset_checked_bits = {result['reset_checked_bits']}")
    if result["unknown_outputs"] or result["reset_checked_bits"] < MIN_CHECKED:
        print("reset check failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
