"""Block figures of ormct2 at one corner, for its real-number model and datasheet."""

import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BENCHES = Path(__file__).resolve().parent

FIRST_CODE = 7
LOWEST_CODE, HIGHEST_CODE = 0, 15
TAU2_NOMINAL = 100e-9
ZERO_NOMINAL = 41e-9

# every operating point must hold the virtual grounds near vcm
VG_TOLERANCE = 0.05
# the bench servos hold the outputs within about 10 mV of each other
SPLIT_LIMIT_MV = 50.0

# integrator2's zero is fitted from these ac points, and the op-amp figures read at these two
ZERO_FIT_BAND = (0.3e6, 3.2e6)
GAIN_FREQUENCY = 10e3
GBW_FREQUENCY = 10e6

# quantizer steps must leave 1 mV at the latch to this tolerance
NET_MV = 1.0
# The retiming edge, not the decision, sets clock to d, so the net input needs only to be near 1 mV.
# A k0 of a few mV, as under the planted k0 fault, placed it 0.1 mV off.
NET_TOLERANCE_MV = 0.2
OFFSET_BRACKET = 2e-3
OFFSET_STEPS = 5

PROBLEM = re.compile(r"(?i)\berror\b|timestep too small|aborted|singular|\bfailed\b|transient op|no valid operating point")
# gmin stepping that fails before source stepping succeeds is ngspice's normal way to an operating point
FALLBACK = re.compile(r"(?i)(dynamic |true )?gmin stepping failed")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

KEYS = ("trim_code", "trim_code_include", "int1_tau_ratio", "int2_tau_ratio", "int2_zero_ratio",
        "opamp1_gain_db", "opamp1_gbw_mhz", "opamp2_gain_db", "opamp2_gbw_mhz", "int1_swing_v", "int2_swing_v",
        "dac_gain", "dac_rise_ns", "dac_fall_ns", "dac_edge_ns", "k0_mv", "clock_to_d_ns",
        "quantizer_offset_mv", "noise_uvrms", "dac_noise_uvrms")


# deck handling

def header_params(header):
    """The .param values of the corner's header (vdd, vref, vcm and the others)."""
    values = {}
    for line in Path(header).read_text().splitlines():
        found = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if found:
            try:
                values[found.group(1).lower()] = float(found.group(2))
            except ValueError:
                raise MeasureError(f"{header}: not a number: {line.strip()!r}") from None
    for name in ("vdd", "vref", "vcm"):
        if name not in values:
            raise MeasureError(f"{header} sets no .param {name}")
    return values


def compose(folder, header, netlist, bench, name, control=None, lines=(), replace=None):
    """A runnable copy of benches/BENCH.sp on the corner's header and netlist, written as NAME.sp in folder."""
    text = (BENCHES / f"{bench}.sp").read_text()
    for old, new in (replace or {}).items():
        if text.count(old) != 1:
            raise MeasureError(f"{bench}.sp holds {text.count(old)} copies of {old!r}, expected one")
        text = text.replace(old, new)
    title, *body = text.replace("$ROOT", str(BENCHES.parent)).split("\n")
    body = [line for line in body if not re.match(r"\s*\.include\s+\.\./ip/", line, re.IGNORECASE)]
    body = [f'.include "{BENCHES / "trim.inc"}"' if line.strip() == ".include trim.inc" else line for line in body]
    if control is not None:
        starts = [k for k, line in enumerate(body) if line.strip().lower() == ".control"]
        ends = [k for k, line in enumerate(body) if line.strip().lower() == ".endc"]
        if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
            raise MeasureError(f"{bench}.sp has no single .control section to replace")
        body = body[:starts[0]] + control.strip().split("\n") + body[ends[0] + 1:]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *lines, *body, ""]))
    return deck


def problem_lines(text):
    """Lines of ngspice output that void a run."""
    return [line.strip() for line in text.splitlines() if PROBLEM.search(FALLBACK.sub("", line))]


def simulate(deck, outputs=()):
    """Runs ngspice on a deck in its own folder and returns its output; any sign of failure raises.

    outputs are the files that the deck writes. Old copies are removed first, so that a run
    that stops early can't leave a figure resting on them.
    """
    deck = Path(deck)
    for name in outputs:
        (deck.parent / name).unlink(missing_ok=True)
    # ngspice block-buffers stdout into the pipe that it shares with its unbuffered stderr, so a note
    # could land inside a printed figure (the modulator bench's loop deck once lost vg2_cm so)
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = deck.with_suffix(".log")
    log.write_text(done.stdout)
    problems = problem_lines(done.stdout)
    if done.returncode != 0 or problems:
        shown = "; ".join(problems[:5]) or done.stdout[-500:]
        raise MeasureError(f"ngspice failed on {deck.name} (exit {done.returncode}): {shown}; see {log}")
    for name in outputs:
        if not (deck.parent / name).is_file():
            raise MeasureError(f"{deck.name} wrote no {name}")
    return done.stdout


def read_figures(text, names):
    """The values printed as 'name = number' for each of names; each must appear once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise MeasureError(f"{name} is printed more than once")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite: {line.strip()!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def check_level(name, value, wanted, tolerance):
    if abs(value - wanted) > tolerance:
        raise MeasureError(f"{name} is {value:.4g} V, more than {tolerance:g} V from {wanted:g} V")


# trim search

def trim_sources(code):
    """Trim pins driven with a fixed code, in place of trim.inc, with the code on node trim_code."""
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise MeasureError(f"trim code {code} lies outside {LOWEST_CODE} to {HIGHEST_CODE}")
    lines = []
    for bit in (3, 2, 1, 0):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"vtrim{bit} trim{bit}_drive 0 {level}", f"rtrim{bit} trim{bit}_drive trim{bit} {{rsource}}"]
    lines.append(f"vtrimcode trim_code 0 {code}")
    return "\n".join(lines)


def search_trim(ratio_of, start=FIRST_CODE):
    """The code whose Rin C1 ratio is nearest 1, stepping from start; returns it and the ratios met.

    C grows with the code, so a ratio above 1 sends the search down. A step whose ratio moves the
    other way means the trim is broken, and raises.
    """
    ratios = {start: ratio_of(start)}
    step = -1 if ratios[start] > 1 else 1
    code = start
    while LOWEST_CODE <= code + step <= HIGHEST_CODE:
        following = code + step
        ratios[following] = ratio_of(following)
        if (ratios[following] - ratios[code]) * step <= 0:
            raise MeasureError(f"Rin C1 does not grow with the trim code: {ratios[code]:.4f} at code {code}, "
                               f"{ratios[following]:.4f} at {following}")
        if abs(ratios[following] - 1) >= abs(ratios[code] - 1):
            break
        code = following
    return code, ratios


def rc_figures(text, vcm, code=None):
    values = read_figures(text, ("vg_cm", "trim_code", "tau_ratio"))
    check_level("integrator1's vg_cm", values["vg_cm"], vcm, VG_TOLERANCE)
    if code is not None and round(values["trim_code"]) != code:
        raise MeasureError(f"the rc deck ran at code {values['trim_code']:g}, not {code}")
    return round(values["trim_code"]), values["tau_ratio"]


def trim_figures(folder, header, netlist, vcm):
    included, _ = rc_figures(simulate(compose(folder, header, netlist, "integrator1_rc", "rc_include")), vcm)

    def ratio_of(code):
        deck = compose(folder, header, netlist, "integrator1_rc", f"rc_code{code}",
                       replace={".include trim.inc": trim_sources(code)})
        return rc_figures(simulate(deck), vcm, code)[1]

    code, ratios = search_trim(ratio_of)
    if code != included:
        raise MeasureError(f"the search finds trim code {code} and trim.inc sets {included}; "
                           f"ratios {', '.join(f'{c}: {r:.4f}' for c, r in sorted(ratios.items()))}")
    return {"trim_code": code, "trim_code_include": included, "int1_tau_ratio": ratios[code]}


# integrators and op-amps

LOOP_LINES = [
    "* differential currents into both integrators' virtual grounds, 1 uA per volt of swing",
    "vswing swing 0 dc 0",
    "gswing1 vgn vgp swing 0 1e-6",
    "gswing2 xload.vgn xload.vgp swing 0 1e-6",
]

# Gmin stepping fails on this deck at every corner before source stepping finds the
# operating point, so it is skipped, which takes a tenth of the time to the same point.
LOOP_CONTROL = """
.control
set num_threads=1
* gmin stepping stays on: without it source stepping failed at slow_cold with the 40/32 um n units
op
let vg1_cm = (v(vgp) + v(vgn))/2
let vg2_cm = (v(xload.vgp) + v(xload.vgn))/2
let split1_mv = abs(v(outp) - v(outn))*1e3
let split2_mv = abs(v(out2p) - v(out2n))*1e3
let code = v(trim_code)
echo vg1_cm = $&vg1_cm
echo vg2_cm = $&vg2_cm
echo split1_mv = $&split1_mv
echo split2_mv = $&split2_mv
echo trim_code = $&code

* op-amp gains at their own virtual grounds, and integrator2's impedance ratio from its currents
ac dec 2 10k 10meg
let gain1 = (v(outp) - v(outn))/(v(vgp) - v(vgn))
let gain2 = (v(out2p) - v(out2n))/(v(xload.vgp) - v(xload.vgn))
let vg2_d = v(xload.vgp) - v(xload.vgn)
let transfer2 = (vg2_d + v(out2p) - v(out2n))/(v(outp) - v(outn) - vg2_d)
wrdata loop_ac.txt gain1 gain2 transfer2

* both swings in one sweep, with the servo resistors as feedback
dc vswing -50 50 0.5
let out1_d = v(outp) - v(outn)
let vg1_d = v(vgp) - v(vgn)
let out2_d = v(out2p) - v(out2n)
let vg2_dc = v(xload.vgp) - v(xload.vgn)
wrdata loop_swing.txt out1_d vg1_d out2_d vg2_dc
.endc
"""


def at_frequency(frequency, value, wanted):
    """The entry of an ac record at a frequency that must be on its grid."""
    index = int(np.argmin(np.abs(np.log(frequency / wanted))))
    if abs(frequency[index] / wanted - 1) > 1e-3:
        raise MeasureError(f"the ac record has no point at {wanted:g} Hz")
    return value[index]


def fit_zero(frequency, transfer):
    """R C and Rz C from (1 + s Rz C)/(s R C) at two or more frequencies (least squares).

    s times the transfer is 1/(R C) + s Rz C/(R C), so its real part gives R C and its
    imaginary part over omega gives Rz C/(R C).
    """
    frequency = np.asarray(frequency, float)
    transfer = np.asarray(transfer, complex)
    if len(frequency) < 2 or len(frequency) != len(transfer):
        raise MeasureError("the zero fit needs two frequencies or more")
    omega = 2 * math.pi * frequency
    scaled = 1j * omega * transfer
    inverse_tau = float(np.mean(scaled.real))
    if not inverse_tau > 0:
        raise MeasureError(f"the integrator's transfer has no positive 1/(R C): {inverse_tau:g}")
    zero_over_tau = float(np.sum(scaled.imag * omega) / np.sum(omega**2))
    tau = 1 / inverse_tau
    return tau, zero_over_tau * tau


def swing_limit(out, vg):
    """Differential output at which the incremental gain d out/d vg falls to half its value at zero output.

    out and vg are in the order of the sweep. Both directions are searched from zero output and
    the smaller magnitude is returned.
    """
    out, vg = np.asarray(out, float), np.asarray(vg, float)
    if len(out) < 5 or len(out) != len(vg):
        raise MeasureError("the swing sweep needs five points or more")
    step = np.diff(vg)
    if np.any(step == 0):
        raise MeasureError("the virtual grounds did not move between two sweep points")
    gain = np.diff(out) / step
    middle = (out[1:] + out[:-1]) / 2
    crossings = np.nonzero((out[:-1] <= 0) != (out[1:] <= 0))[0]
    if len(crossings) != 1:
        raise MeasureError(f"the output crosses zero {len(crossings)} times in the swing sweep, not once")
    start = int(crossings[0])
    small_signal = float(gain[start])
    if not small_signal > 0:
        raise MeasureError(f"the op-amp's incremental gain at zero output is {small_signal:g}, not positive")
    half = small_signal / 2
    limits = []
    for walk in (range(start, len(gain)), range(start, -1, -1)):
        walk = list(walk)
        below = [n for n, k in enumerate(walk) if gain[k] <= half]
        if not below:
            raise MeasureError(f"the gain stays above half its small-signal value to {middle[walk[-1]]:+.3f} V")
        if below[0] == 0:
            raise MeasureError("the gain is below half its small-signal value at zero output")
        inside, outside = walk[below[0] - 1], walk[below[0]]
        share = (half - gain[inside]) / (gain[outside] - gain[inside])
        limits.append(abs(middle[inside] + share * (middle[outside] - middle[inside])))
    return min(limits)


def loop_figures(folder):
    """Op-amp gains, integrator2's time constants and both swings from the files of the loop deck."""
    frequency, gain1, gain1_imag, _, gain2, gain2_imag, _, transfer, transfer_imag = \
        measure.read_columns(folder / "loop_ac.txt", count=5)
    gain1 = gain1 + 1j * gain1_imag
    gain2 = gain2 + 1j * gain2_imag
    transfer = transfer + 1j * transfer_imag
    band = (frequency >= ZERO_FIT_BAND[0]) & (frequency <= ZERO_FIT_BAND[1])
    tau2, zero2 = fit_zero(frequency[band], transfer[band])
    values = {}
    for number, gain in ((1, gain1), (2, gain2)):
        values[f"opamp{number}_gain_db"] = 20 * math.log10(abs(at_frequency(frequency, gain, GAIN_FREQUENCY)))
        values[f"opamp{number}_gbw_mhz"] = abs(at_frequency(frequency, gain, GBW_FREQUENCY)) * GBW_FREQUENCY / 1e6
    values["int2_tau_ratio"] = tau2 / TAU2_NOMINAL
    values["int2_zero_ratio"] = zero2 / ZERO_NOMINAL
    _, out1, _, vg1, _, out2, _, vg2 = measure.read_columns(folder / "loop_swing.txt", count=5)
    values["int1_swing_v"] = swing_limit(out1, vg1)
    values["int2_swing_v"] = swing_limit(out2, vg2)
    return values


def integrator_figures(folder, header, netlist, vcm, code):
    deck = compose(folder, header, netlist, "opamp1", "loop", control=LOOP_CONTROL, lines=LOOP_LINES)
    printed = read_figures(simulate(deck, ("loop_ac.txt", "loop_swing.txt")),
                           ("vg1_cm", "vg2_cm", "split1_mv", "split2_mv", "trim_code"))
    check_level("integrator1's vg_cm", printed["vg1_cm"], vcm, VG_TOLERANCE)
    check_level("integrator2's vg_cm", printed["vg2_cm"], vcm, VG_TOLERANCE)
    for number in (1, 2):
        if printed[f"split{number}_mv"] > SPLIT_LIMIT_MV:
            raise MeasureError(f"integrator{number}'s outputs are {printed[f'split{number}_mv']:.1f} mV apart "
                               "at the operating point, which the servo does not allow")
    if round(printed["trim_code"]) != code:
        raise MeasureError(f"the loop deck ran at trim code {printed['trim_code']:g}, not {code}")
    return loop_figures(Path(folder))


# dac

EDGE_CONTROL = """
.control
set num_threads=1
tran 10p 135n
let output = i(voutn) - i(voutp)
wrdata dac_edge.txt v(d) output
.endc
"""

# dac_edge.sp: d rises at 100 ns and falls at 125 ns, the levels settle in the windows before
EDGE_LOW_WINDOW = (90e-9, 99e-9)
EDGE_HIGH_WINDOW = (115e-9, 124e-9)
EDGE_RISE_AFTER = 95e-9
EDGE_FALL_AFTER = 120e-9


def last_crossing(time, value, level, before, rising=True):
    """Time of the last crossing of level in the given sense before a time, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value >= level
    for k in range(len(time) - 1, 0, -1):
        if time[k] > before:
            continue
        if (rising and above[k] and not above[k - 1]) or (not rising and not above[k] and above[k - 1]):
            t0, t1, v0, v1 = time[k - 1], time[k], value[k - 1], value[k]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} before {before:g}")


def edge_figures(time, d, output, vdd):
    """Delays from d to the output's midpoint and the mean 10 to 90 % time of both edges, in ns."""
    low = measure.average(time, output, *EDGE_LOW_WINDOW)
    high = measure.average(time, output, *EDGE_HIGH_WINDOW)
    if not high > low:
        raise MeasureError(f"the dac output is {low:g} A with d low and {high:g} A with d high, so it does not follow d")
    span = high - low
    middle, tenth, ninth = low + span / 2, low + 0.1 * span, low + 0.9 * span
    d_rise = measure.first_crossing(time, d, vdd / 2, after=EDGE_RISE_AFTER, rising=True)
    d_fall = measure.first_crossing(time, d, vdd / 2, after=EDGE_FALL_AFTER, rising=False)
    rise = measure.first_crossing(time, output, middle, after=d_rise, rising=True)
    fall = measure.first_crossing(time, output, middle, after=d_fall, rising=False)
    # gate feedthrough can cross the first level early, so each edge starts at its last crossing
    rise_end = measure.first_crossing(time, output, ninth, after=d_rise, rising=True)
    rise_start = last_crossing(time, output, tenth, rise_end, rising=True)
    fall_end = measure.first_crossing(time, output, tenth, after=d_fall, rising=False)
    fall_start = last_crossing(time, output, ninth, fall_end, rising=False)
    return {"dac_rise_ns": (rise - d_rise) * 1e9, "dac_fall_ns": (fall - d_fall) * 1e9,
            "dac_edge_ns": ((rise_end - rise_start) + (fall_end - fall_start)) / 2 * 1e9}


def dac_figures(folder, header, netlist, vdd):
    printed = read_figures(simulate(compose(folder, header, netlist, "dac_gain", "dac_gain")), ("gain_error_pct",))
    values = {"dac_gain": 1 + printed["gain_error_pct"] / 100}
    simulate(compose(folder, header, netlist, "dac_edge", "dac_edge", control=EDGE_CONTROL), ("dac_edge.txt",))
    time, d, _, output = measure.read_columns(Path(folder) / "dac_edge.txt", count=1000)
    values.update(edge_figures(time, d, output, vdd))
    return values


# quantizer

QUANTIZER_CONTROL = """
.control
set num_threads=1
* a first run to 101 ns measures k0 and the gain, a second places its steps from them and
* measures k0 at the steps' own size, and the third places its steps from the second
set place_a = 0.010
set place_b = -0.010
foreach pass 1 2 3
  set length = 157n
  if $pass = 1
    set length = 101n
  end
  alterparam step_a = $place_a
  alterparam step_b = $place_b
  reset
  tran 0.1n $length
  let preamp = v(xdut.pop) - v(xdut.pon)
  meas tran p50 find preamp at=49.8n
  meas tran p75 find preamp at=74.8n
  meas tran p100 find preamp at=99.8n
  let gain = (p100 - p50)/($place_b - $place_a)
  let k0_in = (p75 - p50)/(2*gain)
  if $pass > 1
    meas tran p150 find preamp at=149.8n
    let gain = ((p100 - p50) + (p150 - p75))/(2*($place_b - $place_a))
    let k0_in = ((p75 - p50) + (p150 - p100))/(4*gain)
  end
  if $pass = 3
    meas tran d50 find v(d) at=49.8n
    meas tran d75 find v(d) at=74.8n
    meas tran d100 find v(d) at=99.8n
    meas tran d150 find v(d) at=149.8n
    meas tran clock_high max v(clock_source)
    let vhalf = clock_high/2
    meas tran clock_a when v(clk)=$&vhalf rise=1 td=45n
    meas tran output_a when v(d)=$&vhalf fall=1 td=45n
    meas tran clock_b when v(clk)=$&vhalf rise=1 td=145n
    meas tran output_b when v(d)=$&vhalf rise=1 td=145n
    let clock_to_d_a = (output_a - clock_a)*1e9
    let clock_to_d_b = (output_b - clock_b)*1e9
    echo step_a = $place_a
    echo step_b = $place_b
    echo preamp_50 = $&p50
    echo preamp_75 = $&p75
    echo preamp_100 = $&p100
    echo preamp_150 = $&p150
    echo d_50 = $&d50
    echo d_75 = $&d75
    echo d_100 = $&d100
    echo d_150 = $&d150
    echo clock_to_d_a = $&clock_to_d_a
    echo clock_to_d_b = $&clock_to_d_b
  end
  let next_a = k0_in - 0.001
  let next_b = 0.001 - k0_in
  set place_a = $&next_a
  set place_b = $&next_b
end
.endc
"""

# Each offset trial tests step_a at the edge of 50 ns, after a high decision on +100 mV at 25 ns,
# and step_b at the edge of 100 ns, after a low decision on -100 mV at 75 ns, so the two test the
# threshold with k0 in either sense. quantizer.sp's own inputs hold step_a for a second sample and
# test step_b again later, which a trial does not read, so the trial's inputs end the run at 110 ns,
# not 160. Each level is held from the falling clock edge before its sample (12.5 ns before it).
# (sign, half of the differential level, time from which it is held) of vinp; vinn takes the other sign
OFFSET_LEVELS = (("+", "0.05", 0.0), ("+", "step_a/2", 37.5e-9), ("-", "0.05", 62.5e-9), ("+", "step_b/2", 87.5e-9))
OFFSET_EDGE = 0.2e-9


def offset_source(name):
    """The trial's vinp or vinn: vcm with each half level of OFFSET_LEVELS added (vinp) or taken off (vinn)."""
    node, flip = {"vinp": ("inp_source", False), "vinn": ("inn_source", True)}[name]
    values = [f"{{vcm{'+-'[(sign == '-') != flip]}{level}}}" for sign, level, _ in OFFSET_LEVELS]
    points = [f"0 {values[0]}"]
    for (_, _, start), before, after in zip(OFFSET_LEVELS[1:], values, values[1:]):
        points += [f"{(start - OFFSET_EDGE / 2) * 1e9:.1f}n {before}", f"{(start + OFFSET_EDGE / 2) * 1e9:.1f}n {after}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def source_statement(text, name):
    """The whole statement of source name in a deck's text, with its continuation lines."""
    lines = text.split("\n")
    starts = [k for k, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(starts) != 1:
        raise MeasureError(f"the deck holds {len(starts)} statements of {name}, expected one")
    end = starts[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return "\n".join(lines[starts[0]:end])


def offset_sources():
    """quantizer.sp's two input sources, each mapped to the offset trial's own."""
    text = (BENCHES / "quantizer.sp").read_text()
    return {source_statement(text, name): offset_source(name) for name in ("vinp", "vinn")}


OFFSET_CONTROL = """
.control
set num_threads=1
tran 0.1n 110n
meas tran d_before_high find v(d) at=49.8n
meas tran d_after_high find v(d) at=74.8n
meas tran d_before_low find v(d) at=99.8n
meas tran d_after_low find v(d) at=109.8n
.endc
"""

QUANTIZER_PARAMS = ".param step_a=0.01 step_b=-0.01"


def quantizer_readings(values):
    """Gain, k0 and the preamp's input-referred balance from the preamp output before four edges.

    d is high before the edges at 50 and 100 ns and low before 75 and 150 ns. step_a is held
    at 50 and 75 ns, step_b at 100 and 150 ns. k0 moves the preamp output against d.
    """
    a, b = values["step_a"], values["step_b"]
    p50, p75, p100, p150 = (values[f"preamp_{edge}"] for edge in (50, 75, 100, 150))
    if a == b:
        raise MeasureError("the two quantizer steps are equal, so they give no gain")
    gain = ((p100 - p50) + (p150 - p75)) / (2 * (b - a))
    if not gain > 0:
        raise MeasureError(f"the preamp gain is {gain:g}, not positive")
    # k0 is positive when it moves the input against d; a circuit that gets it wrong keeps its sign
    k0 = ((p75 - p50) + (p150 - p100)) / (4 * gain)
    balance = (a - (p50 + p75) / (2 * gain) + b - (p100 + p150) / (2 * gain)) / 2
    return gain, k0, balance


def check_quantizer_run(values, k0, vdd):
    """The steps must leave -1 and +1 mV at the latch, and d must be high, low, high, low before the readings."""
    nets = ((values["step_a"] - k0) * 1e3, (values["step_b"] + k0) * 1e3)
    for net, wanted in zip(nets, (-NET_MV, NET_MV)):
        if abs(net - wanted) > NET_TOLERANCE_MV:
            raise MeasureError(f"the quantizer saw {net:+.3f} mV at the latch, not {wanted:+.0f} mV")
    for edge, high in ((50, True), (75, False), (100, True), (150, False)):
        if (values[f"d_{edge}"] > vdd / 2) != high:
            raise MeasureError(f"d was {'low' if high else 'high'} before the edge at {edge} ns")


def bisect_thresholds(decide, centres, width=OFFSET_BRACKET, steps=OFFSET_STEPS):
    """Two decision thresholds found together by bisection, each in centre +/- width.

    decide(levels) takes one input level for each threshold and returns, for each, whether the
    quantizer decided high. A threshold must be seen on both sides, or it lies outside its bracket.
    """
    low = [centre - width for centre in centres]
    high = [centre + width for centre in centres]
    seen = [set() for _ in centres]
    for _ in range(steps):
        levels = [(bottom + top) / 2 for bottom, top in zip(low, high)]
        for k, (level, decision) in enumerate(zip(levels, decide(levels))):
            seen[k].add(bool(decision))
            if decision:
                high[k] = level
            else:
                low[k] = level
    for k, outcomes in enumerate(seen):
        if len(outcomes) != 2:
            raise MeasureError(f"threshold {k} lies outside {centres[k] * 1e3:+.3f} +/- {width * 1e3:.3f} mV: "
                               f"every trial decided {'high' if True in outcomes else 'low'}")
    return [(bottom + top) / 2 for bottom, top in zip(low, high)]


def logic_level(name, value, vdd):
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise MeasureError(f"{name} is {value:.3f} V, neither high nor low")


def quantizer_figures(folder, header, netlist, vdd):
    deck = compose(folder, header, netlist, "quantizer", "quantizer", control=QUANTIZER_CONTROL)
    names = ["step_a", "step_b", "clock_to_d_a", "clock_to_d_b"] + [f"preamp_{edge}" for edge in (50, 75, 100, 150)]
    names += [f"d_{edge}" for edge in (50, 75, 100, 150)]
    values = read_figures(simulate(deck), names)
    _, k0, balance = quantizer_readings(values)
    check_quantizer_run(values, k0, vdd)

    trials = []

    def decide(levels):
        replace = {QUANTIZER_PARAMS: f".param step_a={levels[0]:.7g} step_b={levels[1]:.7g}", **offset_sources()}
        deck = compose(folder, header, netlist, "quantizer", f"quantizer_offset{len(trials)}",
                       control=OFFSET_CONTROL, replace=replace)
        states = read_figures(simulate(deck), ("d_before_high", "d_after_high", "d_before_low", "d_after_low"))
        if not logic_level("d before the first trial", states["d_before_high"], vdd):
            raise MeasureError("d was low after +100 mV")
        if logic_level("d before the second trial", states["d_before_low"], vdd):
            raise MeasureError("d was high after -100 mV")
        decisions = [logic_level("d after a trial", states[name], vdd) for name in ("d_after_high", "d_after_low")]
        trials.append((levels, decisions))
        return decisions

    after_high, after_low = bisect_thresholds(decide, [balance + k0, balance - k0])
    return {"k0_mv": k0 * 1e3, "clock_to_d_ns": (values["clock_to_d_a"] + values["clock_to_d_b"]) / 2,
            "quantizer_offset_mv": (after_high + after_low) / 2 * 1e3}


# noise

def noise_figures(text, listing):
    """Input-referred noise and the dac's share of it, in uVrms, from the deck's output and its noise listing."""
    printed = read_figures(text, ("vn_uvrms",))
    total, referred = measure.noise_referred(listing)
    if abs(total * 1e6 / printed["vn_uvrms"] - 1) > 1e-3:
        raise MeasureError(f"the listing's total {total * 1e6:.3f} uVrms differs from vn_uvrms {printed['vn_uvrms']:.3f}")
    # rppd noise is missing from some model builds, which would leave the estimate far too low
    resistors = set(re.findall(r"^inoise_total_n\.(xint1\.[^.\s]+)\.nr1\s*=", listing, re.MULTILINE))
    poly = math.sqrt(sum(referred.get(name, 0.0) ** 2 for name in resistors))
    if poly < 0.5 * math.sqrt(4 * 1.380649e-23 * 300 * 100e3 * 400e3):
        raise MeasureError("integrator1's poly resistors make less than half the thermal noise of Rin alone")
    dac = [volts for name, volts in referred.items() if name.startswith("xdac.")]
    if not dac:
        raise MeasureError("the noise listing holds no device of xdac")
    return {"noise_uvrms": printed["vn_uvrms"], "dac_noise_uvrms": math.sqrt(sum(v**2 for v in dac)) * 1e6}


def noise_run(folder, header, netlist):
    text = simulate(compose(folder, header, netlist, "noise", "noise"), ("noise_contributors.txt",))
    return noise_figures(text, (Path(folder) / "noise_contributors.txt").read_text())


# all blocks

def characterise(folder, header, netlist, log=None):
    """Simulates the blocks at the header's corner and returns the model parameters (see doc/characterise.rst)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = header_params(header)
    vdd, vcm = params["vdd"], params["vcm"]
    values = {}
    steps = [
        ("trim", lambda: trim_figures(folder, header, netlist, vcm)),
        ("integrators", lambda: integrator_figures(folder, header, netlist, vcm, values["trim_code"])),
        ("dac", lambda: dac_figures(folder, header, netlist, vdd)),
        ("quantizer", lambda: quantizer_figures(folder, header, netlist, vdd)),
        ("noise", lambda: noise_run(folder, header, netlist)),
    ]
    for name, step in steps:
        start = time.monotonic()
        values.update(step())
        if log:
            log(f"{name} took {time.monotonic() - start:.1f} s")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasureError(f"no figure for {', '.join(missing)}")
    return {key: values[key] if isinstance(values[key], int) else float(values[key]) for key in KEYS}


def shared(folder, header, netlist, log=print):
    """characterise(), run once for the model and modulator benches of one signoff call at a corner.

    Both benches need the same block figures, from the same header and netlist. The first to arrive
    characterises in its own folder and leaves the figures in the spec folder that the runs of one
    signoff call share (and that signoff empties at each call), keyed by a hash of the header, the
    netlist and the decks and scripts that make the figures; the other waits for it and reads them.
    """
    folder = Path(folder)
    digest = hashlib.sha256()
    # comment lines are left out: signoff heads each bench's copy of the netlist with the bench's name
    for path in (Path(header), Path(netlist)):
        digest.update("\n".join(line for line in path.read_text().split("\n") if not line.startswith("*")).encode() + b"\0")
    for path in (*sorted(BENCHES.glob("*.sp")), BENCHES / "trim.inc", BENCHES / "characterise.py", BENCHES / "measure.py"):
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    store = Path(os.environ["SIGNOFF_DIR"]).resolve().parents[1] / "characterised"
    store.mkdir(parents=True, exist_ok=True)
    record = store / f"{digest.hexdigest()[:16]}.json"
    with open(record.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.is_file():
            kept = json.loads(record.read_text())
            log(f"blocks read from the characterisation in {kept['folder']}")
            return kept["values"]
        values = characterise(folder, header, netlist, log=log)
        partial = record.with_suffix(".partial")
        partial.write_text(json.dumps({"folder": str(folder), "values": values}))
        partial.replace(record)
        log(f"blocks characterised in {folder}")
        return values


def check_environment(header, vdd, temperature):
    """The header must be the corner that the environment names."""
    params = header_params(header)
    if abs(params["vdd"] - float(vdd)) > 1e-9:
        raise MeasureError(f"the header sets vdd = {params['vdd']:g} and SIGNOFF_VDD is {vdd}")
    temperatures = re.findall(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if [float(value) for value in temperatures] != [float(temperature)]:
        raise MeasureError(f"the header's .temp {temperatures} is not SIGNOFF_TEMP {temperature}")


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"characterise: {', '.join(missing)} not set")
    folder, header, netlist, vdd, temperature, corner = (os.environ[name] for name in names)
    try:
        check_environment(header, vdd, temperature)
        values = characterise(folder, header, netlist, log=print)
    except MeasureError as error:
        sys.exit(f"characterise at {corner}: {error}")
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
