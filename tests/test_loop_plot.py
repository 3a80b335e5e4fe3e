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
