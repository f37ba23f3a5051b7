"""Characterises the blocks at one corner, draws their mismatch and runs the real-number model: sndr_db, count_zero and count_span."""

import itertools
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import characterise
import model_run
import spectrum
from measure import MeasureError

BENCHES = Path(__file__).resolve().parent

SNDR_CYCLES = 2**16
SIGNAL_BIN = 131
SNDR_AMPLITUDE = 0.5
SEED = 1

# test counts: the modulator settles with test_mode low, then eight frames follow back to back
WINDOW = model_run.WINDOW
AIM = 2048
SETTLE = 512
FRAMES = 8
COUNT_CYCLES = SETTLE + FRAMES * WINDOW + 64
SPAN_LEVEL = 0.5

# mismatch samples: the same seeds as samples 1 to 20 of a signoff run, spread over two workers
SEEDS = range(1, 21)
WORKERS = 2
SIGMAS = 3

# process sections of the corner's header, each swapped for its _mismatch variant
SECTIONS = {
    "cornerMOSlv.lib": "mos_(?:tt|ss|ff|sf|fs)",
    "cornerMOShv.lib": "mos_(?:tt|ss|ff|sf|fs)",
    "cornerRES.lib": "res_(?:typ|bcs|wcs)",
    "cornerCAP.lib": "cap_(?:typ|bcs|wcs)",
    "cornerHBT.lib": "hbt_(?:typ|bcs|wcs)",
}

# The skew transient stops after the edges that the dac_edge bench measures, in steps of 2 ns
# at most, which gave its skew to 1.9 ps on five seeds (doc/model.rst).
SKEW_STEP = 2e-9

# every operating point must hold the virtual grounds near vcm and the servo the outputs together
VG_TOLERANCE = characterise.VG_TOLERANCE
SPLIT_LIMIT_MV = characterise.SPLIT_LIMIT_MV


# ngspice's stdout is block-buffered into the pipe that it shares with its unbuffered stderr, so a
# note from a later analysis could land inside a printed figure. Line buffering keeps lines whole.
LINE_BUFFER = Path("/usr/libexec/coreutils/libstdbuf.so")


class MismatchError(MeasureError):
    pass


def line_buffered():
    if LINE_BUFFER.is_file():
        os.environ["LD_PRELOAD"] = " ".join(filter(None, (os.environ.get("LD_PRELOAD"), str(LINE_BUFFER))))
        os.environ["_STDBUF_O"] = "L"


# mismatch decks

def mismatch_header(text, seed):
    """The corner's header with each process section swapped for its _mismatch variant, at .option seed."""
    lines = text.split("\n")
    for library, sections in SECTIONS.items():
        pattern = re.compile(rf"^\s*\.lib\s+(\S*){re.escape(library)}\s+({sections})\s*$", re.IGNORECASE)
        found = [k for k, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise MismatchError(f"the header holds {len(found)} process sections of {library}, not one")
        match = pattern.match(lines[found[0]])
        path, section = Path(match.group(1) + library), match.group(2)
        if not path.is_file():
            raise MismatchError(f"the header's model library {path} is missing")
        if not re.search(rf"^\s*\.lib\s+{section}_mismatch\s*$", path.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE):
            raise MismatchError(f"{path} has no section {section}_mismatch")
        lines[found[0]] = f".lib {path} {section}_mismatch"
    options = [k for k, line in enumerate(lines) if re.match(r"^\s*\.options?\s.*\bseed\s*=\s*\d+", line, re.IGNORECASE)]
    if len(options) != 1:
        raise MismatchError(f"the header sets the seed in {len(options)} .option lines, not one")
    lines[options[0]] = re.sub(r"\bseed\s*=\s*\d+", f"seed={seed}", lines[options[0]], flags=re.IGNORECASE)
    return "\n".join(lines)


def sampled(text):
    """Whether every process section of a header is already a _mismatch variant, as in signoff's sampled runs."""
    return all(re.search(rf"^\s*\.lib\s+\S*{re.escape(library)}\s+({sections})_mismatch\s*$", text, re.IGNORECASE | re.MULTILINE)
               for library, sections in SECTIONS.items())


def edge_timing(text):
    """The period of d (s) and the number of the period whose rise the dac_edge deck measures."""
    periods = re.findall(r"^\s*\.param\s+period\s*=\s*(\d+(?:\.\d+)?)n\s*$", text, re.IGNORECASE | re.MULTILINE)
    rises = re.findall(r"^\s*meas\s+tran\s+d_rise\s+when\s.*\btd\s*=\s*(\d+(?:\.\d+)?)n\s*$", text, re.IGNORECASE | re.MULTILINE)
    if len(periods) != 1 or len(rises) != 1:
        raise MismatchError(f"dac_edge.sp sets {len(periods)} periods in ns and measures {len(rises)} rises of d after "
                            "a time in ns, not one of each")
    period, after = float(periods[0]), float(rises[0])
    edge = math.ceil(after / period)
    if not 1 <= edge <= 20 or edge * period - after > period / 2:
        raise MismatchError(f"dac_edge.sp measures the rise of d after {after:g} ns, not just before a period of {period:g} ns")
    return period * 1e-9, edge


def skew_control(period, edge, step, vdd):
    """A transient of the dac_edge circuit through the given rise and fall of d, and their skew.

    d rises at edge periods and falls half a period later. Each level is averaged over the
    tenth of a period before the edge that leaves it, as the dac_edge bench does.
    """
    rise, fall = edge * period, (edge + 0.5) * period
    stop = fall + 0.2 * period
    return f"""
.control
set num_threads=1
tran {step:.4g} {stop:.6g} 0 {step:.4g}
let output = i(voutn) - i(voutp)
meas tran output_low avg output from={rise - 0.2 * period:.6g} to={rise - 0.02 * period:.6g}
meas tran output_high avg output from={fall - 0.2 * period:.6g} to={fall - 0.02 * period:.6g}
let output_mid = (output_low + output_high)/2
meas tran d_rise when v(d)={vdd / 2:.6g} rise=1 td={rise - 0.1 * period:.6g}
meas tran d_fall when v(d)={vdd / 2:.6g} fall=1 td={fall - 0.1 * period:.6g}
meas tran output_rise when output=$&output_mid rise=1 td=$&d_rise
meas tran output_fall when output=$&output_mid fall=1 td=$&d_fall
let edge_skew_ps = ((output_rise - d_rise) - (output_fall - d_fall))*1e12
echo edge_skew_ps = $&edge_skew_ps
.endc
"""


def compose_skew(folder, header, netlist, edge=None, step=SKEW_STEP):
    """benches/dac_edge.sp with its transient and control replaced by skew_control(), at the bench's own edges."""
    vdd = characterise.header_params(header)["vdd"]
    period, measured = edge_timing((BENCHES / "dac_edge.sp").read_text())
    deck = characterise.compose(folder, header, netlist, "dac_edge", "skew",
                                control=skew_control(period, edge or measured, step, vdd))
    lines = deck.read_text().split("\n")
    deck.write_text("\n".join(line for line in lines if not re.match(r"\s*\.tran\b", line, re.IGNORECASE)))
    return deck


def operating_figures(text, vcm):
    values = characterise.read_figures(text, ("offset_mv", "gain_error_pct", "vg_cm", "out_split_mv"))
    characterise.check_level("integrator1's vg_cm", values["vg_cm"], vcm, VG_TOLERANCE)
    if abs(values["out_split_mv"]) > SPLIT_LIMIT_MV:
        raise MismatchError(f"integrator1's outputs are {values['out_split_mv']:.1f} mV apart, which the servo does not allow")
    return values


def sample(folder, header_text, netlist, seed, vcm):
    """Op-amp 1's offset (mV), the gain error Idac Rin/vref less one (%) and the dac's rise less fall delay (ps) of one seed."""
    where = (Path(folder) / f"seed{seed}").resolve()
    where.mkdir(parents=True, exist_ok=True)
    header = where / "header.spice"
    header.write_text(mismatch_header(header_text, seed))
    try:
        op = operating_figures(characterise.simulate(characterise.compose(where, header, netlist, "mismatch_op", "mismatch_op")), vcm)
        skew = characterise.read_figures(characterise.simulate(compose_skew(where, header, netlist)), ("edge_skew_ps",))
    except MeasureError as error:
        raise MismatchError(f"seed {seed}: {error}") from None
    return {"offset": op["offset_mv"], "gain": op["gain_error_pct"], "skew": skew["edge_skew_ps"]}


def spread(values):
    """Mean and sample sigma of the values of at least two seeds."""
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MismatchError(f"{len(values)} values, or one not finite; a sigma needs two finite values at least")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def extremes(mean, sigma):
    return (mean - SIGMAS * sigma, mean + SIGMAS * sigma)


# model runs

def furthest(counts):
    """The count furthest from the aim, the first of equals."""
    return max(counts, key=lambda value: abs(value - AIM))


def sndr_of(folder, values):
    """The model's SNDR at -6 dBFS over 2**16 clocks."""
    result = model_run.run(folder, values, model_run.Stimulus(cycles=SNDR_CYCLES, amplitude=SNDR_AMPLITUDE,
                                                               signal_bin=SIGNAL_BIN, seed=SEED), "sndr")
    return spectrum.sqnr(2.0 * result.bits - 1, signal_hz=SIGNAL_BIN * model_run.CLOCK_HZ / SNDR_CYCLES).sqnr_db


def frames(folder, values, name, **stimulus):
    result = model_run.run(folder, values, model_run.Stimulus(cycles=COUNT_CYCLES, test_start=SETTLE, frames=FRAMES,
                                                              seed=SEED, **stimulus), name)
    return result.counts


def zero_cases(offsets, skews):
    return [dict(offset_mv=offset, skew_ps=skew) for offset, skew in itertools.product(offsets, skews)]


def span_cases(gains, offsets):
    return [dict(offset_mv=offset, gain_scale=gain) for gain, offset in itertools.product(gains, offsets)]


def spans(high, low):
    """Frame by frame, the count at +0.5 FS less the count at -0.5 FS."""
    if len(high) != len(low) or not high:
        raise model_run.ModelError(f"{len(high)} frames at +0.5 FS against {len(low)} at -0.5 FS")
    return [up - down for up, down in zip(high, low)]


def label(case):
    return " ".join(f"{name} {value:+.4g}" for name, value in case.items())


def main():
    line_buffered()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    header_text = Path(header).read_text()
    vcm = characterise.header_params(header)["vcm"]
    mismatch_header(header_text, SEEDS[0])
    started = time.monotonic()

    # The k0 fault's command sets MODEL_BENCH_PARTS=sndr: the fault moves the sndr, and the seeds and the
    # counts would only repeat the run without it. The counts then print no figure, so their rows fail.
    parts = os.environ.get("MODEL_BENCH_PARTS", "all")
    if parts not in ("all", "sndr"):
        raise MeasureError(f"MODEL_BENCH_PARTS is {parts!r}, not all or sndr")
    if parts == "sndr":
        print(f"sndr_db = {sndr_of(folder, model_run.parameters(characterise.shared(folder, header, netlist))):.2f}")
        print(f"model bench (sndr alone) took {time.monotonic() - started:.0f} s")
        return

    pool = ThreadPoolExecutor(WORKERS)
    try:
        blocks_job = pool.submit(characterise.shared, folder, header, netlist)
        seed_jobs = {seed: pool.submit(sample, folder / "mismatch", header_text, netlist, seed, vcm) for seed in SEEDS}
        samples = {seed: job.result() for seed, job in seed_jobs.items()}
        blocks = blocks_job.result()
        print(f"blocks and {len(SEEDS)} seeds took {time.monotonic() - started:.0f} s")
        for name in model_run.FROM_BLOCKS.values():
            print(f"block {name} = {blocks[name]:.6g}")
        for seed, figures in samples.items():
            print(f"seed {seed}: offset {figures['offset']:+.4f} mV, gain {figures['gain']:+.4f} %, skew {figures['skew']:+.2f} ps")
        offset = spread(figure["offset"] for figure in samples.values())
        gain = spread(figure["gain"] for figure in samples.values())
        skew = spread(figure["skew"] for figure in samples.values())
        for name, unit, (mean, sigma) in (("offset", "mv", offset), ("gain", "pct", gain), ("skew", "ps", skew)):
            print(f"{name}_mean_{unit} = {mean:.5g}")
            print(f"{name}_sigma_{unit} = {sigma:.5g}")

        # zero over the offset and the skew, span over the gain and the offset, each at mean +/- 3 sigma;
        # the gain's mean is the circuit's own, which dac_gain already holds
        values = model_run.parameters(blocks)
        offsets, skews = extremes(*offset), extremes(*skew)
        gains = [1 + share / 100 for share in extremes(0.0, gain[1])]
        zeros = zero_cases(offsets, skews)
        span_list = span_cases(gains, offsets)
        sndr_job = pool.submit(sndr_of, folder, values)
        zero_jobs = [pool.submit(frames, folder, values, f"zero_{k}", **case) for k, case in enumerate(zeros)]
        high_jobs = [pool.submit(frames, folder, values, f"high_{k}", dc=SPAN_LEVEL, **case) for k, case in enumerate(span_list)]
        low_jobs = [pool.submit(frames, folder, values, f"low_{k}", dc=-SPAN_LEVEL, **case) for k, case in enumerate(span_list)]

        print(f"sndr_db = {sndr_job.result():.2f}")
        zero_counts = []
        for case, job in zip(zeros, zero_jobs):
            counts = job.result()
            zero_counts += counts
            print(f"counts at 0 FS with {label(case)}: {' '.join(map(str, counts))}")
        span_counts = []
        for case, high, low in zip(span_list, high_jobs, low_jobs):
            counts = spans(high.result(), low.result())
            span_counts += counts
            print(f"spans with {label(case)}: {' '.join(map(str, counts))}")
    finally:
        # a failed run leaves the queued ones unstarted
        pool.shutdown(cancel_futures=True)
    print(f"count_zero = {furthest(zero_counts)}")
    print(f"count_span = {furthest(span_counts)}")
    print(f"model bench took {time.monotonic() - started:.0f} s")


def skew_main():
    """The skew of one sample of a signoff run (benches/mismatch.toml), on its own header."""
    line_buffered()
    folder, header, netlist = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if not sampled(Path(header).read_text()):
        raise MismatchError("the header draws no mismatch; the skew bench runs with --samples")
    skew = characterise.read_figures(characterise.simulate(compose_skew(folder, header, netlist)), ("edge_skew_ps",))
    print(f"edge_skew_ps = {skew['edge_skew_ps']:.6g}")


if __name__ == "__main__":
    try:
        skew_main() if sys.argv[1:] == ["skew"] else main()
    except (MeasureError, model_run.ModelError, spectrum.SpectrumError) as error:
        sys.exit(f"model: {error}")
