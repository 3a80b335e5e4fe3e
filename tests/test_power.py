import pytest

from bamquad import power

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.17e-03   1.06e-04   2.96e-09   1.28e-03  39.7%
Combinational          8.67e-04   1.07e-03   1.62e-08   1.94e-03  60.3%
----------------------------------------------------------------
Total                  2.04e-03   1.18e-03   1.91e-08   3.22e-03 100.0%
"""


def test_total_power_reads_the_total_column():
    assert power.total_power(REPORT) == pytest.approx(3.22e-3)


def test_total_power_fails_without_a_total_line():
    with pytest.raises(power.PowerError):
        power.total_power(REPORT.replace("Total    ", "Sum      "))


def test_levels_put_the_top_bit_first():
    assert power.levels(0b10110, 5) == [1, 0, 1, 1, 0]
    assert power.levels(1, 4) == [0, 0, 0, 1]


def test_deck_drives_every_code_and_enable_and_loads_every_tdc_output():
    corner = {"name": "tt", "vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    text = power.deck(corner, lanes=False)
    assert "vcode_en_lane en_lane 0 0" in text
    assert "vcode_en_tdc en_tdc 0 1.8" in text
    for name in power.loop.TDC_NODES:
        assert f"xflop_{name} {name} " in text
