import math
import re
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


def test_a_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model_run.ModelError, match="iverilog"):
        model_run.run(tmp_path, model_run.parameters(IDEAL), model_run.Stimulus(cycles=100, noise=False))


@pytest.mark.parametrize("level, density", [(0.5, 0.75), (-0.5, 0.25), (0.3, 0.65)])
def test_density_follows_a_dc_input(tmp_path, level, density):
    result = model_run.run(tmp_path, model_run.parameters(IDEAL), model_run.Stimulus(cycles=2000, dc=level, noise=False))
    assert np.mean(result.bits[-1600:]) == pytest.approx(density, abs=0.004)


def test_a_weaker_dac_needs_more_ones(tmp_path):
    result = model_run.run(tmp_path, model_run.parameters(dict(IDEAL, dac_gain=0.5)),
                           model_run.Stimulus(cycles=2000, dc=0.25, noise=False))
    assert np.mean(result.bits[-1600:]) == pytest.approx(0.75, abs=0.004)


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


def test_model_without_k0_loses_the_margin(tmp_path):
    cycles, signal_bin = 2**14, 37
    with_k0 = model_run.run(tmp_path, model_run.parameters(IDEAL),
                            model_run.Stimulus(cycles=cycles, amplitude=0.5, signal_bin=signal_bin, noise=False), "with")
    without = model_run.run(tmp_path, model_run.parameters(dict(IDEAL, k0_mv=0.0)),
                            model_run.Stimulus(cycles=cycles, amplitude=0.5, signal_bin=signal_bin, noise=False), "without")
    ratio = [spectrum.sqnr(2.0 * result.bits - 1, signal_hz=signal_bin * 40e6 / cycles).sqnr_db for result in (with_k0, without)]
    assert ratio[0] - ratio[1] > 2


def test_noise_of_the_model_has_its_power(tmp_path):
    # 1 mVrms in band stands well above the ideal loop's quantisation noise, which is taken off;
    # two seeds of 2^16 clocks hold the estimate's own scatter to about 4 %
    blocks = dict(IDEAL, noise_uvrms=1000.0, dac_noise_uvrms=600.0)
    cycles, signal_bin = 2**16, 131
    added = []
    for seed in (1, 2):
        stimulus = dict(cycles=cycles, amplitude=0.5, signal_bin=signal_bin, seed=seed)
        noisy = model_run.run(tmp_path, model_run.parameters(blocks), model_run.Stimulus(**stimulus), f"noisy_{seed}")
        quiet = model_run.run(tmp_path, model_run.parameters(IDEAL), model_run.Stimulus(**stimulus), f"quiet_{seed}")
        noise = [spectrum.sqnr(2.0 * result.bits - 1, signal_hz=signal_bin * 40e6 / cycles).noise_power
                 for result in (noisy, quiet)]
        added.append(noise[0] - noise[1])
    assert np.mean(added) == pytest.approx(1000e-6**2, rel=0.1)


def test_furthest_count_in_either_order():
    assert model.furthest([2050, 2041]) == 2041
    assert model.furthest([2041, 2050]) == 2041
    assert model.furthest([2060, 2040]) == 2060


def test_spans_pair_the_frames_and_refuse_unequal_runs():
    assert model.spans([3070, 3072], [1020, 1010]) == [2050, 2062]
    with pytest.raises(model_run.ModelError):
        model.spans([3070, 3072], [1020])


def test_cases_take_every_combination_of_both_ends():
    zeros = model.zero_cases((-2.0, 1.5), (-40.0, 60.0))
    assert sorted((case["offset_mv"], case["skew_ps"]) for case in zeros) == [(-2.0, -40.0), (-2.0, 60.0), (1.5, -40.0), (1.5, 60.0)]
    spans = model.span_cases((0.995, 1.005), (-2.0, 1.5))
    assert sorted((case["gain_scale"], case["offset_mv"]) for case in spans) == [(0.995, -2.0), (0.995, 1.5), (1.005, -2.0), (1.005, 1.5)]


def test_spread_of_known_values():
    mean, sigma = model.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert model.extremes(1.0, 0.5) == (-0.5, 2.5)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_spread_needs_two_finite_values(values):
    with pytest.raises(model.MismatchError):
        model.spread(values)


def test_skew_moves_the_edges_apart_about_their_middle():
    def edges(**stimulus):
        text = model_run.include(values, model_run.Stimulus(cycles=10, **stimulus))
        found = dict(re.findall(r"localparam real (Dac(?:Rise|Fall)Ns) = (\S+);", text))
        return float(found["DacRiseNs"]), float(found["DacFallNs"])

    values = model_run.parameters(dict(IDEAL, dac_rise_ns=0.9, dac_fall_ns=1.0))
    assert edges(skew_ps=40.0) == pytest.approx((0.97, 0.93))
    assert edges(skew_ps=-40.0) == pytest.approx((0.93, 0.97))
    assert edges() == (0.9, 1.0)


def test_frames_match_their_windows():
    bits = np.zeros(20000, int)
    bits[1000:1000 + 4096:2] = 1
    # the window of a frame whose first bit comes at cycle 5097 is bits 1000 to 5095
    model_run.check_frames(bits, [(2048, 5097)])
    with pytest.raises(model_run.ModelError, match="frame 2"):
        model_run.check_frames(bits, [(2048, 5097), (2047, 5097)])
    with pytest.raises(model_run.ModelError, match="outside"):
        model_run.check_frames(bits, [(2048, 30000)])


def test_frames_of_a_model_run_are_checked(tmp_path):
    result = model_run.run(tmp_path, model_run.parameters(IDEAL),
                           model_run.Stimulus(cycles=300 + 2 * 4096 + 64, dc=0.5, noise=False, test_start=300, frames=2))
    assert result.counts == [3072, 3072]


def kit(tmp_path, sections=("mos_tt", "res_typ", "cap_typ", "hbt_typ")):
    folder = tmp_path / "models"
    folder.mkdir()
    for name, section in (("MOSlv", sections[0]), ("MOShv", sections[0]), ("RES", sections[1]), ("CAP", sections[2]), ("HBT", sections[3])):
        (folder / f"corner{name}.lib").write_text(f".LIB {section}\n.ENDL {section}\n.LIB {section}_mismatch\n.ENDL {section}_mismatch\n")
    (folder / "cornerDIO.lib").write_text(".LIB dio_tt\n.ENDL dio_tt\n")
    lines = [f".lib {folder}/cornerMOSlv.lib mos_tt", f".lib {folder}/cornerMOShv.lib mos_tt",
             f".lib {folder}/cornerRES.lib res_typ", f".lib {folder}/cornerCAP.lib cap_typ",
             f".lib {folder}/cornerHBT.lib hbt_typ", f".lib {folder}/cornerDIO.lib dio_tt",
             ".option seed=1 reltol=1e-4", ".temp 27", ".param vdd=1.2"]
    return folder, "\n".join(lines)


def test_mismatch_header_swaps_every_process_section(tmp_path):
    folder, header = kit(tmp_path)
    text = model.mismatch_header(header, 17)
    for line in (f".lib {folder}/cornerMOSlv.lib mos_tt_mismatch", f".lib {folder}/cornerMOShv.lib mos_tt_mismatch",
                 f".lib {folder}/cornerRES.lib res_typ_mismatch", f".lib {folder}/cornerCAP.lib cap_typ_mismatch",
                 f".lib {folder}/cornerHBT.lib hbt_typ_mismatch", f".lib {folder}/cornerDIO.lib dio_tt",
                 ".option seed=17 reltol=1e-4"):
        assert line in text.split("\n")


@pytest.mark.parametrize("cut", ["cornerRES.lib res_typ", "cornerMOShv.lib mos_tt", "seed=1"])
def test_mismatch_header_without_a_section_fails(tmp_path, cut):
    _, header = kit(tmp_path)
    header = "\n".join(line for line in header.split("\n") if not line.endswith(cut) and cut not in line)
    with pytest.raises(model.MismatchError):
        model.mismatch_header(header, 3)


def test_mismatch_header_refuses_a_sampled_or_unknown_section(tmp_path):
    _, header = kit(tmp_path)
    with pytest.raises(model.MismatchError):
        model.mismatch_header(header.replace("cap_typ", "cap_typ_mismatch"), 3)
    with pytest.raises(model.MismatchError):
        model.mismatch_header(header.replace("res_typ", "res_nokit"), 3)


def test_mismatch_header_needs_the_kit_variant(tmp_path):
    folder, header = kit(tmp_path)
    (folder / "cornerCAP.lib").write_text(".LIB cap_typ\n.ENDL cap_typ\n")
    with pytest.raises(model.MismatchError, match="cap_typ_mismatch"):
        model.mismatch_header(header, 3)


def test_skew_deck_runs_through_the_chosen_edges():
    text = model.skew_control(50e-9, 2, 200e-12, 1.2)
    assert "tran 2e-10 1.35e-07 0 2e-10" in text
    assert "when v(d)=0.6 rise=1 td=9.5e-08" in text
    assert "when v(d)=0.6 fall=1 td=1.2e-07" in text
    assert "from=9e-08 to=9.9e-08" in text


def test_skew_deck_follows_the_dac_edge_bench():
    text = ".param period=50n\n.control\nmeas tran d_rise when v(d)=$&half_vdd rise=1 td=395n\n.endc\n"
    assert model.edge_timing(text) == (pytest.approx(50e-9), 8)
    assert model.edge_timing(text.replace("td=395n", "td=95n")) == (pytest.approx(50e-9), 2)
    with pytest.raises(model.MismatchError):
        model.edge_timing(text.replace(".param period=50n\n", ""))
    with pytest.raises(model.MismatchError):
        model.edge_timing(text.replace("td=395n", "td=370n"))


def test_a_sampled_header_is_told_from_a_plain_one(tmp_path):
    _, header = kit(tmp_path)
    assert not model.sampled(header)
    assert model.sampled(model.mismatch_header(header, 5))
