import pytest

from bamquad import loop


def test_quadrants_follow_i_and_q():
    assert [loop.quadrant(i, q) for i, q in ((1, 0), (1, 1), (0, 1), (0, 0))] == [0, 1, 2, 3]


def test_vernier_count_filters_a_single_bubble():
    assert loop.vernier_count([1, 1, 1, 0, 0, 0]) == 3
    assert loop.vernier_count([1, 0, 1, 1, 0, 0]) == 4
    assert loop.vernier_count([0, 0, 0, 0]) == 0


def test_decoded_phase_moves_down_with_the_count():
    nq = 12.0
    early = loop.decoded_phase([1, 1, 0, 0], [1, 1, 0, 0, 0], nq, 0.0)
    late = loop.decoded_phase([1, 1, 0, 0], [1, 1, 1, 1, 0], nq, 0.0)
    assert early == pytest.approx(2 * nq - 2)
    assert late == pytest.approx(2 * nq - 4)


def test_set_point_is_a_boundary_at_least_three_eighths_away():
    nq, seam = 11.9, -4.5
    for phase in (0.0, 5.3, 17.0, 30.2, 44.9):
        point, distance = loop.set_point(phase, nq, seam)
        quarter = int(point // nq) % 4
        codes_below_top = (quarter + 1) * nq - seam - point - 0.5
        assert codes_below_top == pytest.approx(round(codes_below_top), abs=1e-9)
        assert distance >= 3 / 8 * 4 * nq - 1.0


def test_choose_band_takes_the_fine_code_nearest_mid_scale_in_both_orders():
    low = {(12, 16): 3.215e9, (12, 48): 3.199e9}
    high = {(13, 16): 3.206e9, (13, 48): 3.190e9}
    for found in ({**low, **high}, {**high, **low}):
        coarse, fine, kv = loop.choose_band(found)
        assert coarse == 13
        assert fine == 28
        assert kv == pytest.approx(0.5e6)


def test_choose_band_fails_without_both_fine_codes_or_with_a_wrong_sign():
    with pytest.raises(loop.LoopError):
        loop.choose_band({(12, 16): 3.2e9})
    with pytest.raises(loop.LoopError):
        loop.choose_band({(12, 16): 3.19e9, (12, 48): 3.21e9})


def test_garbled_vernier_fails():
    with pytest.raises(loop.LoopError):
        loop.vernier_count([1, 2, 0])
