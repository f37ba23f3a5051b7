"""doc/datasheet.rst from the figures of one CI run, the specification's rows and the pending list."""

import argparse
import fnmatch
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import read_figures


class DatasheetError(ValueError):
    pass


# what each bench's figures are simulated from; a figure named in full overrides its bench
VIEWS = {
    "model": ("model", "the real-number model, fed with block figures at the same corner"),
    "modulator.density_error": ("model", "the model's ones density against the transistors'"),
    "modulator": ("extracted", "the whole modulator, with integrator1 and the quantizer from their layouts"),
    "opamp1": ("extracted", "op-amp 1 inside integrator1, from its layout"),
    "opamp2": ("schematic", "integrator2 with the dac and bias, none of them drawn"),
    "cmfb": ("extracted", "both integrators, with integrator1 from its layout"),
    "vref": ("extracted", "the reference loop drives Rref inside integrator1, from its layout"),
    "psrr": ("extracted", "integrator1 from its layout, with integrator2, the dac and bias"),
    "quantizer": ("extracted", "the quantizer from its layout, with the dac and bias"),
    "startup": ("schematic", "the bias alone"),
    "noise": ("extracted", "integrator1 from its layout, with integrator2, the dac and bias"),
    "rc": ("extracted", "integrator1 alone, from its layout"),
    "quantizer_alone": ("extracted", "the quantizer alone, from its layout"),
    "logic": ("RTL", "the self-checking bench of the test-mode logic in Icarus"),
    "flow": ("flow", "the stock OpenROAD flow of the test-mode logic"),
}

# as benches/trim.inc computes them from the kit's corner values
TRIM_CODES = {"tt": 6, "slow_cold": 2, "slow_hot": 13, "fast_hot": 13}

CLOCK_MHZ = 40

ANALOG_PINS = {
    "vinp": ("analog input", "positive signal input"),
    "vinn": ("analog input", "negative signal input"),
    "vref": ("analog input", "reference voltage, which sets the dac current and the full scale"),
    "clk": ("input", "clock, the rising edge samples"),
    "trim3": ("input", "RC trim code, most significant bit"),
    "trim2": ("input", "RC trim code"),
    "trim1": ("input", "RC trim code"),
    "trim0": ("input", "RC trim code, least significant bit"),
    "d": ("output", "retimed quantizer decision, which drives the dac and the logic"),
    "db": ("output", "complement of d"),
    "vdd": ("supply", "supply, shared with the drive's logic"),
    "vss": ("ground", "ground"),
}

LOGIC_PINS = {
    "bitstream": ("output", "NRZ bitstream, d retimed on the falling clock edge"),
    "test_mode": ("input", "high runs the test count, low holds the test registers in reset"),
    "test_data": ("output", "serial test count, MSB first"),
    "test_frame": ("output", "high while test_data carries a count"),
}

SAMPLE = re.compile(r"\bsample (\d+)\b")


def read_config(path):
    """Name (the file's name up to its first dot), corners and rows of one configuration file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    corners = data.get("corner", [])
    names = [corner.get("name") for corner in corners]
    if not corners or None in names:
        raise DatasheetError(f"{path} has no named corners")
    rows = data.get("spec", [])
    if not rows:
        raise DatasheetError(f"{path} has no [[spec]] rows")
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a [[spec]] without name or figure")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has neither min nor max")
        if "statistic" in row:
            raise DatasheetError(f"{path}: row {row['name']} is judged by a statistic, which this page can't give")
        unknown = set(row.get("corners", [])) - set(names)
        if unknown:
            raise DatasheetError(f"{path}: row {row['name']} names corners {', '.join(sorted(unknown))} that are not defined")
    return {"name": path.name.split(".")[0], "path": path, "corners": corners, "rows": rows}


def read_values(folder, config):
    """{row: {corner: [(where, value)]}} from FOLDER/NAME/spec/values.csv."""
    path = Path(folder) / config["name"] / "spec" / "values.csv"
    rows = {row["name"]: row for row in config["rows"]}
    corners = [corner["name"] for corner in config["corners"]]
    values = {}
    for number, name, where, value in read_figures(path, DatasheetError):
        if name not in rows:
            raise DatasheetError(f"{path}:{number}: row {name!r} is not a row of {config['path']}")
        corner = where.split(" ")[0]
        if corner not in rows[name].get("corners", corners):
            raise DatasheetError(f"{path}:{number}: {where!r} is not at a corner of row {name}")
        values.setdefault(name, {}).setdefault(corner, []).append((where, value))
    return values


def read_pending(path):
    """(key, reason) for each line of a pending list, in order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    pending = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}:{number}: {key} has no reason")
        pending.append((key, reason.strip()))
    return pending


def read_ports(path, name="ormct2"):
    """Ports of the subcircuit NAME, continuation lines included."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise DatasheetError(f"{path} has no .subckt {name}")


def is_pending(pending, config, row):
    for key, _ in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(config, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return True
    return False


def view(row):
    bench = row["figure"].split(".")[0]
    for key in (row["figure"], bench):
        if key in VIEWS:
            return VIEWS[key][0]
    raise DatasheetError(f"row {row['name']}: bench {bench} has no view in the table of benches/datasheet.py")


def holds(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def margin(row, value):
    return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def number(value):
    return f"{value:.4g}"


def corner_cell(row, entries):
    """Text of one corner's figure, and whether the corner has every figure that it needs."""
    if not entries:
        return "no figure", False
    values = [value for _, value in entries]
    text = number(worst(row, values))
    wanted = row.get("samples")
    if wanted:
        samples = {match.group(1) for where, _ in entries if (match := SAMPLE.search(where))}
        if len(samples) < wanted:
            return f"{text} (worst of {len(samples)} of {wanted} samples)", False
        return f"{text} (worst of {len(samples)} samples)", True
    if len(values) > 1:
        return f"{text} (worst of {len(values)})", True
    return text, True


def judge(config, values, pending):
    """One entry a row: row, its cells by corner, view and status. A row short of a figure must be pending,
    unless it is a stretch row."""
    entries = []
    for row in config["rows"]:
        corners = row.get("corners") or [corner["name"] for corner in config["corners"]]
        by_corner = values.get(row["name"], {})
        cells = {}
        short = []
        for corner in corners:
            cells[corner], complete = corner_cell(row, by_corner.get(corner, []))
            if not complete:
                short.append(corner)

        if any(not holds(row, value) for entries_here in by_corner.values() for _, value in entries_here):
            status = "missed"
        elif short:
            status = "no figure"
        else:
            status = "met"
        # a stretch row gates nothing, so signoff wants no pending line for it
        if short and not row.get("stretch") and not is_pending(pending, config["name"], row["name"]):
            raise DatasheetError(f"row {config['name']}:spec:{row['name']} lacks figures at {', '.join(short)}"
                                 " and is not in the pending list")
        entries.append({"row": row, "cells": cells, "view": view(row), "status": status})
    return entries


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(title, header, body, widths=None):
    lines = [f".. list-table:: {escape(title)}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines)


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def shared_params(corners):
    params = corners[0].get("params", {})
    for corner in corners[1:]:
        if corner.get("params", {}) != params:
            raise DatasheetError(f"corner {corner['name']} has other parameters than {corners[0]['name']}, so no single"
                                 " operating condition can be given")
    missing = {"vref", "vcm", "ripple", "rsupply", "lsupply", "rsource"} - set(params)
    if missing:
        raise DatasheetError(f"the corners lack the parameters {', '.join(sorted(missing))}")
    return params


def pin_table(ports):
    unknown = set(ports) - set(ANALOG_PINS)
    absent = set(ANALOG_PINS) - set(ports)
    if unknown or absent:
        raise DatasheetError(f"the top's ports and the pin table differ: {', '.join(sorted(unknown | absent))}")
    body = [[f"``{port}``", *ANALOG_PINS[port]] for port in ports]
    body += [[f"``{pin}``", *LOGIC_PINS[pin]] for pin in LOGIC_PINS]
    return list_table("Pins", ["Pin", "Direction", "Function"], body, [14, 14, 72])


def conditions_table(corners):
    params = shared_params(corners)
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    body = [
        ["Supply voltage (vdd)", f"{min(supplies):g} to {max(supplies):g} V"],
        ["Supply ripple", f"{params['ripple'] * 1e3:g} mVpp sine at the clock rate, through "
                          f"{params['rsupply']:g} Ohm and {params['lsupply'] * 1e9:g} nH"],
        ["Temperature", f"{min(temperatures):g} to {max(temperatures):g} C"],
        ["Clock frequency (clk)", f"{CLOCK_MHZ} MHz, 0.2 ns edges"],
        ["Reference (vref)", f"{params['vref']:g} V"],
        ["Input common mode", f"{params['vcm']:g} V"],
        ["Full scale", f"{2 * params['vref']:g} V peak differential"],
        ["Source resistance of every input", f"{params['rsource']:g} Ohm"],
        ["Trim pins (trim[3:0])", "static logic levels of the shared supply, 0 V or vdd with its ripple"],
    ]
    return list_table("Operating conditions", ["Parameter", "Value"], body, [40, 60])


def corner_table(corners):
    names = [corner["name"] for corner in corners]
    if set(names) != set(TRIM_CODES):
        raise DatasheetError(f"the corners ({', '.join(names)}) are not those of the trim table ({', '.join(TRIM_CODES)})")
    body = []
    for corner in corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", "typical") != passives:
            passives = f"rppd {passives}, cmim {corner.get('cap', 'typical')}"
        body.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives,
                     str(TRIM_CODES[corner["name"]])])
    return list_table("Sign-off corners", ["Corner", "Process", "vdd (V)", "Temperature (C)", "rppd and cmim", "Trim code"],
                      body)


def characteristics_table(title, config, entries, run):
    corners = [corner["name"] for corner in config["corners"]]
    body = []
    for entry in entries:
        row = entry["row"]
        name = f"``{row['name']}``" + (" (stretch)" if row.get("stretch") else "")
        cells = [escape(entry["cells"].get(corner, "")) for corner in corners]
        body.append([name, escape(row.get("about", "")), escape(limit(row)), *cells, entry["view"], entry["status"]])
    return list_table(f"{title}, {run}", ["Row", "Description", "Limit", *corners, "View", "Status"], body)


def views_table(configs):
    used = []
    for config in configs:
        for row in config["rows"]:
            bench = row["figure"].split(".")[0]
            key = row["figure"] if row["figure"] in VIEWS else bench
            if key not in used:
                used.append(key)
    body = [[f"``{key}``", VIEWS[key][0], escape(VIEWS[key][1])] for key in used]
    return list_table("Views", ["Bench or figure", "View", "Simulates"], body, [25, 12, 63])


def pending_table(pending, run):
    body = [[f"``{key}``", escape(reason)] for key, reason in pending]
    return list_table(f"Pending items, {run}", ["Item", "Reason"], body, [30, 70])


DIAGRAM = """\
::

                Rin                    R2
     vinp ──/\\/\\──┬──[ op-amp 1 ]──┬──/\\/\\──┬──[ op-amp 2 ]──┬── preamp ── StrongARM ── SR ── retime ──┬── d, db
     vinn ──/\\/\\──┤   C1 + trim    │        │ Rz + C2 + trim │          (clk)            (clk + 3 ns)  │
                  │ vgp, vgn       │ int1   │                │ int2                                     │
                  └──────◄── dac (drivers, one P and one N cell, steered, NRZ) ◄──────────────────────────┘
                            Idac = vref/(4 Rref), Rref = Rin/4 in the Rin array, vcmo = 1.2 vref, ik0 to the k0 cell
      bias: beta multiplier with start-up ──► ib1 ib2 ibq ibd
"""

DESCRIPTION = """\
Description
-----------

ormct2 is a second-order continuous-time delta-sigma modulator on IHP SG13G2 for
phase-current sensing in an industrial motor drive. It samples a differential input at
40 MHz, digitises a 400 kHz band (oversampling ratio 50) and delivers a 1-bit NRZ
bitstream. It runs from the supply of the drive's logic, clock-rate ripple included. A
test mode counts the ones of the bitstream over a fixed window and sends the count out
on a serial port, so a production tester can check the modulator's offset and gain
without an FFT.

Features
--------

- Two active-RC integrators with a series Rz C2 zero, and excess loop delay
  compensation inside the quantizer
- 1-bit quantizer with a retiming flip-flop, so the DAC edges do not move with the
  latch's decision time
- DAC current and full scale set by vref and one resistor array, so the modulator gain
  is a resistor ratio at every corner
- 4-bit RC trim of both integrators
- Test mode with a ones count over 4096 clocks on a serial port
- sg13_lv devices only, and no synthesised logic inside the loop
- integrator1 and the quantizer drawn, and verified from their extracted layouts

Block diagram
-------------

"""

BLOCKS = """\
Detailed description
--------------------

Loop
~~~~

The loop filter is two active-RC integrators in cascade. integrator1 sums the input
current through Rin and the DAC current at its virtual grounds (vgp, vgn) on C1.
integrator2 takes the output of integrator1 through R2 and has Rz in series with C2,
which places the zero that stabilises the loop, so a single DAC is enough. Both op-amps
are fully differential two-stage Miller amplifiers with NMOS input pairs and resistive
common-mode feedback to vcmo.

The quantizer decides on the rising clock edge, and a retiming flip-flop clocked about
3 ns later drives d, db and the DAC. The DAC edges are therefore fixed in time, and the
latch's decision time does not act as signal-dependent jitter. The fixed excess loop
delay of about 3.5 ns (14% of Ts) is compensated by k0, a copy of the reference current
that the retimed d steers into the loads of the quantizer's degenerated preamplifier.
The loop realises the noise transfer function (1 - z^-1)^2. design/loop.py maps it to
k0 + (c1 s Ts + c0)/(s Ts)^2 for an NRZ pulse delayed by the excess loop delay, which
gives c0 = 1, c1 = 1.64 and k0 = 0.2198 (``make loop``). The op-amps' closed-loop lag
adds 1 to 4 ns to the loop's delay, which k0 also has to cover, so the k0 cell runs from
a 25 uA copy of the reference current and gives about 27 mV at the quantizer input.

.. list-table:: Loop elements
   :header-rows: 1

   * - Element
     - Value
     - Set by
   * - Rin
     - 50 kOhm each side, rppd
     - in-band noise and a 10 uA full-scale current
   * - C1
     - 2.5 pF each side at the nominal code, cmim
     - integrator1 swing, Rin C1 = 125 ns = 5 Ts
   * - R2, C2
     - 100 kOhm, 1 pF at the nominal code
     - integrator2 swing
   * - Rz
     - 41 kOhm
     - Rz C2 = c1 Ts
   * - k0
     - about 27 mV at the quantizer input, from 25 uA
     - the delay of the loop and the op-amps' lag, as the model shows it
   * - Idac
     - 10 uA in one P and one N cell
     - vref/Rin, equal to the full-scale input current
   * - vcmo
     - 0.6 V
     - 1.2 vref, the common mode of every op-amp output

Trim
~~~~

C1 and C2 are each a fixed part of 0.77 Cnom and binary-weighted units of Cnom/30,
switched by trim[3:0], so C = Cnom (0.77 + code/30). C1's switches sit on the op-amp's
output side, so that a high trim pin's ripple reaches the output and not the virtual
ground, and C2's on the virtual-ground side. The
code spans 0.77 to 1.27 Cnom in steps of 3.3%, with the nominal code 7. The kit's rppd
and cmim corners and the rppd temperature coefficient move the RC product from about
0.80 to 1.23 of nominal, and the code that brings it nearest to nominal is::

    r    = 1.014 (rsh_rppd / 260 Ohm) (cap_carea / 1.5 fF/um2) (1 + 170e-6 (T - 27) + 0.4e-6 (T - 27)^2)
    code = floor(30 (1/r - 0.77) + 0.5), limited to 0 to 15

where 1.014 is the wiring that the drawn integrator1 adds to C1. benches/trim.inc
computes it in every testbench, row time_constant checks Rin C1 at each corner's code
on the extracted integrator1, and the model bench's own trim search must agree with it.

DAC
~~~

The reference op-amp forces vref across Rref through a replica of the DAC cells that
runs at four times their current. Rref is four strings equal to Rin in parallel, in the
same array as Rin, so Idac = vref/(4 Rref) = vref/Rin and the modulator gain is a
resistor ratio. Each string ends in a 50 Ohm segment, so that Rref carries a quarter of
the input driver's source resistance as well. One P cell and one N cell are steered by d
and db between vgp and vgn through cascoded switches. The P cell feeds one virtual
ground while the N cell draws from the other, so a mismatch of the two cells moves only
the virtual-ground common mode. The P switches cross low and the N switches cross high,
so that no cell turns off during a transition.

The DAC also supplies vcmo, a copy of Idac through 60 kOhm of rppd, and ik0 for the k0
cell of the quantizer. The reference loop has a stable state with no current, which it
reaches from power-up at slow_cold. A start-up leg pulls the P gates down until the N
master conducts, and then turns off.

Quantizer
~~~~~~~~~

The quantizer holds a clock buffer, a preamplifier with resistive degeneration and the
k0 cell in its loads, a StrongARM latch, equal inverter buffers, a NAND SR latch, an RC
delay line, the retiming flip-flop and the output drivers. The degeneration makes k0 a
resistor ratio times vref, and the preamplifier's gain is about 1.4. Dummy k0 switches
give both preamplifier outputs the same capacitance in either state of d, to avoid a
d-dependent offset from the latch kickback. The delay line follows the rppd and cmim
corners and the inverter thresholds, so the delay from the clock edge to d spreads over
the corners. The loop is fitted for 3.5 ns, and the delay must stay under 0.2 Ts at
every corner (row quantizer_clock_to_d). d and db cross within about 25 ps.

Bias
~~~~

The bias is a constant-gm beta multiplier (K = 4) with an rppd resistor and NMOS
cascodes. Four long-channel PMOS outputs of 10 uA feed integrator1 (ib1), integrator2
(ib2), the quantizer (ibq) and the DAC (ibd). A start-up leg pulls the PMOS gate down
until a copy of the core's diode conducts. Row bias_startup checks the start-up on three
supply ramps.

"""

TEST_MODE = """\
Test mode
~~~~~~~~~

The test-mode logic is rtl/ormct2_logic.sv, described in full in doc/logic.rst.
bitstream is d retimed on the falling clock edge by a flip-flop without reset, so it is
valid in normal operation whatever the state of test_mode. test_mode passes through a
reset synchroniser, asserted asynchronously and released on the clock. While test_mode
is low, the test registers are held in reset and test_data and test_frame stay low.

While test_mode is high, a window counter counts 4096 clocks and a 13-bit counter counts
the ones of the bitstream in that window. At the end of each window the count is moved
to a shift register and leaves on test_data over the next 13 clocks with test_frame
high, while the next window is counted. The first frame after test_mode rises carries a
full window.

.. list-table:: Test frame
   :header-rows: 1

   * - Item
     - Format
   * - Window
     - 4096 clocks
   * - Count
     - 13 bits, binary, MSB first on test_data
   * - Frame
     - test_frame high for the 13 clocks of a count
   * - Sampling
     - test_data and test_frame are sampled on the falling clock edge

Application notes
~~~~~~~~~~~~~~~~~

vref is to be driven at 0.5 V from a 50 Ohm driver. The inputs are to be driven through
50 Ohm each at the input common mode. Rref's 50 Ohm segments match that source
resistance, so the modulator gain stays a resistor ratio with the source included.

trim[3:0] is to be set to the code that benches/trim.inc gives for the part's passive
corner and temperature. The codes at the sign-off corners are given under Operating
conditions.

A production tester reads the count with test_mode high and a DC input. A part is good
when the count at 0 FS is within 8 of 2048 and the count at +0.5 FS less the count at
-0.5 FS is within 8 of 2048 (rows testmode_zero and testmode_span).
"""

FIGURES = [
    ("opamp1_loop.png", "Loop gain and phase of op-amp 1 at tt, with integrator1 extracted, from "
                        "``make opamp1-plot`` (``signoff sim signoff/ormct2.toml opamp1 --corner tt -j 2 --out build/opamp1_plot``)."),
    ("sndr_sweep.png", "SNDR in the 400 kHz band against input level, from the model at tt "
                       "(``make sndr-sweep`` at revision 715c62f, doc/sndr_sweep.rst)."),
    ("spectrum.png", "Output spectrum of the model at -6 dBFS at tt, from the same run."),
    ("modulator_tt.png", "Bitstream and integrator outputs of the transistors at tt and 0.3 FS, with integrator1 "
                         "and the quantizer extracted, from the modulator bench in the signoff run in a clean clone of b75ed32."),
]

LAYOUTS = [
    ("integrator1_layout.png", "integrator1 as drawn by layout/integrator1.py, picture by layout/integrator1_picture.py."),
    ("quantizer_layout.png", "Quantizer as drawn by layout/quantizer.py, picture by layout/picture.py."),
]


def figure(path, caption):
    return f".. figure:: {path}\n\n   {caption}\n"


def page(configs, results, pending, ports, run, folder):
    limits = configs[0]
    regenerate = f'make datasheet SIGNOFF_RUN={folder} RUN_NAME="{run}"'
    text = [
        f".. Generated by benches/datasheet.py from the figures of one run ({run}), read from {folder}.",
        f"   Regenerate with: {regenerate}",
        "",
        "ormct2 datasheet",
        "================",
        "",
        DESCRIPTION + DIAGRAM,
        "Pins",
        "----",
        "",
        pin_table(ports),
        "",
        "bitstream, test_mode, test_data and test_frame are pins of the test-mode logic",
        "(rtl/ormct2_logic.sv), which takes d from the quantizer and the clock.",
        "",
        "Operating conditions",
        "--------------------",
        "",
        conditions_table(limits["corners"]),
        "",
        "The rows under Electrical characteristics are judged at the four sign-off corners below.",
        "Each corner sets the kit's process and passive corners, the supply, the temperature and",
        "the trim code that benches/trim.inc computes for it.",
        "",
        corner_table(limits["corners"]),
        "",
        "Electrical characteristics",
        "--------------------------",
        "",
        textwrap.fill(f"The figures come from one run ({escape(run)}). Every row of the specification is given with "
                      "its figure at each corner. A row with mismatch samples gives its worst sample and the "
                      "sample count, and a row with several figures at a corner (a swept parameter, or one "
                      "figure for each op-amp) gives the worst of them. A blank cell is a corner that the row "
                      "does not name. Stretch rows gate nothing. The view says what each figure is simulated "
                      "from (see Views below).", 90),
        "",
    ]
    titles = {"ormct2": "Modulator", "integrator1": "integrator1 alone", "quantizer": "Quantizer alone"}
    for config, entries in zip(configs, results):
        title = titles.get(config["name"], config["name"])
        text += [characteristics_table(f"{title} ({config['name']})", config, entries, run), ""]
    text += [views_table(configs), "", "Not met or not built", "--------------------", "",
             "The rows and parts below are not met or not built yet. Each line of signoff/pending is",
             "given with its reason.", "", pending_table(pending, run), "",
             "Typical characteristics", "-----------------------", ""]
    for path, caption in FIGURES:
        text += [figure(path, caption)]
    text += [BLOCKS, "Layout", "~~~~~~", ""]
    for path, caption in LAYOUTS:
        text += [figure(path, caption)]
    text += [TEST_MODE]
    return "\n".join(text).rstrip() + "\n"


def build(folder, limits_path, config_paths, pending_path, top_path, run):
    configs = [read_config(limits_path)] + [read_config(path) for path in config_paths]
    pending = read_pending(pending_path)
    results = [judge(config, read_values(folder, config), pending) for config in configs]
    return page(configs, results, pending, read_ports(top_path), run, folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff folder of the run, holding NAME/spec/values.csv")
    parser.add_argument("--name", required=True, help="name of the run, given in every table")
    parser.add_argument("--limits", default="signoff/ormct2.limits.toml")
    parser.add_argument("--configs", nargs="+", default=["signoff/integrator1.toml", "signoff/quantizer.toml"])
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--top", default="ip/ormct2.spice")
    parser.add_argument("--out", help="page to write; standard output without it")
    arguments = parser.parse_args()

    text = build(arguments.run, arguments.limits, arguments.configs, arguments.pending, arguments.top, arguments.name)
    if arguments.out:
        Path(arguments.out).write_text(text)
    else:
        print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
