import math
from pathlib import Path

import numpy as np
import pytest

from sintap import model_fit as fit
from sintap.model_bench import BenchError, _wrdata

CASES = Path(__file__).resolve().parents[2] / "tests/cases/model"


# ---- the amplitude law -----------------------------------------------------------------------

def test_law_by_hand_at_loop_gain_two():
    # Rp I / (4 n VT) = 250 x 2 mA / (4 x 2.5 x 25 mV) = 2: u = 2 tanh(u) has its root at
    # u = 1.915008 (tanh(1.915) = 0.95750), so A = 8 n VT u / pi = 0.30478 V; A_lim far away
    assert fit.amplitude(250, 2e-3, 2.5, 0.025, 1e6) == pytest.approx(0.304783, rel=1e-5)


def test_law_fully_switched_is_two_over_pi_rp_i():
    # the top run's check: code 13 at tt, 0.524 V from (2/pi) x 300 ohm x 2.74 mA
    a = fit.amplitude(300, 2.74e-3, 2.5, 1e-4, 1e6)
    assert a == pytest.approx(2 / math.pi * 300 * 2.74e-3, rel=1e-6)


def test_law_below_start_is_zero_and_limit_bites():
    assert fit.amplitude(100, 1e-3, 2.5, 0.026, 1.0) == 0.0
    free = fit.amplitude(300, 3e-3, 2.5, 1e-4, 1e6)
    # at A = A_lim the limit takes 2^(1/4) off
    assert fit.amplitude(300, 3e-3, 2.5, 1e-4, free) == pytest.approx(free / 2 ** 0.25, rel=1e-6)
    assert fit.unlimit(fit.limit(0.5, 0.9), 0.9) == pytest.approx(0.5, rel=1e-12)


def test_law_refuses_nonsense():
    with pytest.raises(ValueError):
        fit.amplitude(300, 3e-3, 0.5, 0.026, 1.0)      # n <= 1
    with pytest.raises(ValueError):
        fit.amplitude(float("nan"), 3e-3, 2.5, 0.026, 1.0)


# ---- measurements ----------------------------------------------------------------------------

def test_resonance_of_a_known_rlc():
    f = np.linspace(1.5e9, 3.5e9, 2001)
    w = 2 * math.pi * f
    y = 1 / 300 + 1j * w * 2e-12 + 1 / (1j * w * 2e-9)
    f0, g = fit.resonance(f, y)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(4e-21)), rel=1e-5)
    assert g == pytest.approx(1 / 300, rel=1e-9)
    # 0.5 pF more across it: the resonance of 2.5 pF (a sign error would give 1.5 pF)
    f1, _ = fit.resonance(f, y, 0.5e-12)
    assert f1 == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * 2.5e-12)), rel=1e-5)


def test_resonance_refuses_a_sweep_without_one():
    f = np.linspace(1e9, 2e9, 11)
    with pytest.raises(ValueError):
        fit.resonance(f, 1 / 300 + 1j * 2 * math.pi * f * 1e-12)


def test_fundamental_of_a_known_sine():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.3 * np.cos(2 * math.pi * 2.5e9 * t - 0.4) + 0.1 * np.cos(2 * math.pi * 5e9 * t) + 1.5
    c = fit.fundamental(t, v, 2.5e9)
    assert abs(c) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(c) == pytest.approx(-0.4, abs=1e-3)


def test_balance_of_a_switched_pair_by_hand():
    # a fully switched pair gives (2/pi) I of fundamental at any swing: with 3 mA on 300 ohm it
    # holds (2/pi) x 0.9 V = 0.573 V; a tank of half the loss holds twice that (beyond the drive)
    amps = np.array([0.1, 0.3, 0.5, 0.7, 0.9])
    g = -(2 / math.pi) * 3e-3 / amps
    assert fit.balance(amps, g, 1 / 300) == pytest.approx(2 / math.pi * 0.9, rel=1e-9)
    with pytest.raises(ValueError):
        fit.balance(amps, g, 1 / 600)
    with pytest.raises(ValueError):
        fit.balance(amps[::-1], g[::-1], 1 / 300)


def test_cubic_bank_fit_recovers_its_coefficients():
    truth = {"0": 1.8e-12, "b0": 0.19e-12, "b1": 0.38e-12, "v1": -0.27e-12, "v2": 0.24e-12, "v3": -0.15e-12}
    points = []
    for bank in range(4):
        for vt in (0.2, 0.45, 0.7, 0.95, 1.2):
            dv = vt - 0.7
            y = truth["0"] + (bank & 1) * truth["b0"] + (bank >> 1) * truth["b1"] + truth["v1"] * dv + truth["v2"] * dv ** 2 + truth["v3"] * dv ** 3
            points.append((bank, vt, y))
    got, worst = fit.fit_cubic_bank(points)
    for name, value in truth.items():
        assert got[name] == pytest.approx(value, rel=1e-6, abs=1e-18)
    assert worst < 1e-9
    with pytest.raises(ValueError):
        fit.fit_cubic_bank([p for p in points if p[0] != 2])   # a bank missing


def test_law_fit_recovers_its_parameters():
    nvt, alim, gcore, g_tank = 0.097, 1.2, -0.15e-3, 3.1e-3
    points = []
    for itail in (1.6e-3, 3.2e-3, 4.8e-3):
        for a in (0.05, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9):
            # the conductance a driven pair shows where the law holds amplitude a
            a0 = fit.unlimit(a, alim)
            g_act = 2 / math.pi * itail * math.tanh(math.pi * a0 / (8 * nvt)) / a0
            points.append((a, itail, gcore - g_act))
    got_g, got_nvt, got_alim, worst, used = fit.fit_law(points, g_tank)
    assert got_nvt == pytest.approx(nvt, abs=0.001)
    assert got_alim == pytest.approx(alim, rel=0.02)
    assert got_g == pytest.approx(gcore, abs=0.01e-3)
    assert worst < 0.005 and 4 <= used < len(points)
    # an A_lim of half the true one is far worse
    assert fit.amplitude(1 / (g_tank + gcore), 3.2e-3, 2.5, nvt / 2.5, alim / 2) < 0.9 * fit.amplitude(1 / (g_tank + gcore), 3.2e-3, 2.5, nvt / 2.5, alim)
    with pytest.raises(ValueError):
        fit.fit_law(points[:3], g_tank)
    with pytest.raises(ValueError):
        fit.fit_law(points, -g_tank)


# ---- the SAR's search and the worst code ----------------------------------------------------

def test_sar_replay_visits_the_codes_of_the_top_run():
    # the top run at tt: keeps 16, tries 8 and 12 (fail), 14 and 13 (pass), loads 13
    visited, final, failed = fit.sar_codes(lambda code: code >= 13)
    assert visited == [16, 8, 12, 14, 13] and final == 13 and not failed
    visited, final, failed = fit.sar_codes(lambda code: code >= 19)
    assert visited == [16, 24, 20, 18, 19] and final == 19
    assert fit.sar_codes(lambda code: False)[1:] == (16, True)


def test_worst_error_in_both_orders():
    a = {8: (0.27, 0.25), 13: (0.52, 0.51)}
    b = {13: (0.52, 0.51), 8: (0.27, 0.25)}
    assert fit.worst_error(a) == fit.worst_error(b) == (pytest.approx(8.0), 8)
    # the error is relative to the transistors and unsigned
    assert fit.worst_error({5: (0.45, 0.5), 6: (0.52, 0.5)}) == (pytest.approx(10.0), 5)


def test_worst_error_refuses_missing_or_dead():
    with pytest.raises(ValueError):
        fit.worst_error({})
    with pytest.raises(ValueError):
        fit.worst_error({8: (0.27, 0.0)})
    with pytest.raises(ValueError):
        fit.worst_error({8: (float("nan"), 0.25)})


# ---- the bench's reader of ngspice's wrdata ---------------------------------------------------

def test_wrdata_reads_two_vectors_and_refuses_garbled_or_missing():
    data = _wrdata(CASES / "two_vectors.txt", 2)
    assert data.shape == (12, 4) and data[3, 3] == pytest.approx(-1.5)
    with pytest.raises(BenchError):
        _wrdata(CASES / "garbled.txt", 2)
    with pytest.raises(BenchError):
        _wrdata(CASES / "two_vectors.txt", 3)
    with pytest.raises(BenchError):
        _wrdata(CASES / "absent.txt", 1)
