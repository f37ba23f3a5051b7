import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import loop  # noqa: E402
from measure import MeasureError, read_columns, worst  # noqa: E402

PHASES = 4
CASES = 2 * PHASES
# the steps must leave 1 mV at the latch to this tolerance
NET_MV = 1.0
NET_TOLERANCE_MV = 0.05
# d before the edges at 50, 75, 100 and 150 ns
EXPECTED_STATES = (True, False, True, False)


def check_nets(nets):
    """Net latch inputs in mV, -1 then +1 for each phase; a step that missed them voids the run."""
    nets = np.asarray(nets, float)
    if len(nets) != CASES:
        raise MeasureError(f"{len(nets)} net inputs, expected {CASES}")
    wanted = np.tile([-NET_MV, NET_MV], PHASES)
    off = np.abs(nets - wanted)
    if np.any(off > NET_TOLERANCE_MV):
        case = int(np.argmax(off))
        raise MeasureError(f"case {case} saw {nets[case]:+.3f} mV at the latch, not {wanted[case]:+.0f} mV")


def check_states(states, vdd):
    """d before each k0 reading must be high, low, high, low in every phase, or k0 was read across the wrong states."""
    states = np.asarray(states, float)
    if len(states) != 4 * PHASES:
        raise MeasureError(f"{len(states)} d states, expected {4 * PHASES}")
    high = states > vdd / 2
    wanted = np.tile(EXPECTED_STATES, PHASES)
    if np.any(high != wanted):
        case = int(np.argmax(high != wanted))
        raise MeasureError(f"d was {'high' if high[case] else 'low'} before k0 reading {case}")


def k0_figures(k0_mv, unit_v):
    """Mean k0 over the ripple phases in mV at the quantizer input and in loop units; it must oppose d."""
    k0_mv = np.asarray(k0_mv, float)
    if len(k0_mv) != PHASES:
        raise MeasureError(f"{len(k0_mv)} k0 readings, expected {PHASES}")
    mean = float(np.mean(k0_mv))
    if not mean > 0:
        raise MeasureError(f"k0 is {mean:+.3f} mV, so it pushes the quantizer input along d instead of against it")
    return mean, mean / (unit_v * 1e3)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    delays = read_columns(folder / "quantizer_delay.txt", count=CASES)[-1]
    margins = read_columns(folder / "quantizer_margin.txt", count=CASES)[-1]
    clock_to_d = read_columns(folder / "quantizer_clock_to_d.txt", count=CASES)[-1]
    check_nets(read_columns(folder / "quantizer_net.txt")[-1])
    check_states(read_columns(folder / "quantizer_state.txt")[-1], vdd)

    _, c = loop.compensated(*loop.ntf_loop_filter([1, -2, 1], [1]), loop.ELD_S / loop.TS, order=2)
    k0_mv, k0_units = k0_figures(read_columns(folder / "quantizer_k0.txt")[-1], loop.loop_unit(loop.components(c)))

    print(f"delay_ns = {worst(delays):.4f}")
    print(f"retime_margin_ns = {worst(margins, largest=False):.4f}")
    print(f"k0_mv = {k0_mv:.3f}")
    print(f"k0_units = {k0_units:.4f}")
    print(f"eld_ns = {worst(clock_to_d):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        sys.exit(f"quantizer_worst: {error}")
