import math
import os
import re
import sys
from pathlib import Path

import measure
from measure import MeasureError

CONTRIBUTORS = 8
FLICKER_NAMES = ("flicker", "1/f")


def entries(text):
    """Every 'NAME = value' line of a noise2 listing whose name begins with a noise prefix."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name.startswith(("inoise_total", "onoise_total")):
            # PSP lists its two flicker sources under one name, so repeated names add in power
            found[name] = math.hypot(found.get(name, 0.0), float(value))
    return found


def components(values, prefix, device):
    """Noise components of one device, as {component: volts}."""
    head = f"{prefix}_{device}_"
    return {name[len(head):]: volts for name, volts in values.items() if name.startswith(head)}


def listed(values, name):
    if name not in values:
        raise MeasureError(f"{name} is missing from the noise listing")
    return values[name]


def split(values, device):
    """Input-referred white and flicker noise of one device, in volts.

    The flicker part is the root-sum-square of the device's flicker components (PSP names
    both of its flicker sources 'flicker', r3_cmc names its own 'body 1/f noise') and the
    white part is what remains of the device's total. ngspice 45 writes the device's
    onoise total in place of one input-referred white component (idid of a MOS, body
    thermal noise of an rppd), so that entry is left out, and the rest of the white
    components must fit in the white part.
    """
    total_in = listed(values, f"inoise_total_{device}")
    total_out = listed(values, f"onoise_total_{device}")
    inputs = components(values, "inoise_total", device)
    outputs = components(values, "onoise_total", device)
    if not inputs or set(inputs) != set(outputs):
        raise MeasureError(f"{device} lists no matching input and output noise components")

    # the output-referred components must add up to the device's output total
    if total_out > 0 and abs(math.sqrt(sum(v**2 for v in outputs.values())) / total_out - 1) > 0.01:
        raise MeasureError(f"the output noise components of {device} do not add up to its total")

    # Device entries referred to the output carry no input-referred flicker part, because
    # the integrator's gain falls with frequency and flicker is referred by a different ratio.
    if abs(total_in - total_out) <= 1e-9 * total_out and total_out > 0:
        raise MeasureError(f"{device} is listed with its output noise as its input noise")

    flicker_names = [name for name in inputs if any(word in name for word in FLICKER_NAMES)]
    garbled = [name for name in inputs if total_out > 0 and inputs[name] > 0
               and abs(inputs[name] / total_out - 1) < 1e-6 and inputs[name] > total_in]
    if len(garbled) > 1 or set(garbled) & set(flicker_names):
        raise MeasureError(f"the input noise components of {device} cannot be read: {', '.join(garbled)}")
    flicker = math.sqrt(sum(inputs[name]**2 for name in flicker_names))
    if flicker > total_in * 1.000001:
        raise MeasureError(f"the flicker noise of {device} exceeds its total")
    white = math.sqrt(max(total_in**2 - flicker**2, 0.0))
    rest = math.sqrt(sum(volts**2 for name, volts in inputs.items() if name not in flicker_names + garbled))
    if garbled and rest > white * 1.01:
        raise MeasureError(f"the white noise components of {device} exceed its white part")
    if not garbled and abs(math.hypot(rest, flicker) / total_in - 1) > 0.01:
        raise MeasureError(f"the input noise components of {device} do not add up to its total")
    return white, flicker


def device_names(values):
    """Full noise entry names of each device, keyed by the short names that measure gives."""
    entries = {name[len("inoise_total_"):] for name in values if name.startswith("inoise_total_")}
    names = {}
    for name in sorted(entries):
        if any(name[:k] in entries for k, letter in enumerate(name) if letter == "_"):
            continue
        words = name.split(".")
        short = ".".join(words[1:-1]) if len(words) > 2 else name
        names.setdefault(short, []).append(name)
    return names


def report(text):
    total, referred = measure.noise_referred(text)
    lines = []

    # The estimate means nothing if the kit's poly resistors are silent. The extracted netlist
    # names its devices by number, so integrator1's rppd units are found by their model's
    # noise entries (nr1), which both views share, rather than by the schematic's Rin names.
    resistors = set(re.findall(r"^inoise_total_n\.(xint1\.[^.\s]+)\.nr1\s*=", text, re.MULTILINE))
    poly = math.sqrt(sum(referred.get(name, 0.0)**2 for name in resistors))
    lines.append(f"noise of integrator1's {len(resistors)} poly resistors: {poly * 1e6:.2f} uVrms")
    if poly < 0.5 * math.sqrt(4 * 1.380649e-23 * 300 * 100e3 * 400e3):
        raise MeasureError("integrator1's poly resistors make less than half the thermal noise of Rin alone, "
                           "so rppd noise is missing")

    # split of the largest contributors, input-referred
    values = entries(text)
    devices = device_names(values)
    ranked = sorted(referred.items(), key=lambda item: -item[1])[:CONTRIBUTORS]
    for device, volts in ranked:
        parts = [split(values, full) for full in devices.get(device, [])]
        if not parts:
            raise MeasureError(f"no noise entry of {device}")
        white = math.sqrt(sum(w**2 for w, _ in parts))
        flicker = math.sqrt(sum(f**2 for _, f in parts))
        if abs(math.hypot(white, flicker) / volts - 1) > 0.01:
            raise MeasureError(f"the split of {device} does not add up to its total")
        lines.append(f"noise contributor {device}: {volts * 1e6:.2f} uVrms, {(volts / total)**2 * 100:.1f} % of the power, "
                     f"white {white * 1e6:.2f} uVrms, flicker {flicker * 1e6:.2f} uVrms "
                     f"({(flicker / volts)**2 * 100:.1f} % of its power)")
    return lines


def main():
    text = (Path(os.environ["SIGNOFF_DIR"]) / "noise_contributors.txt").read_text()
    try:
        lines = report(text)
    except (MeasureError, ValueError) as error:
        sys.exit(str(error))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
