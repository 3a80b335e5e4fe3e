"""The logic bench: its cases on control.py, its checks on known records, its results reader,
and the integrator-sign fault on a patched copy of the RTL."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bamquad import logic_bench, logic_cases, model

ROOT = Path(__file__).resolve().parents[1]


def test_corner_tanks_pass_through_the_band_edges():
    for corner, (high, kv, span, step, _) in logic_cases.CORNERS.items():
        p = logic_cases.corner_parameters(corner)
        band = p.band()
        assert p.frequency(0, 0) == pytest.approx(high * 1e9, rel=1e-9)
        assert p.lock_code(band) - p.lock_code(band + 1) == pytest.approx(64 / span, rel=1e-6)
        assert p.step == pytest.approx(step * 1e-12)
        assert float(p.kv(band, p.lock_code(band))) == pytest.approx(kv * 1e6, rel=0.002)
        # 3.2 GHz lies within the bands, with every bank on below it
        assert p.frequency(31, 63) < model.FOSC < p.frequency(0, 0)
    with pytest.raises(logic_cases.CaseError):
        logic_cases.corner_parameters("fs")


def test_every_case_passes_on_the_model_and_the_bench_holds_the_required_ones():
    found = logic_cases.cases()
    names = [case.name for case in found]
    assert len(names) == len(set(names)) >= 8
    assert {"band_search_fails_low", "band_search_fails_high", "preset_start", "hold", "loss_of_lock",
            "bubble_code", "skewed_quadrant", "slow_drift_hop", "midway_between_bands", "no_lock_at_n31",
            "no_lock_at_n33", "upper_codes_ff"} <= set(names)
    assert sum(name.startswith("standby_relock") for name in names) == 5
    assert {f"cold_lock_{corner}" for corner in ("tt", "ss", "ff")} <= set(names)
    for case in found:
        failures, _ = logic_cases.run_on_model(case)
        assert failures == [], case.name


def record_of(name):
    case = next(case for case in logic_cases.cases() if case.name == name)
    return logic_cases.run_on_model(case)[1]


def test_checks_refuse_the_wrong_outcome():
    # a cold lock judged as a failed search and a failed search judged as a lock both fail,
    # as does a relock check on a run with no standby
    locked, failed = record_of("cold_lock_tt"), record_of("band_search_fails_high")
    assert logic_cases.fail_check(locked)
    assert logic_cases.cold_lock_check(failed) == ["never locked"]
    assert logic_cases.relock_check(locked)
    assert logic_cases.hop_check(locked)


def test_settled_reads_the_phase_error_in_picoseconds():
    # 3.2 GHz: 0.032 cycle is 10 ps; the error must stay under it for the last 30 edges, and a
    # phase a whole cycle away is no error
    p = logic_cases.corner_parameters("tt")
    lock = model.lock_phase(p)
    near, over = 0.0315, 0.0325
    record = logic_cases.Record(p, phases=list(lock + np.r_[0.2, -over, near + 3, -near, np.zeros(40)]))
    assert record.settled(0) == 2
    assert record.phase_error_ps()[1] == pytest.approx(-over * 312.5, rel=1e-6)
    assert logic_cases.Record(p, phases=list(lock + np.r_[np.zeros(40), over])).settled(0) is None
    assert logic_cases.Record(p, phases=list(lock + np.r_[-over, over, np.zeros(40)])).settled(1) == 1


def test_results_reader(tmp_path):
    good = tmp_path / "good.xml"
    good.write_text('<testsuites><testsuite><testcase name="logic_case/name=0"/>'
                    '<testcase name="logic_case/name=1"><failure message="x"/></testcase>'
                    '<testcase name="logic_case/name=2"><error message="y"/></testcase></testsuite></testsuites>')
    assert logic_bench.results(good) == (3, ["logic_case/name=1", "logic_case/name=2"])
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites/>")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase")
    for path in (empty, garbled, tmp_path / "missing.xml"):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.results(path)


def test_groups_deal_the_cases_and_keep_their_order(tmp_path):
    seen = []

    def runner(names, rtl, build):
        seen.append((tuple(names), Path(build).name))
        return len(names), [name for name in names if name in ("b", "e")]

    names = ["a", "b", "c", "d", "e"]
    assert logic_bench.run_groups(names, groups=2, build=tmp_path, runner=runner) == (5, ["b", "e"])
    assert sorted(seen) == [(("a", "c", "e"), "group0"), (("b", "d"), "group1")]
    # more groups than cases leave no empty group
    seen.clear()
    assert logic_bench.run_groups(["e", "b"], groups=4, build=tmp_path, runner=runner) == (2, ["e", "b"])
    assert len(seen) == 2


def test_groups_fail_on_a_group_that_cannot_run(tmp_path):
    def runner(names, rtl, build):
        if "c" in names:
            raise logic_bench.BenchError("no readable results")
        return len(names), []

    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_groups(["a", "b", "c"], groups=3, build=tmp_path, runner=runner)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_groups([], build=tmp_path, runner=runner)


def test_integrator_sign_fault_fails_the_bench(tmp_path):
    # the deliberate test bug on a copy of the RTL: the cold lock case that passes on the
    # clean RTL fails on the patched one
    patch = ROOT / "tests" / "faults" / "integrator_sign.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    assert (copy / "rtl" / "pi_filter.sv").read_text() != (ROOT / "rtl" / "pi_filter.sv").read_text()
    clean = logic_bench.run_cases(["cold_lock_tt"], build=tmp_path / "clean")
    broken = logic_bench.run_cases(["cold_lock_tt"], rtl=copy / "rtl", build=tmp_path / "broken")
    assert clean == (1, [])
    assert broken == (1, ["cold_lock_tt"])


def test_ratio_cases_need_the_count(monkeypatch):
    # with the count's test taken out of the lock detector, the loop held at N = 31 locks,
    # and the case says so
    from dataclasses import replace

    from bamquad import control

    original = control.Control._lock_detect

    def without_count(s, enable, update, error, div_total):
        changes = original(replace(s, count_ok=1, lock_timer=max(s.lock_timer, 1)), enable, update, error, div_total)
        changes.pop("count_ok", None)
        return changes

    case = next(case for case in logic_cases.cases() if case.name == "no_lock_at_n31")
    assert logic_cases.run_on_model(case)[0] == []
    monkeypatch.setattr(control.Control, "_lock_detect", staticmethod(without_count))
    assert logic_cases.run_on_model(case)[0] == ["false lock off N = 32"]


def test_plant_and_run_refuse_garbled_input():
    from bamquad import logic_plant

    p = logic_cases.corner_parameters("tt")
    plant = logic_plant.Plant(p)
    for codes in ((32, 0, 0), (0, 64, 0), (0, 0, 16), (-1, 0, 0)):
        with pytest.raises(logic_plant.PlantError):
            plant.advance(*codes)
    with pytest.raises(logic_plant.PlantError):
        logic_plant.Plant(p, skew=0.2)
    with pytest.raises(logic_plant.PlantError):
        logic_plant.Plant("tt")
    case = logic_cases.cases()[0]
    run = logic_cases.Run(case)
    with pytest.raises(logic_cases.CaseError):
        run.inputs()
    with pytest.raises(logic_cases.CaseError):
        run.take({"coarse": 1}, 0, initial=True)
    bad = logic_cases.Case("bad", p, case.settings, 10, logic_cases.cold_lock_check, {2: dict(mode=1)})
    run = logic_cases.Run(bad)
    run.take({name: 0 for name in logic_cases.Run.FIELDS}, 0, initial=True)
    with pytest.raises(logic_cases.CaseError):
        for _ in range(3):
            run.inputs()
            run.take({name: 0 for name in logic_cases.Run.FIELDS}, 0)


def test_plant_counts_divider_edges_and_reads_the_tdc():
    # 3.2 GHz exactly: one div_out edge a reference cycle whatever the divider's offset, and a
    # phase held still reads the same code every edge
    from bamquad import logic_plant

    p = logic_cases.band_parameters(32.0, 14)
    plant = logic_plant.Plant(p, divider=7.5, phase=0.3)
    reads = [plant.advance(14, 32, 0) for _ in range(20)]
    assert {edges for edges, _ in reads} == {1}
    assert len({sample for _, sample in reads}) == 1
    assert reads[0][1] == tuple(int(x) for x in model.tdc_read(0.3, p))
    # 100 MHz fast, 3.3 GHz: 33 oscillator cycles a reference cycle, so 33 edges in 32 cycles
    plant = logic_plant.Plant(p, offset_hz=model.FREF)
    total = sum(plant.advance(14, 32, 0)[0] for _ in range(32))
    assert total == 33


def test_cases_and_plant_leave_the_model_out():
    # the model runs the cold-lock case, so the cases must not import the model back
    done = subprocess.run([sys.executable, "-c", "import sys, bamquad.logic_bench, bamquad.logic_plant; "
                           "print(sorted(name for name in sys.modules if name == 'bamquad.model'))"],
                          cwd=ROOT, capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "[]"
