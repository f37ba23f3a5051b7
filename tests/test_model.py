import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))
import loop  # noqa: E402
import model  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402

# an op-amp of 120 dB and 1 THz, no edges and no noise: the model should be the plain loop
IDEAL = dict(int1_tau_ratio=1.0, opamp1_gain_db=120.0, opamp1_gbw_mhz=1e6, int1_swing_v=10.0,
             int2_tau_ratio=1.0, int2_zero_ratio=1.0, opamp2_gain_db=120.0, opamp2_gbw_mhz=1e6, int2_swing_v=10.0,
             k0_mv=10.99, quantizer_offset_mv=0.0, clock_to_d_ns=3.5, dac_gain=1.0, dac_rise_ns=0.0,
             dac_fall_ns=0.0, dac_edge_ns=0.001, noise_uvrms=0.0, dac_noise_uvrms=0.0)

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def test_parameters_need_every_figure():
    blocks = dict(IDEAL)
    del blocks["k0_mv"]
    with pytest.raises(model_run.ModelError, match="k0_mv"):
        model_run.parameters(blocks)


def test_parameters_refuse_a_value_that_is_not_a_number():
    with pytest.raises(model_run.ModelError):
        model_run.parameters(dict(IDEAL, dac_gain=float("nan")))


def test_parameters_refuse_more_dac_noise_than_noise():
    with pytest.raises(model_run.ModelError, match="noise"):
        model_run.parameters(dict(IDEAL, noise_uvrms=50.0, dac_noise_uvrms=60.0))


def test_include_scales_the_gain_and_drops_the_noise():
    values = model_run.parameters(dict(IDEAL, noise_uvrms=100.0, dac_noise_uvrms=50.0))
    text = model_run.include(values, model_run.Stimulus(cycles=10, gain_scale=0.5, noise=False, offset_mv=2.0))
    assert "localparam real DacGain = 0.5;" in text
    assert "localparam real NoiseUvrms = 0.0;" in text
    assert "localparam real Int1OffsetMv = 2.0;" in text


@needs_icarus
@pytest.mark.parametrize("level, density", [(0.5, 0.75), (-0.5, 0.25), (0.3, 0.65)])
def test_density_follows_a_dc_input(tmp_path, level, density):
    result = model_run.run(tmp_path, model_run.parameters(IDEAL), model_run.Stimulus(cycles=2000, dc=level, noise=False))
    assert np.mean(result.bits[-1600:]) == pytest.approx(density, abs=0.004)


@needs_icarus
def test_a_weaker_dac_needs_more_ones(tmp_path):
    result = model_run.run(tmp_path, model_run.parameters(dict(IDEAL, dac_gain=0.5)),
                           model_run.Stimulus(cycles=2000, dc=0.25, noise=False))
    assert np.mean(result.bits[-1600:]) == pytest.approx(0.75, abs=0.004)


@needs_icarus
def test_ideal_model_matches_the_behavioural_loop(tmp_path):
    # a 1-bit loop's ratio moves by a dB or so from tone to tone, so five tones are averaged
    cycles, delay = 2**14, 3.5e-9 / 25e-9
    b, a = loop.ntf_loop_filter([1, -2, 1], [1])
    k0, c = loop.compensated(b, a, delay, order=2)
    model_db, loop_db = [], []
    for signal_bin in (29, 33, 37, 41, 47):
        result = model_run.run(tmp_path, model_run.parameters(IDEAL),
                               model_run.Stimulus(cycles=cycles, amplitude=0.5, signal_bin=signal_bin, noise=False),
                               f"bin_{signal_bin}")
        model_db.append(spectrum.sqnr(2.0 * result.bits - 1, signal_hz=signal_bin * 40e6 / cycles).sqnr_db)
        loop_db.append(loop.sqnr_at(c, delay, k0, cycles=cycles, signal_bin=signal_bin))
    assert np.mean(model_db) == pytest.approx(np.mean(loop_db), abs=1.0)


@needs_icarus
def test_model_without_k0_loses_the_margin(tmp_path):
    cycles, signal_bin = 2**14, 37
    with_k0 = model_run.run(tmp_path, model_run.parameters(IDEAL),
                            model_run.Stimulus(cycles=cycles, amplitude=0.5, signal_bin=signal_bin, noise=False), "with")
    without = model_run.run(tmp_path, model_run.parameters(dict(IDEAL, k0_mv=0.0)),
                            model_run.Stimulus(cycles=cycles, amplitude=0.5, signal_bin=signal_bin, noise=False), "without")
    ratio = [spectrum.sqnr(2.0 * result.bits - 1, signal_hz=signal_bin * 40e6 / cycles).sqnr_db for result in (with_k0, without)]
    assert ratio[0] - ratio[1] > 2


@needs_icarus
def test_noise_of_the_model_has_its_size(tmp_path):
    # with the loop ideal, 300 uVrms in band leaves about 61.4 dB at -6 dBFS (0.354 Vrms)
    blocks = dict(IDEAL, noise_uvrms=300.0, dac_noise_uvrms=200.0)
    cycles, signal_bin = 2**15, 65
    result = model_run.run(tmp_path, model_run.parameters(blocks),
                           model_run.Stimulus(cycles=cycles, amplitude=0.5, signal_bin=signal_bin))
    measured = spectrum.sqnr(2.0 * result.bits - 1, signal_hz=signal_bin * 40e6 / cycles)
    quiet = model_run.run(tmp_path, model_run.parameters(IDEAL),
                          model_run.Stimulus(cycles=cycles, amplitude=0.5, signal_bin=signal_bin), "quiet")
    quantisation = spectrum.sqnr(2.0 * quiet.bits - 1, signal_hz=signal_bin * 40e6 / cycles)
    added = measured.noise_power - quantisation.noise_power
    assert math.sqrt(added) == pytest.approx(300e-6, rel=0.3)


def test_spread_takes_the_corner_or_the_widest():
    record = {"opamp1_offset": {"tt": {"mean": 0.1, "sigma": 0.5}, "slow_hot": {"mean": -0.2, "sigma": 0.8}}}
    assert model.spread(record, "opamp1_offset", "tt") == (0.1, 0.5)
    assert model.spread(record, "opamp1_offset", "fast_hot") == (-0.2, 0.8)
    reordered = {"opamp1_offset": {"slow_hot": {"mean": -0.2, "sigma": 0.8}, "tt": {"mean": 0.1, "sigma": 0.5}}}
    assert model.spread(reordered, "opamp1_offset", "fast_hot") == (-0.2, 0.8)


def test_spread_without_the_row_fails():
    with pytest.raises(model_run.ModelError):
        model.spread({}, "modulator_gain", "tt")


def test_furthest_count_in_either_order():
    assert model.furthest([2050, 2041]) == 2041
    assert model.furthest([2041, 2050]) == 2041
    assert model.furthest([2060, 2040]) == 2060
