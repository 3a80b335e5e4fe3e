import numpy as np
import pytest

from bamquad import loop_plot


def records(path, **change):
    cycles = np.arange(60)
    data = {
        "corner": "tt", "run": "make loop CORNER=tt at abc1234",
        "settle_relative": 120e-12 * 0.93 ** cycles, "settle_model": 120e-12 * 0.92 ** cycles[:50],
        "settle_fine": 30 + (cycles > 5), "settle_cycle": 20,
        "short_relative": np.full(11, 50e-12), "short_model": np.full(11, 50e-12), "short_fine": np.full(11, 31),
    }
    data.update(change)
    data = {name: value for name, value in data.items() if value is not None}
    np.savez(path, **data)
    return path


def test_plot_writes_a_png(tmp_path):
    image = tmp_path / "lock.png"
    loop_plot.plot(loop_plot.read(records(tmp_path / "r.npz")), image)
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert image.stat().st_size > 10000


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(ValueError, match="short_model"):
        loop_plot.read(records(tmp_path / "a.npz", short_model=None))
    with pytest.raises(ValueError, match="finite"):
        loop_plot.read(records(tmp_path / "b.npz", settle_relative=np.full(60, np.nan)))
    with pytest.raises(ValueError, match="length"):
        loop_plot.read(records(tmp_path / "c.npz", short_fine=np.full(10, 31)))


def whole_records(path, locked=True, **change):
    cycles = np.arange(80)
    errors = 150e-12 + 120e-12 * 0.93 ** cycles
    data = {"corner": "tt", "run": "make loop-whole CORNER=tt at abc1234", "whole_errors": errors,
            "whole_logic": -120e-12 * 0.93 ** cycles, "whole_fine": 30 + (cycles > 5)}
    if locked:
        data.update(whole_relative=errors - 150e-12, whole_model=120e-12 * 0.92 ** cycles[:60], settle_cycle=30)
    data.update(change)
    data = {name: value for name, value in data.items() if value is not None}
    np.savez(path, **data)
    return path


def test_whole_plot_writes_a_png_locked_or_not(tmp_path):
    for locked in (True, False):
        image = tmp_path / f"whole_{locked}.png"
        loop_plot.plot_whole(loop_plot.read_whole(whole_records(tmp_path / f"w{locked}.npz", locked)), image)
        assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_whole_records_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ValueError, match="whole_fine"):
        loop_plot.read_whole(whole_records(tmp_path / "a.npz", whole_fine=None))
    with pytest.raises(ValueError, match="finite"):
        loop_plot.read_whole(whole_records(tmp_path / "b.npz", whole_logic=np.full(80, np.nan)))
    with pytest.raises(ValueError, match="length"):
        loop_plot.read_whole(whole_records(tmp_path / "c.npz", whole_fine=np.full(79, 30)))


def test_a_settling_run_that_missed_the_stop_rule_is_drawn_against_its_last_cycles(tmp_path):
    errors = 200e-12 + 120e-12 * 0.95 ** np.arange(60)
    path = records(tmp_path / "m.npz", settle_relative=None, settle_model=None, settle_cycle=None, settle_errors=errors)
    read = loop_plot.read(path)
    assert read["settle_relative"][-30:].mean() == pytest.approx(0.0, abs=1e-15)
    image = tmp_path / "missed.png"
    loop_plot.plot(read, image)
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ValueError, match="settle_errors"):
        loop_plot.read(records(tmp_path / "n.npz", settle_relative=None, settle_model=None, settle_cycle=None,
                               settle_errors=np.full(20, 1e-12)))


def standby_records(path, **change):
    values = {"corner": "tt", "run": "loop-whole at abc1234",
              "whole_frequencies": np.concatenate([np.full(4, np.nan), 3.2e9 + 2e6 * 0.9 ** np.arange(60)]),
              "whole_errors": np.linspace(120e-12, 20e-12, 13), "whole_logic": np.linspace(-120e-12, -20e-12, 13),
              "whole_fine": np.full(13, 32.0)}
    values.update(change)
    np.savez(path, **values)
    return path


def test_standby_plot_writes_a_png(tmp_path):
    image = tmp_path / "standby.png"
    loop_plot.plot_standby(loop_plot.read_standby(standby_records(tmp_path / "s.npz")), image)
    assert image.stat().st_size > 1000


def test_standby_records_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ValueError):
        loop_plot.read_standby(standby_records(tmp_path / "a.npz", whole_logic=np.zeros(5)))
    with pytest.raises(ValueError):
        loop_plot.read_standby(standby_records(tmp_path / "b.npz", whole_frequencies=np.full(8, np.nan)))
    with pytest.raises(ValueError):
        loop_plot.read_standby(standby_records(tmp_path / "c.npz", whole_errors=np.full(13, np.nan)))
    path = tmp_path / "d.npz"
    np.savez(path, corner="tt", run="x", whole_errors=np.zeros(13))
    with pytest.raises(ValueError):
        loop_plot.read_standby(path)
