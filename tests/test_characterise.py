import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import characterise  # noqa: E402
from measure import MeasureError  # noqa: E402


# deck handling

def test_header_params(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.08\n.param vref=0.5\n.param vcm=0.6\n.param rsource=50.0\n")
    assert characterise.header_params(header) == {"vdd": 1.08, "vref": 0.5, "vcm": 0.6, "rsource": 50.0}
    header.write_text(".param vref=0.5\n.param vcm=0.6\n")
    with pytest.raises(MeasureError, match="vdd"):
        characterise.header_params(header)
    header.write_text(".param vdd=high\n.param vref=0.5\n.param vcm=0.6\n")
    with pytest.raises(MeasureError):
        characterise.header_params(header)


def test_header_must_match_the_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=1.08\n.param vref=0.5\n.param vcm=0.6\n")
    characterise.check_environment(header, "1.08", "-40")
    with pytest.raises(MeasureError, match="vdd"):
        characterise.check_environment(header, "1.2", "-40")
    with pytest.raises(MeasureError, match="temp"):
        characterise.check_environment(header, "1.08", "27")


def test_read_figures_of_echo_print_and_meas_lines():
    text = "vg_cm = 0.60178\ntrim_code = 7\ntau_ratio           =  1.018288e+00\nidd = -1.8e-04 from=  1.0e-07 to=  2.0e-07\n"
    values = characterise.read_figures(text, ("vg_cm", "trim_code", "tau_ratio", "idd"))
    assert values == {"vg_cm": 0.60178, "trim_code": 7, "tau_ratio": 1.018288, "idd": -1.8e-4}


@pytest.mark.parametrize("text", [
    "vg_cm = 0.6\n",
    "vg_cm = 0.6\ntau_ratio = \n",
    "vg_cm = 0.6\ntau_ratio = failed\n",
    "vg_cm = 0.6\ntau_ratio = nan\n",
    "vg_cm = 0.6\ntau_ratio = 1.0\ntau_ratio = 1.1\n",
])
def test_read_figures_refuses_missing_garbled_and_repeated_figures(text):
    with pytest.raises(MeasureError):
        characterise.read_figures(text, ("vg_cm", "tau_ratio"))


def test_gmin_fallback_is_not_a_problem_but_a_failed_operating_point_is():
    assert characterise.problem_lines("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n") == []
    for line in ("Warning: source stepping failed", "Note: Transient op started",
                 "Error: Transient op failed, timestep too small", "no valid operating point",
                 "Error: measure  tau_ratio  :  failed!"):
        assert characterise.problem_lines(f"Note: fine\n{line}\n") == [line]


def test_compose_drops_block_includes_and_finds_trim_inc(tmp_path):
    deck = characterise.compose(tmp_path, "/h/header.spice", "/n/cells.spice", "integrator1_rc", "rc")
    lines = deck.read_text().split("\n")
    assert lines[0].startswith("integrator1 time constant")
    assert lines[1:3] == ['.include "/h/header.spice"', '.include "/n/cells.spice"']
    assert not any("../ip/" in line for line in lines)
    assert f'.include "{characterise.BENCHES / "trim.inc"}"' in lines


def test_compose_replaces_the_control_section_and_refuses_a_missing_text(tmp_path):
    deck = characterise.compose(tmp_path, "h", "n", "dac_edge", "edge", control=".control\nrun\n.endc",
                                lines=["iextra a 0 0"])
    text = deck.read_text()
    assert text.count(".control") == 1 and "\nrun\n.endc" in text and "meas tran" not in text
    assert "iextra a 0 0" in text
    with pytest.raises(MeasureError):
        characterise.compose(tmp_path, "h", "n", "dac_edge", "edge", replace={"no such line": "x"})


# trim search

def test_trim_sources_drive_the_bits_of_the_code():
    text = characterise.trim_sources(5)
    assert "vtrim3 trim3_drive 0 0" in text and "vtrim2 trim2_drive 0 {vdd}" in text
    assert "vtrim1 trim1_drive 0 0" in text and "vtrim0 trim0_drive 0 {vdd}" in text
    assert "vtrimcode trim_code 0 5" in text
    with pytest.raises(MeasureError):
        characterise.trim_sources(16)


def table(process):
    """Rin C1 over nominal against the code, C = Cnom (0.77 + code/30)."""
    return {code: process * (0.77 + code / 30) for code in range(16)}


@pytest.mark.parametrize("process, wanted", [(1.0, 7), (1.08, 5), (0.93, 9), (1.3, 0), (0.78, 15), (1.0 / 1.0055, 7)])
def test_trim_search_finds_the_nearest_code_in_either_direction(process, wanted):
    ratios = table(process)
    met = []

    def ratio_of(code):
        met.append(code)
        return ratios[code]

    code, seen = characterise.search_trim(ratio_of)
    assert code == wanted
    assert met[0] == 7
    assert all(abs(b - a) == 1 for a, b in zip(met, met[1:]))
    assert seen == {c: ratios[c] for c in met}


def test_trim_search_stops_one_step_past_the_best_code():
    ratios = table(1.1)
    met = []
    characterise.search_trim(lambda code: met.append(code) or ratios[code])
    assert met == [7, 6, 5, 4, 3]


def test_trim_search_refuses_a_ratio_that_falls_with_the_code():
    ratios = {code: 1.25 - code / 30 for code in range(16)}
    with pytest.raises(MeasureError, match="does not grow"):
        characterise.search_trim(lambda code: ratios[code])


# integrators

def test_zero_fit_of_a_synthetic_transfer():
    frequency = np.array([0.316e6, 1e6, 3.16e6])
    s = 2j * math.pi * frequency
    for tau, zero in ((100e-9, 41e-9), (100e-9, 82e-9), (50e-9, 41e-9)):
        transfer = (1 + s * zero) / (s * tau)
        fitted_tau, fitted_zero = characterise.fit_zero(frequency, transfer)
        assert fitted_tau == pytest.approx(tau, rel=1e-9)
        assert fitted_zero == pytest.approx(zero, rel=1e-9)


def test_zero_fit_refuses_an_inverted_transfer_and_a_single_point():
    frequency = np.array([1e6, 3e6])
    s = 2j * math.pi * frequency
    with pytest.raises(MeasureError):
        characterise.fit_zero(frequency, -(1 + s * 41e-9) / (s * 100e-9))
    with pytest.raises(MeasureError):
        characterise.fit_zero(frequency[:1], (1 + s[:1] * 41e-9) / (s[:1] * 100e-9))


def sweep(limit_positive, limit_negative, gain=400.0, step=0.002):
    """Output and virtual ground of an op-amp whose gain is A0/(1 + (out/L)^6), so it halves at out = L."""
    out = np.arange(-1.4, 1.4 + step / 2, step)
    limit = np.where(out > 0, limit_positive, limit_negative)
    slope = (1 + (out / limit) ** 6) / gain
    vg = np.concatenate(([0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(out))))
    return out, vg - np.interp(0.0, out, vg)


@pytest.mark.parametrize("positive, negative", [(0.9, 0.7), (0.7, 0.9)])
def test_swing_is_the_nearer_half_gain_point(positive, negative):
    out, vg = sweep(positive, negative)
    assert characterise.swing_limit(out, vg) == pytest.approx(0.7, abs=0.005)
    assert characterise.swing_limit(out[::-1], vg[::-1]) == pytest.approx(0.7, abs=0.005)


def test_swing_refuses_a_sweep_that_never_halves_the_gain_or_an_inverted_gain():
    out, vg = sweep(3.0, 3.0)
    with pytest.raises(MeasureError, match="stays above half"):
        characterise.swing_limit(out, vg)
    out, vg = sweep(0.8, 0.8)
    with pytest.raises(MeasureError, match="not positive"):
        characterise.swing_limit(out, -vg)


def one_pole(frequency, gain_db, pole_hz):
    return 10 ** (gain_db / 20) / (1 + 1j * frequency / pole_hz)


def write_complex(path, frequency, *vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def write_loop_record(folder, gain1, gain2):
    """A loop deck's files for two one-pole op-amps, an integrator2 of 105 ns with a 39.8 ns zero, and two swings."""
    frequency = np.logspace(3, 8, 51)
    s = 2j * math.pi * frequency
    write_complex(folder / "loop_ac.txt", frequency, gain1(frequency), gain2(frequency),
                  (1 + s * 39.8e-9) / (s * 105e-9))
    out1, vg1 = sweep(0.45, 0.6)
    out2, vg2 = sweep(0.5, 0.35)
    np.savetxt(folder / "loop_swing.txt", np.column_stack([vg1, out1, vg1, vg1, vg2, out2, vg2, vg2]))


def test_loop_figures_of_two_one_pole_op_amps(tmp_path):
    # 50 dB with its pole at 100 kHz is 31.6 MHz of gbw; 40 dB at 1 MHz is 100 MHz
    write_loop_record(tmp_path, lambda f: one_pole(f, 50, 1e5), lambda f: one_pole(f, 40, 1e6))
    values = characterise.loop_figures(tmp_path)
    assert values["opamp1_gain_db"] == pytest.approx(50 - 10 * math.log10(1.01), abs=1e-6)
    assert values["opamp1_gbw_mhz"] == pytest.approx(31.62, rel=2e-3)
    assert values["opamp2_gain_db"] == pytest.approx(40 - 10 * math.log10(1.0001), abs=1e-6)
    assert values["opamp2_gbw_mhz"] == pytest.approx(99.5, rel=2e-3)
    assert values["int2_tau_ratio"] == pytest.approx(1.05, rel=1e-6)
    assert values["int2_zero_ratio"] == pytest.approx(39.8 / 41, rel=1e-6)
    assert values["int1_swing_v"] == pytest.approx(0.45, abs=0.005)
    assert values["int2_swing_v"] == pytest.approx(0.35, abs=0.005)


def test_loop_figures_keep_each_op_amp_to_its_own_columns(tmp_path):
    write_loop_record(tmp_path, lambda f: one_pole(f, 40, 1e6), lambda f: one_pole(f, 50, 1e5))
    values = characterise.loop_figures(tmp_path)
    assert values["opamp1_gbw_mhz"] == pytest.approx(99.5, rel=2e-3)
    assert values["opamp2_gbw_mhz"] == pytest.approx(31.62, rel=2e-3)


def test_loop_figures_refuse_a_record_without_its_swing_or_off_the_grid(tmp_path):
    write_loop_record(tmp_path, lambda f: one_pole(f, 50, 1e5), lambda f: one_pole(f, 40, 1e6))
    (tmp_path / "loop_swing.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        characterise.loop_figures(tmp_path)
    frequency = np.logspace(3.05, 8.05, 51)
    write_complex(tmp_path / "loop_ac.txt", frequency, one_pole(frequency, 50, 1e5), one_pole(frequency, 40, 1e6),
                  1 / (2j * math.pi * frequency * 1e-7))
    with pytest.raises(MeasureError, match="no point"):
        characterise.loop_figures(tmp_path)


def test_ac_entry_must_lie_on_the_grid():
    frequency = np.array([1e4, 3.16e4, 1e5])
    assert characterise.at_frequency(frequency, np.array([1, 2, 3]), 1e4) == 1
    with pytest.raises(MeasureError):
        characterise.at_frequency(frequency, np.array([1, 2, 3]), 2e4)


# dac edges

def ramp(time, start, length, low, high):
    return low + (high - low) * np.clip((time - start) / length, 0, 1)


def edge_record(rise_delay=0.9e-9, fall_delay=1.3e-9, length=0.5e-9, spike=True, vdd=1.2):
    time = np.arange(80e-9, 135e-9, 5e-12)
    d = ramp(time, 99.9e-9, 0.2e-9, 0, vdd) - ramp(time, 124.9e-9, 0.2e-9, 0, vdd)
    # the midpoint is reached half a ramp after it starts, and d crosses vdd/2 at 100 and 125 ns
    output = (ramp(time, 100e-9 + rise_delay - length / 2, length, -20e-6, 20e-6)
              - ramp(time, 125e-9 + fall_delay - length / 2, length, 0, 40e-6))
    if spike:
        output = output - 60e-6 * np.exp(-((time - 100.2e-9) / 0.05e-9) ** 2)
    return time, d, output


def test_dac_edges_of_a_known_record():
    values = characterise.edge_figures(*edge_record(), 1.2)
    assert values["dac_rise_ns"] == pytest.approx(0.9, abs=0.01)
    assert values["dac_fall_ns"] == pytest.approx(1.3, abs=0.01)
    assert values["dac_edge_ns"] == pytest.approx(0.4, abs=0.01)


def test_dac_edge_starts_after_the_feedthrough_spike():
    time, d, output = edge_record(rise_delay=0.5e-9, length=1.0e-9)
    # the spike at 100.2 ns dips below the 10 % level inside the ramp, and the output rises steadily after it
    recovery = (time > 100.2e-9) & (time < 100.9e-9)
    start = np.interp(-16e-6, output[recovery], time[recovery])
    assert start > 100.25e-9
    values = characterise.edge_figures(time, d, output, 1.2)
    assert values["dac_edge_ns"] == pytest.approx(((100.9e-9 - start) * 1e9 + 0.8) / 2, abs=0.005)


def test_dac_edge_refuses_an_output_that_moves_against_d():
    time, d, output = edge_record(spike=False)
    with pytest.raises(MeasureError, match="does not follow d"):
        characterise.edge_figures(time, d, -output, 1.2)


# quantizer

def readings(gain=1.4, k0=11e-3, offset=0.3e-3, step_a=10e-3, step_b=-10e-3):
    """Preamp outputs before the four edges, d high at 50 and 100 ns and low at 75 and 150 ns."""
    def preamp(step, d_high):
        return gain * (step - offset) - (1 if d_high else -1) * gain * k0
    return {"step_a": step_a, "step_b": step_b,
            "preamp_50": preamp(step_a, True), "preamp_75": preamp(step_a, False),
            "preamp_100": preamp(step_b, True), "preamp_150": preamp(step_b, False)}


@pytest.mark.parametrize("offset", [0.3e-3, -0.3e-3])
def test_quantizer_readings_of_a_linear_preamp(offset):
    gain, k0, balance = characterise.quantizer_readings(readings(offset=offset))
    assert gain == pytest.approx(1.4)
    assert k0 == pytest.approx(11e-3)
    assert balance == pytest.approx(offset)


def test_quantizer_readings_keep_the_sign_of_k0_along_d():
    _, k0, _ = characterise.quantizer_readings(readings(k0=-11e-3))
    assert k0 == pytest.approx(-11e-3)


def test_quantizer_run_checks_the_net_input_and_the_states():
    values = dict(readings(step_a=10e-3, step_b=-10e-3), d_50=1.2, d_75=0.0, d_100=1.2, d_150=0.0)
    characterise.check_quantizer_run(values, 11e-3, 1.2)
    characterise.check_quantizer_run(values, 11.15e-3, 1.2)
    with pytest.raises(MeasureError, match="latch"):
        characterise.check_quantizer_run(values, 11.3e-3, 1.2)
    with pytest.raises(MeasureError, match="latch"):
        characterise.check_quantizer_run(values, 10.7e-3, 1.2)
    with pytest.raises(MeasureError, match="before the edge at 75"):
        characterise.check_quantizer_run(dict(values, d_75=1.2), 11e-3, 1.2)


@pytest.mark.parametrize("after_high, after_low", [(11.2e-3, -10.9e-3), (10.8e-3, -11.3e-3)])
def test_bisection_finds_both_thresholds(after_high, after_low):
    trials = []

    def decide(levels):
        trials.append(levels)
        return [levels[0] > after_high, levels[1] > after_low]

    found = characterise.bisect_thresholds(decide, [11e-3, -11e-3], width=0.5e-3, steps=5)
    assert len(trials) == 5
    assert found[0] == pytest.approx(after_high, abs=0.5e-3 / 32)
    assert found[1] == pytest.approx(after_low, abs=0.5e-3 / 32)


def test_bisection_refuses_a_threshold_outside_its_bracket():
    with pytest.raises(MeasureError, match="threshold 1"):
        characterise.bisect_thresholds(lambda levels: [levels[0] > 11e-3, levels[1] > -9e-3], [11e-3, -11e-3],
                                       width=0.5e-3, steps=3)


def pwl_value(statement, at, **params):
    """The value of a pwl source statement at time at (s), its braced expressions taken with params."""
    body = statement.replace("\n+", " ").split("pwl(", 1)[1].rsplit(")", 1)[0].split()
    times = [float(word[:-1]) * 1e-9 if word.endswith("n") else float(word) for word in body[0::2]]
    values = [eval(word.strip("{}"), {}, params) for word in body[1::2]]
    return float(np.interp(at, times, values))


def test_offset_trial_samples_each_level_after_its_reset(tmp_path):
    """Known answer: the trial's inputs at the sampling edges are +100 mV, step_a, -100 mV and step_b."""
    deck = characterise.compose(tmp_path, "h", "n", "quantizer", "offset_probe",
                                control=characterise.OFFSET_CONTROL, replace=characterise.offset_sources())
    text = deck.read_text()
    vinp = characterise.source_statement(text, "vinp")
    vinn = characterise.source_statement(text, "vinn")
    params = dict(vcm=0.6, step_a=0.027, step_b=-0.026)
    differential = [pwl_value(vinp, edge, **params) - pwl_value(vinn, edge, **params) for edge in (25e-9, 50e-9, 75e-9, 100e-9)]
    assert differential == pytest.approx([0.1, 0.027, -0.1, -0.026])
    # each state read lies after the edge whose decision it reads, and before the next edge
    reads = dict(re.findall(r"meas tran (\w+) find v\(d\) at=([\d.]+)n", characterise.OFFSET_CONTROL))
    decided = {"d_before_high": 25, "d_after_high": 50, "d_before_low": 75, "d_after_low": 100}
    assert set(reads) == set(decided)
    for name, edge in decided.items():
        assert edge + 5 < float(reads[name]) < edge + 25
    stop = float(re.search(r"^tran \S+ ([\d.]+)n", characterise.OFFSET_CONTROL, re.MULTILINE).group(1))
    assert stop >= max(float(value) for value in reads.values())


def test_source_statement_keeps_continuation_lines_and_refuses_a_missing_source():
    text = "title\nvinp a 0 pwl(0 1\n+ 1n 2)\nvinn b 0 1\n"
    assert characterise.source_statement(text, "vinp") == "vinp a 0 pwl(0 1\n+ 1n 2)"
    assert characterise.source_statement(text, "vinn") == "vinn b 0 1"
    with pytest.raises(MeasureError, match="0 statements of vclk"):
        characterise.source_statement(text, "vclk")


def test_logic_level():
    assert characterise.logic_level("d", 1.19, 1.2) is True
    assert characterise.logic_level("d", 0.01, 1.2) is False
    with pytest.raises(MeasureError):
        characterise.logic_level("d", 0.6, 1.2)


# noise

def listing(resistor, dac_cell, dac_replica, other):
    total = math.sqrt(resistor**2 + dac_cell**2 + dac_replica**2 + other**2)
    # output-referred entries, as this ngspice build writes them, with twice the input total
    entries = {"n.xint1.x18.nr1": resistor, "n.xdac.xc1.nsg13_lv_pmos": dac_cell,
               "n.xdac.xr1.nsg13_lv_pmos": dac_replica, "n.xint1.x0.nsg13_lv_nmos": other}
    lines = [f"inoise_total = {total:.9e}", f"onoise_total = {2 * total:.9e}"]
    for name, volts in entries.items():
        lines.append(f"inoise_total_{name} = {2 * volts:.9e}")
        lines.append(f"inoise_total_{name}_flicker = {volts:.9e}")
    return "\n".join(lines) + "\n", total


def test_dac_share_of_the_noise():
    text, total = listing(40e-6, 60e-6, 80e-6, 30e-6)
    values = characterise.noise_figures(f"vn_uvrms = {total * 1e6:.9e}\n", text)
    assert values["noise_uvrms"] == pytest.approx(total * 1e6)
    assert values["dac_noise_uvrms"] == pytest.approx(100.0, rel=1e-6)


def test_noise_refuses_a_listing_without_the_dac_or_with_another_total():
    text, total = listing(40e-6, 60e-6, 80e-6, 30e-6)
    with pytest.raises(MeasureError, match="differs"):
        characterise.noise_figures(f"vn_uvrms = {total * 2e6:.6e}\n", text)
    with pytest.raises(MeasureError, match="not printed"):
        characterise.noise_figures("vn_uvrms = \n", text)
    text = text.replace("xdac", "xbias")
    with pytest.raises(MeasureError, match="xdac"):
        characterise.noise_figures(f"vn_uvrms = {total * 1e6:.9e}\n", text)


def test_noise_refuses_silent_poly_resistors():
    text, total = listing(1e-6, 60e-6, 80e-6, 30e-6)
    with pytest.raises(MeasureError, match="poly"):
        characterise.noise_figures(f"vn_uvrms = {total * 1e6:.9e}\n", text)


# one characterisation for the benches of one signoff call

def shared_case(tmp_path, monkeypatch, bench, netlist_text):
    spec = tmp_path / "spec"
    folder = spec / bench / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n.param vref=0.5\n.param vcm=0.6\n")
    netlist.write_text(f"* The cells of bench {bench}\n{netlist_text}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder, header, netlist


def test_shared_characterisation_runs_once_for_one_circuit(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(characterise, "characterise", lambda folder, header, netlist, log=None: runs.append(folder) or {"k0_mv": 1.0 + len(runs)})
    first = characterise.shared(*shared_case(tmp_path, monkeypatch, "modulator", "r1 a b 1k\n"), log=lambda line: None)
    second = characterise.shared(*shared_case(tmp_path, monkeypatch, "model", "r1 a b 1k\n"), log=lambda line: None)
    assert first == second == {"k0_mv": 2.0}
    assert len(runs) == 1
    # another circuit is characterised again
    third = characterise.shared(*shared_case(tmp_path, monkeypatch, "model", "r1 a b 2k\n"), log=lambda line: None)
    assert third == {"k0_mv": 3.0} and len(runs) == 2


def test_failed_characterisation_leaves_no_record(tmp_path, monkeypatch):
    def fails(folder, header, netlist, log=None):
        raise MeasureError("no figure")
    monkeypatch.setattr(characterise, "characterise", fails)
    with pytest.raises(MeasureError):
        characterise.shared(*shared_case(tmp_path, monkeypatch, "model", "r1 a b 1k\n"), log=lambda line: None)
    assert not list((tmp_path / "spec" / "characterised").glob("*.json"))
