import threading
import numpy as np
import pytest

from bamquad import spice



def test_measures_read_the_last_value():
    log = "foo = 1.0\nbar = 2.5e-12\nfoo = 3.0\n"
    assert spice.measures(log, ["foo", "bar"]) == {"foo": 3.0, "bar": 2.5e-12}


def test_missing_measure_fails():
    with pytest.raises(spice.SimulationError):
        spice.measures("foo = 1\n", ["bar"])


def test_wrdata_columns(tmp_path):
    table = np.array([[0, 1, 0, 5], [1e-9, 2, 1e-9, 6]])
    np.savetxt(tmp_path / "w.txt", table)
    waves = spice.read_wrdata(tmp_path / "w.txt", ["a", "b"])
    assert list(waves["b"]) == [5, 6]


def test_missing_or_garbled_wrdata_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.txt", ["a"])
    (tmp_path / "bad.txt").write_text("0 1 x\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "bad.txt", ["a"])


def test_failed_run_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nx1 a b nosuchcell\n.tran 1n 10n\n.end\n", tmp_path, "broken")


def test_good_run_returns_its_log(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = spice.run(deck, tmp_path, "good")
    assert "v(b) = 5.000000e-01" in log


def test_cosim_port_mismatch_is_a_failure():
    log = "Warning: mismatched XSPICE/co-simulator input counts: 3/4.\n"
    assert spice.FAILURE.findall(log)


def test_run_reports_its_own_cpu_time_and_a_failed_deck_fails(tmp_path):
    deck = "cpu\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 100n\n.endc\n.end\n"
    log = spice.run(deck, tmp_path, "cpu")
    assert 0 <= spice.cpu_seconds(log) < 60
    with pytest.raises(spice.SimulationError):
        spice.run("broken\nx1 a 0 nosuchcell\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n", tmp_path, "broken")
    with pytest.raises(spice.SimulationError):
        spice.cpu_seconds("no cpu line here")


def test_start_up_file_written_whole(tmp_path):
    target = spice.start_up(tmp_path)
    assert target.read_text() == spice.START_UP
    assert "ngbehavior=hsa" in spice.START_UP and "num_threads=1" in spice.START_UP
    stamp = target.stat().st_mtime_ns
    spice.start_up(tmp_path)
    assert target.stat().st_mtime_ns == stamp
    target.write_text("set num_threads=1\n")
    spice.start_up(tmp_path)
    assert target.read_text() == spice.START_UP
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]


def test_start_up_file_never_read_empty_while_rewritten(tmp_path):
    # a run starting beside threads that rewrite the file must read it whole
    old = "set num_threads=1\nset ng_nomodcheck\n"
    target = tmp_path / ".spiceinit"
    seen = set()
    for _ in range(20):
        target.write_text(old)
        writers = [threading.Thread(target=spice.start_up, args=(tmp_path,)) for _ in range(4)]
        for writer in writers:
            writer.start()
        while any(writer.is_alive() for writer in writers):
            seen.add(target.read_text())
        for writer in writers:
            writer.join()
        seen.add(target.read_text())
    assert seen <= {old, spice.START_UP}
    assert spice.START_UP in seen


def test_run_without_the_start_up_file_fails():
    spice.check_start_up("Note: Compatibility modes selected: hs a\n", "deck")
    for log in ("Note: No compatibility mode selected!\n", ""):
        with pytest.raises(spice.SimulationError):
            spice.check_start_up(log, "deck")
