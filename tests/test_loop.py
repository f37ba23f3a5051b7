import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import loop  # noqa: E402


def convolved(c, delay, samples, steps=20000):
    """Samples of an NRZ pulse over [delay, 1 + delay] convolved with h(t) = sum c[k] t^(N-k-1)/(N-k-1)!."""
    order = len(c)
    results = []
    for n in samples:
        tau = np.linspace(0, n, steps * n + 1)
        h = sum(c[k] * tau ** (order - k - 1) / math.factorial(order - k - 1) for k in range(order))
        pulse = ((n - tau) > delay) & ((n - tau) < 1 + delay)
        results.append(np.trapezoid(h * pulse, tau))
    return np.array(results)


def test_first_order_maps_to_one_integrator():
    c, error = loop.impulse_invariant([0, 1], [1, -1], 0.0)
    assert c == pytest.approx([1.0], abs=1e-9)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_second_order_without_delay():
    c, error = loop.impulse_invariant([0, 2, -1], [1, -2, 1], 0.0, order=2)
    assert c == pytest.approx([1.0, 1.5], abs=1e-9)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_loop_filter_of_the_plain_ntf():
    b, a = loop.ntf_loop_filter([1, -2, 1], [1])
    assert b == pytest.approx([0, 2, -1])
    assert a == pytest.approx([1, -2, 1])
    assert loop.impulse_response(b, a, 6) == pytest.approx([0, 2, 3, 4, 5, 6])


def test_delayed_pulse_against_convolution():
    delay = 0.14
    c, error = loop.impulse_invariant([0, 2, -1], [1, -2, 1], delay, order=2)
    assert c == pytest.approx([1.0, 1.64], abs=1e-9)
    samples = np.arange(1, 8)
    direct = convolved(c, delay, samples)
    wanted = loop.impulse_response([0, 2, -1], [1, -2, 1], 8)[1:]
    assert direct[1:] == pytest.approx(wanted[1:], abs=2e-3)
    assert direct[0] - wanted[0] == pytest.approx(error, abs=2e-3)


def test_convolution_tells_a_swapped_or_missing_delay():
    delay = 0.3
    c, _ = loop.impulse_invariant([0, 2, -1], [1, -2, 1], delay, order=2)
    wanted = loop.impulse_response([0, 2, -1], [1, -2, 1], 6)[2:]
    for wrong in (0.0, 0.6):
        assert np.max(np.abs(convolved(c, wrong, range(2, 6)) - wanted)) > 0.1
    plain, _ = loop.impulse_invariant([0, 2, -1], [1, -2, 1], 0.0, order=2)
    assert np.max(np.abs(convolved(plain, delay, range(2, 6)) - wanted)) > 0.1


def test_sign_and_scale_of_the_zero():
    c, _ = loop.impulse_invariant([0, 2, -1], [1, -2, 1], 0.14, order=2)
    values = loop.components(c)
    assert values.rz == pytest.approx(1.64 * loop.TS / 1e-12, rel=1e-9)
    assert values.idac == pytest.approx(10e-6, rel=1e-9)
    assert values.rref == pytest.approx(50.05e3 / 4, rel=1e-9)
    assert loop.VREF / values.rref == pytest.approx(4 * values.idac, rel=2e-3)
    assert values.trimmed(2.5e-12, 7) == pytest.approx(2.5e-12 * (0.77 + 7 / 30), rel=1e-9)


@pytest.mark.parametrize("delay", [1.0, 1.5, -0.1])
def test_delay_of_a_period_or_more_is_refused(delay):
    with pytest.raises(loop.LoopError, match="delay"):
        loop.impulse_invariant([0, 2, -1], [1, -2, 1], delay)


def test_wrong_order_is_refused():
    with pytest.raises(loop.LoopError, match="order"):
        loop.impulse_invariant([0, 2, -1], [1, -2, 1], 0.0, order=3)
    with pytest.raises(loop.LoopError, match="two integrators"):
        loop.components([1.0])


def test_poles_away_from_dc_are_refused():
    with pytest.raises(loop.LoopError, match="z = 1"):
        loop.impulse_invariant([0, 2, -1], [1, -1.9, 1], 0.0)


def test_unstable_ntf_is_refused():
    # NTF = (1 - z^-1)^2 / (1 - 1.5 z^-1) has its pole at z = 1.5
    with pytest.raises(loop.LoopError, match="unstable"):
        loop.ntf_loop_filter([1, -2, 1], [1, -1.5])


def test_ntf_with_a_delay_free_path_is_refused():
    with pytest.raises(loop.LoopError, match="start at 1"):
        loop.ntf_loop_filter([0.5, -1, 0.5], [1])


def test_behavioural_loop_tracks_a_dc_input():
    c, _ = loop.impulse_invariant([0, 2, -1], [1, -2, 1], 0.14, order=2)
    bits, x1, _ = loop.simulate(c, 0.14, 0.3, cycles=400)
    assert np.mean(bits[-320:] > 0) == pytest.approx(0.65, abs=0.01)
    assert np.max(np.abs(x1)) < 0.45


def test_no_delay_needs_no_k0():
    k0, c = loop.compensated([0, 2, -1], [1, -2, 1], 0.0, order=2)
    assert k0 == pytest.approx(0.0, abs=1e-9)
    assert c == pytest.approx([1.0, 1.5], abs=1e-9)


@pytest.mark.parametrize("delay", [0.05, 0.14, 0.2, 0.35])
def test_k0_and_zero_for_a_delay(delay):
    k0, c = loop.compensated([0, 2, -1], [1, -2, 1], delay, order=2)
    assert c == pytest.approx([1.0, 1.5 + delay], abs=1e-9)
    assert k0 == pytest.approx(2 - (1 - delay) ** 2 / 2 - (1.5 + delay) * (1 - delay), abs=1e-9)


def test_k0_at_the_loop_delay():
    k0, _ = loop.compensated([0, 2, -1], [1, -2, 1], 0.14, order=2)
    assert k0 == pytest.approx(0.2198, abs=1e-4)


def test_k0_against_convolution():
    # the direct path is the delayed pulse itself, so it adds k0 at n = 1 and nothing after
    delay = 0.14
    k0, c = loop.compensated([0, 2, -1], [1, -2, 1], delay, order=2)
    samples = np.arange(1, 8)
    direct = convolved(c, delay, samples) + k0 * ((samples > delay) & (samples < 1 + delay))
    wanted = loop.impulse_response([0, 2, -1], [1, -2, 1], 8)[1:]
    assert direct == pytest.approx(wanted, abs=2e-3)
    # a k0 of the wrong sign, doubled, or with its pulse a period late misses the first sample
    for wrong in (-k0, 2 * k0):
        assert abs(convolved(c, delay, [1])[0] + wrong - wanted[0]) > 0.1
    late = convolved(c, delay, samples) + k0 * ((samples > 1 + delay) & (samples < 2 + delay))
    assert np.max(np.abs(late - wanted)) > 0.1


def test_loop_unit_from_the_components():
    _, c = loop.compensated([0, 2, -1], [1, -2, 1], 0.14, order=2)
    assert loop.loop_unit(loop.components(c)) == pytest.approx(0.05, rel=1e-9)
    assert loop.loop_unit(loop.components(c, c1=5e-12)) == pytest.approx(0.025, rel=1e-9)


def test_sqnr_with_and_without_k0():
    k0, c = loop.compensated([0, 2, -1], [1, -2, 1], 0.14, order=2)
    assert loop.sqnr_at(c, 0.14, k0) > 63.0
    assert loop.sqnr_at(c, 0.14, 0.0) < loop.sqnr_at(c, 0.14, k0) - 2.0
    assert loop.sqnr_at(c, 0.14, -k0) < loop.sqnr_at(c, 0.14, k0) - 2.0
