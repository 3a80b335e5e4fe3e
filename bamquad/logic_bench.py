"""The logic bench: the cases of bamquad.logic_cases on the RTL in Icarus through cocotb, then
the reset test. Prints failures, cases, unknown_outputs and reset_checked_bits.

Exits non-zero when a simulation cannot run or a case gives no result; a case that fails is a
figure, not an error.
"""
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bamquad import logic_cases, reset_check

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "logic_bench"
TOP = "bamquad_ctrl"
# the cases run in this many Icarus simulations side by side, each in a build folder of its own,
# so that the bench's wall time stays within its minutes on a machine loaded with the other benches
GROUPS = 4


class BenchError(RuntimeError):
    pass


def results(path):
    """Cases and failures from cocotb's results file; a missing or garbled file fails."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable results in {path}: {error}") from error
    cases = tree.getroot().findall(".//testcase")
    if not cases:
        raise BenchError(f"{path} holds no case")
    failed = [case.get("name") for case in cases if case.find("failure") is not None or case.find("error") is not None]
    return len(cases), failed


def reset_figures():
    try:
        return reset_check.run()
    except reset_check.ResetCheckError as error:
        raise BenchError(f"reset test: {error}") from error


def run_cases(names, rtl=ROOT / "rtl", build=BUILD):
    """Runs the named cases on the RTL in folder rtl; returns the count run and the failed names."""
    from cocotb_tools.runner import get_runner

    sources = sorted(path for path in Path(rtl).glob("*.sv") if path.name != "cosim_top.sv")
    if not sources:
        raise BenchError(f"no RTL in {rtl}")
    build = Path(build)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"), always=True,
                 log_file=build / "build.log")
    xml = build / "results.xml"
    if xml.exists():
        xml.unlink()
    # the runner hands this process's sys.path to the simulator's Python as its PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    # cocotb names each case by its index in the bench's list, which the runner maps back
    everything = list(all_names())
    chosen = [everything.index(name) for name in names]
    test_filter = "|".join(f"logic_case/name={index}$" for index in chosen)
    try:
        runner.test(test_module="bamquad.logic_bench_tests", hdl_toplevel=TOP, build_dir=build, test_dir=build,
                    results_xml=str(xml), seed=20260, log_file=build / "test.log", test_filter=test_filter)
    except SystemExit:
        # the runner exits when a case fails; the results file tells which, or its absence
        # that the simulation did not run
        pass
    cases, failed = results(xml)
    if cases != len(names):
        raise BenchError(f"{cases} case results for {len(names)} cases")
    return cases, [everything[int(name.rsplit("=", 1)[1])] for name in failed]


def all_names():
    return [case.name for case in logic_cases.cases()]


def run_groups(names, groups=GROUPS, rtl=ROOT / "rtl", build=BUILD, runner=None):
    """run_cases() over the names dealt into groups run side by side; the count run and the failed
    names in the order given."""
    runner = runner or run_cases
    parts = [part for part in (names[k::groups] for k in range(groups)) if part]
    if not parts:
        raise BenchError("no case to run")
    with ThreadPoolExecutor(len(parts)) as pool:
        jobs = [pool.submit(runner, part, rtl, Path(build) / f"group{k}") for k, part in enumerate(parts)]
        found = [job.result() for job in jobs]
    failed = {name for _, names_failed in found for name in names_failed}
    return sum(count for count, _ in found), [name for name in names if name in failed]


def main():
    try:
        with ThreadPoolExecutor(1) as pool:
            reset_job = pool.submit(reset_figures)
            cases, failed = run_groups(all_names())
            reset = reset_job.result()
    except Exception as error:  # any failure to run is an error of the bench
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name in failed:
        print(f"failed case: {name}")
    print(f"failures = {len(failed)}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"reset_checked_bits = {reset['reset_checked_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
