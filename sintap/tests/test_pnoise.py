import math

import pytest

from sintap import pnoise


def test_known_answer_at_1_and_2_mhz():
    at_1m, drop = pnoise.known_answer()
    assert at_1m == pytest.approx(-127.02, abs=0.02)
    assert drop == pytest.approx(6.02, abs=0.01)


def test_twice_the_noise_factor_is_3_db_worse():
    one = pnoise.leeson_dbc(1e6, 2.4e9, 10, 300, 0.6, 1.0, 300)
    two = pnoise.leeson_dbc(1e6, 2.4e9, 10, 300, 0.6, 2.0, 300)
    assert two - one == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_amplitude_and_q_move_the_right_way():
    base = pnoise.leeson_dbc(1e6, 2.4e9, 10, 300, 0.6)
    assert pnoise.leeson_dbc(1e6, 2.4e9, 10, 300, 1.2) == pytest.approx(base - 6.02, abs=0.01)
    assert pnoise.leeson_dbc(1e6, 2.4e9, 20, 300, 0.6) == pytest.approx(base - 6.02, abs=0.02)


def test_tapped_excess_eq15_by_hand():
    # 2 n^2 rb G + gm (1 + 1/beta) / (4 G), n 2.5, rb 15, Rp 300, gm 60 mS, beta 500
    expected = 2 * 6.25 * 15 / 300 + 0.06 * 1.002 * 300 / 4
    assert pnoise.tapped_excess(2.5, 15, 300, 0.06, 500) == pytest.approx(expected, rel=1e-12)
    # n and rb enter squared and linearly: swapping the roles of n would show
    assert pnoise.tapped_excess(1.0, 15, 300, 0.06, 500) < pnoise.tapped_excess(2.5, 15, 300, 0.06, 500)


def test_fm_term_falls_20_db_a_decade():
    near = pnoise.fm_dbc(1e6, 100e6, 1e-16)
    far = pnoise.fm_dbc(1e7, 100e6, 1e-16)
    assert near - far == pytest.approx(20.0, abs=1e-9)
    assert near == pytest.approx(10 * math.log10(1e16 * 1e-16 / 2e12), abs=1e-9)


def test_power_sum():
    assert pnoise.add_dbc(-120, -120) == pytest.approx(-116.99, abs=0.01)
    assert pnoise.add_dbc(-120, -140) == pytest.approx(pnoise.add_dbc(-140, -120))


@pytest.mark.parametrize("bad", [0, -1, float("nan"), float("inf"), "300", None])
def test_bad_inputs_fail(bad):
    with pytest.raises(ValueError):
        pnoise.leeson_dbc(1e6, 2.4e9, 10, bad, 0.6)


def test_noise_factor_below_one_fails():
    with pytest.raises(ValueError):
        pnoise.leeson_dbc(1e6, 2.4e9, 10, 300, 0.6, 0.5)


def test_cli_prints_the_figures(capsys):
    assert pnoise.main(["--known-answer"]) == 0
    out = capsys.readouterr().out
    assert "pn_1m_dbc = -127.0" in out and "drop_2m_db = 6.0" in out
