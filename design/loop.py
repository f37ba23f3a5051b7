"""Loop filter of the modulator: from the noise transfer function to component values.

python3 design/loop.py prints the mapping and the component values that ip/ uses.
"""

import argparse
import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial as P

import spectrum


class LoopError(ValueError):
    pass


# clock and levels
CLOCK_HZ = 40e6
TS = 1 / CLOCK_HZ
VREF = 0.5
SOURCE_OHM = 50.0
REFERENCE_RATIO = 4

# excess loop delay: retiming 3 ns plus drivers and switches 0.5 ns
ELD_S = 3.5e-9


def _trim(poly):
    poly = np.atleast_1d(np.asarray(poly, float))
    nonzero = np.nonzero(np.abs(poly) > 1e-12 * max(1.0, np.max(np.abs(poly))))[0]
    return poly[: nonzero[-1] + 1] if len(nonzero) else np.zeros(1)


def ntf_loop_filter(numerator, denominator):
    """L(z) = (1 - NTF) / NTF for NTF = numerator / denominator, polynomials in z^-1 (lowest power first).

    Returns (b, a) of L in powers of z^-1. The NTF must be causal with NTF(inf) = 1 and stable.
    """
    numerator, denominator = _trim(numerator), _trim(denominator)
    if denominator[0] == 0 or not math.isclose(numerator[0] / denominator[0], 1.0, rel_tol=1e-9):
        raise LoopError("the NTF must start at 1 (no delay-free path through the quantizer)")
    poles = np.roots(denominator[::-1]) if len(denominator) > 1 else np.array([])
    # roots of the polynomial in z^-1 are 1/p, so a pole p of the NTF lies outside the circle when |root| < 1
    if len(poles) and np.any(np.abs(poles) <= 1 + 1e-12):
        raise LoopError("the NTF is unstable: a pole lies on or outside the unit circle")
    b = P.polysub(denominator, numerator)
    return _trim(b), numerator


def impulse_response(b, a, count):
    """First count samples of the impulse response of b(z^-1)/a(z^-1)."""
    b, a = _trim(b), _trim(a)
    response = np.zeros(count)
    for n in range(count):
        acc = b[n] if n < len(b) else 0.0
        for k in range(1, min(n, len(a) - 1) + 1):
            acc -= a[k] * response[n - k]
        response[n] = acc / a[0]
    return response


def integrator_order(a):
    """Number of poles at z = 1, when a(z^-1) is (1 - z^-1)^N exactly; otherwise an error."""
    a = _trim(a)
    order = len(a) - 1
    expected = np.array([math.comb(order, k) * (-1) ** k for k in range(order + 1)], float)
    if order < 1 or not np.allclose(a / a[0], expected, atol=1e-9):
        raise LoopError("the loop filter's poles are not all at z = 1, so it is no chain of integrators")
    return order


def pulse_response(order, delay, samples):
    """Sampled response of 1/(s Ts)^order to an NRZ pulse of one period, delayed by delay (in Ts)."""
    tau = np.asarray(samples, float)

    def ramp(start):
        return np.where(tau > start, (tau - start) ** order, 0.0) / math.factorial(order)

    return ramp(delay) - ramp(delay + 1)


def impulse_invariant(b, a, delay=0.0, order=None):
    """Coefficients c[k] of H(s) = sum c[k] (s Ts)^k / (s Ts)^N that match L(z) = b/a for an NRZ pulse.

    delay is the excess loop delay in periods, 0 <= delay < 1. With a delay the first sample holds part of
    the pulse, so the coefficients are fitted on the samples from n = 2 on, where the pulse has passed.
    Returns (c, error at n = 1).
    """
    if not 0 <= delay < 1:
        raise LoopError(f"the excess loop delay is {delay:g} periods; the mapping needs 0 <= delay < 1")
    found = integrator_order(a)
    if order is not None and found != order:
        raise LoopError(f"the loop filter is of order {found}, not {order}")
    order = found
    first = 1 if delay == 0 else 2
    samples = np.arange(first, first + 3 * order + 2)
    target = impulse_response(b, a, samples[-1] + 1)[samples]
    basis = np.column_stack([pulse_response(order - k, delay, samples) for k in range(order)])
    c, *_ = np.linalg.lstsq(basis, target, rcond=None)
    if not np.allclose(basis @ c, target, rtol=1e-9, atol=1e-9):
        raise LoopError("no filter of this form matches the loop filter's impulse response")
    at_one = sum(c[k] * pulse_response(order - k, delay, [1])[0] for k in range(order))
    return c, at_one - impulse_response(b, a, 2)[1]


@dataclass
class Components:
    rin: float
    c1: float
    r2: float
    c2: float
    rz: float
    idac: float
    rref: float
    rcm: float
    trim_fixed: float
    trim_units: tuple

    def trimmed(self, nominal, code):
        return nominal * (self.trim_fixed + code * self.trim_units[0])


def components(c, rin=50e3, c1=2.5e-12, r2=100e3, c2=1e-12):
    """Values for the active-RC loop: Rin C1 and R2 C2 set the swings, Rz C2 / Ts = c1/c0 sets the zero."""
    if len(c) != 2:
        raise LoopError("the circuit holds two integrators, so it needs a second-order loop filter")
    c0, c1_coefficient = c
    if c0 <= 0 or c1_coefficient <= 0:
        raise LoopError("both loop coefficients must be positive")
    rz = c1_coefficient / c0 * TS / c2
    # full-scale input current per side equals Idac
    idac = VREF / rin
    # the reference runs at four times Idac through four Rin strings, each with a driver-sized segment
    rref = (rin + SOURCE_OHM) / REFERENCE_RATIO
    trim_fixed = 0.77
    unit = 1 / 30
    return Components(rin, c1, r2, c2, rz, idac, rref, 1.2 * rin, trim_fixed, (unit, 2 * unit, 4 * unit, 8 * unit))


def compensated(b, a, delay=0.0, order=None):
    """k0 + sum c[k] (s Ts)^k / (s Ts)^N that matches L(z) = b/a at every sample for a delayed NRZ pulse.

    The integrators match from n = 2 on. k0 is a direct path through the same delayed pulse, which is on at
    n = 1 and has ended by n = 2, so it supplies exactly what the integrators leave short at n = 1.
    Returns (k0, c).
    """
    c, error = impulse_invariant(b, a, delay, order)
    return -error, c


def loop_unit(values):
    """Volts at the quantizer input (int2, differential) for one unit of the loop filter.

    A full-scale DAC period puts Idac Ts/C1 on each side of int1 (k1 differential), and int2 gains
    Ts/(R2 C2) of int1 in a period (k2), so c0 = 1 is k1 k2 volts.
    """
    k1 = 2 * values.idac * TS / values.c1
    k2 = TS / (values.r2 * values.c2)
    return k1 * k2


def simulate(c, delay, amplitude, cycles=4096, k1=0.2, signal_periods=None, k0=0.0):
    """Behavioural loop with the CT filter and a delayed NRZ DAC: integrator states (differential volts) and bits.

    amplitude is in full scale (1 V differential), a sine of signal_periods clocks or a constant where that is None.
    int1 gains k1 volts per period at full scale. Each period is integrated in closed form, in two parts split
    at the delay. k0 is in loop units, a step of k0 k1 k2 volts at the quantizer input while a DAC pulse is on.
    """
    if not 0 <= delay < 1:
        raise LoopError(f"the excess loop delay is {delay:g} periods; the loop needs 0 <= delay < 1")
    c0, c1_coefficient = c
    # int2 gain per period so that the loop gain k1 k2 equals c0 at a unit quantizer gain
    k2 = 0.25
    gain_zero = c1_coefficient / c0 * k2
    unit = k1 * k2

    # input over each period: its integral and its double integral from the period's start
    start = np.arange(cycles, dtype=float)
    if signal_periods:
        omega = 2 * math.pi / signal_periods
        once = (np.cos(omega * start) - np.cos(omega * (start + 1))) / omega
        twice = np.cos(omega * start) / omega - (np.sin(omega * (start + 1)) - np.sin(omega * start)) / omega**2
        once, twice = amplitude * once, amplitude * twice
    else:
        once = np.full(cycles, float(amplitude))
        twice = np.full(cycles, amplitude / 2)

    # dac over a period: the old bit until the delay, the new one after
    late = 1 - delay
    x1 = x2 = 0.0
    bit, pending = 1.0, 1.0
    bits = np.empty(cycles)
    x1_trace = np.empty(cycles)
    x2_trace = np.empty(cycles)
    for n in range(cycles):
        dac_once = bit * delay + pending * late
        dac_twice = bit * (delay**2 / 2 + delay * late) + pending * late**2 / 2
        x2 += k2 * x1 + k2 * k1 * (twice[n] - dac_twice)
        x1 += k1 * (once[n] - dac_once)
        bit = pending
        y = x2 + gain_zero * x1 - k0 * unit * bit
        pending = 1.0 if y > 0 else -1.0
        bits[n] = pending
        x1_trace[n] = x1
        x2_trace[n] = y
    return bits, x1_trace, x2_trace


def sqnr_at(c, delay, k0, amplitude=0.5, cycles=2**16, signal_bin=131):
    """SQNR of the behavioural loop for a coherent sine at signal_bin of a record of cycles clocks."""
    bits, _, _ = simulate(c, delay, amplitude, cycles=cycles, signal_periods=cycles / signal_bin, k0=k0)
    return spectrum.sqnr(bits, signal_hz=signal_bin * CLOCK_HZ / cycles, clock_hz=CLOCK_HZ).sqnr_db


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--eld", type=float, default=ELD_S, help="excess loop delay in seconds")
    args = parser.parse_args()
    delay = args.eld / TS

    b, a = ntf_loop_filter([1, -2, 1], [1])
    c_plain, _ = impulse_invariant(b, a, 0.0, order=2)
    k0, c = compensated(b, a, delay, order=2)
    values = components(c)
    print(f"loop filter L(z) = ({b[1]:g} z^-1 {b[2]:+g} z^-2) / (1 - z^-1)^2")
    print(f"no delay: H(s) = ({c_plain[0]:.4f} + {c_plain[1]:.4f} s Ts) / (s Ts)^2")
    print(f"delay {delay:.3f} Ts: H(s) = {k0:.4f} + ({c[0]:.4f} + {c[1]:.4f} s Ts) / (s Ts)^2")
    unit = loop_unit(values)
    print(f"k0 = {k0:.4f} units = {k0 * unit * 1e3:.2f} mV at the quantizer input (one unit is {unit * 1e3:.1f} mV)")
    print(f"Rin = {values.rin / 1e3:.1f} kOhm, C1 = {values.c1 * 1e12:.2f} pF, Ts/(Rin C1) = {TS / (values.rin * values.c1):.3f}")
    print(f"R2 = {values.r2 / 1e3:.1f} kOhm, C2 = {values.c2 * 1e12:.2f} pF, Ts/(R2 C2) = {TS / (values.r2 * values.c2):.3f}")
    print(f"Rz = {values.rz / 1e3:.2f} kOhm (Rz C2 = {values.rz * values.c2 / TS:.3f} Ts)")
    print(f"Idac = {values.idac * 1e6:.2f} uA, Rref = {values.rref / 1e3:.4f} kOhm at {REFERENCE_RATIO} Idac, vcmo resistor = {values.rcm / 1e3:.1f} kOhm")
    for name, nominal in (("C1", values.c1), ("C2", values.c2)):
        units = ", ".join(f"{nominal * unit * 1e15:.1f}" for unit in values.trim_units)
        print(f"{name} trim: fixed {nominal * values.trim_fixed * 1e15:.1f} fF, units {units} fF, code 7 gives {values.trimmed(nominal, 7) * 1e12:.4f} pF")
    bits, x1, x2 = simulate(c, delay, 0.5, signal_periods=97.3, k0=k0)
    print(f"at -6 dBFS: int1 within {np.max(np.abs(x1)):.3f} V, int2 within {np.max(np.abs(x2)):.3f} V differential (behavioural)")

    # behavioural sqnr, 2^16 clocks
    print(f"sqnr_db = {sqnr_at(c, delay, k0):.2f} at -6 dBFS with k0")
    print(f"sqnr_db = {sqnr_at(c, delay, 0.0):.2f} at -6 dBFS without k0")


if __name__ == "__main__":
    main()
