import numpy as np
import pytest

from sintap import measure


def sine(f=2.44e9, amp=0.5, t_end=20e-9, step=2e-12, phase=0.3):
    t = np.arange(0, t_end, step)
    return t, amp * np.sin(2 * np.pi * f * t + phase)


def test_frequency_of_a_known_sine():
    t, v = sine()
    assert measure.frequency(t, v) == pytest.approx(2.44e9, rel=1e-4)


def test_falling_and_rising_crossings_differ_by_half_a_period():
    t, v = sine(f=1e9, phase=0.3)
    up = measure.crossings(t, v, rising=True)
    down = measure.crossings(t, v, rising=False)
    first_up = (2 * np.pi - 0.3) / (2 * np.pi) * 1e-9
    assert up[0] == pytest.approx(first_up, rel=1e-4)
    assert down[0] == pytest.approx(first_up - 0.5e-9, rel=1e-4)


def test_envelope_and_t90_of_a_known_rise():
    t = np.arange(0, 100e-9, 2e-12)
    tau, t_on = 5e-9, 10e-9
    amp = np.where(t > t_on, 0.5 * (1 - np.exp(-(t - t_on) / tau)), 0.0) + 1e-4
    v = amp * np.sin(2 * np.pi * 2.4e9 * t)
    expected = tau * np.log(10)  # 90 % of a first-order rise
    got = measure.t90(t, v, t_on, 20e-9)
    assert got == pytest.approx(expected, abs=0.5e-9)  # half a period of the envelope's sampling
    assert got != pytest.approx(2 * expected, abs=0.5e-9)


def test_coverage_union():
    assert measure.coverage([(2.30, 2.40), (2.38, 2.60)], 2.36, 2.52) == pytest.approx(100.0)
    assert measure.coverage([(2.30, 2.40), (2.44, 2.60)], 2.36, 2.52) == pytest.approx(75.0)
    # the same intervals in the other order, and reversed ends, give the same
    assert measure.coverage([(2.60, 2.44), (2.40, 2.30)], 2.36, 2.52) == pytest.approx(75.0)


def test_tune_log_lowest_and_highest_in_both_orders():
    text = "\n".join(f"fosc_b{b}_v{k} = {f}" for b, fs in ((0, (2.50, 2.60)), (1, (2.40, 2.52)), (2, (2.33, 2.42))) for k, f in enumerate(fs))
    pct, lo, hi = measure.tune_coverage(text)
    assert (pct, lo, hi) == (pytest.approx(100.0), 2.33, 2.60)
    flipped = "\n".join(reversed(text.split("\n")))
    assert measure.tune_coverage(flipped)[1:] == (2.33, 2.60)


@pytest.mark.parametrize("text", ["", "fosc_b0_v0 = nan\nfosc_b0_v1 = 2.4", "fosc_b0_v0 = abc", "fosc_b0_v0 = 2.4",
                                  "fosc_b0_v0 = 2.4\nfosc_b0_v1 = 2.5\nfosc_b1_v0 = 2.3"])
def test_garbled_tune_logs_fail(text):
    with pytest.raises(ValueError):
        measure.tune_coverage(text)


def test_missing_or_bad_waveforms_fail():
    with pytest.raises(ValueError):
        measure.frequency([0, 1], [0, 1])
    with pytest.raises(ValueError):
        measure.frequency([0, 2, 1, 3], [0, 1, -1, 1])
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        measure.t90(t, np.zeros_like(t), 0, 0.5e-9)
