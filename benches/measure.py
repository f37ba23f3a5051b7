"""Measurements that the benches make on ngspice output."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, count=None):
    """The columns of an ngspice wrdata file, as numpy arrays.

    wrdata writes a scale column before each vector, so a file of n vectors has 2 n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    if len({len(row) for row in rows}) != 1:
        raise MeasureError(f"{path}: rows of different lengths")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if count is not None and len(table) < count:
        raise MeasureError(f"{path}: {len(table)} rows, expected at least {count}")
    return [table[:, k] for k in range(table.shape[1])]


def worst(values, largest=True):
    """The largest (or smallest) of several values; none may be missing or not finite."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    for value in values:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{value!r} is not a finite number")
    return max(values) if largest else min(values)


def settle_time(time, value, start, tolerance):
    """Time after start from which value stays within tolerance (a fraction) of its last value.

    Zero when it is already there at start. The last sample is taken as final, so the record must end settled.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 2 or len(time) != len(value):
        raise MeasureError("time and value need the same length, two points at least")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"start {start:g} lies outside the record {time[0]:g} to {time[-1]:g}")
    final = value[-1]
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band has no width")
    outside = np.abs(value - final) > tolerance * abs(final)
    if np.any(outside[time >= time[-1] - 0.05 * (time[-1] - time[0])]):
        raise MeasureError("the value is still moving at the end of the record, so it has no final value")
    after = time > start
    late = np.nonzero(outside & after)[0]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    # the band is entered between the last sample outside and the next one
    band = final + math.copysign(tolerance * abs(final), value[last] - final)
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    entered = t0 + (band - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return max(0.0, entered - start)


def first_crossing(time, value, level, after=None, rising=True):
    """Time at which value first crosses level in the given sense, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    below = value < level
    for k in range(1, len(time)):
        if after is not None and time[k] <= after:
            continue
        if (rising and below[k - 1] and not below[k]) or (not rising and not below[k - 1] and below[k]):
            t0, t1, v0, v1 = time[k - 1], time[k], value[k - 1], value[k]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def sample_bits(time, value, threshold, instants):
    """The logic level of value at each instant, 1 above threshold."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    instants = np.asarray(instants, float)
    if len(instants) == 0:
        raise MeasureError("no sampling instants")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("a sampling instant lies outside the record")
    levels = np.interp(instants, time, value)
    return (levels > threshold).astype(int)


def density(bits, last):
    """Ones density over the last `last` bits."""
    bits = list(bits)
    if last <= 0 or len(bits) < last:
        raise MeasureError(f"{len(bits)} bits, {last} needed")
    if any(bit not in (0, 1) for bit in bits[-last:]):
        raise MeasureError("bits must be 0 or 1")
    return sum(bits[-last:]) / last


def average(time, value, start, stop):
    """Time average of value between start and stop (trapezoidal)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    levels = np.interp(grid, time, value)
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(grid)) / 2 / (stop - start))


def noise_referred(text):
    """Input-referred noise of each device in an ngspice noise2 listing ('NAME = value' lines).

    Returns (inoise_total, {device: volts}). A device total is an inoise_total_DEVICE entry that
    is not a component (DEVICE_suffix) of another entry. Whether those totals are referred to the
    input or to the output differs between ngspice builds, so their root-sum-square decides it: it
    must match inoise_total or onoise_total within 1 %, and output-referred values are scaled by
    inoise_total/onoise_total.
    """
    values = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if not name.startswith(("inoise_total", "onoise_total")):
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"not a number: {line.strip()!r}") from None
        if not math.isfinite(number) or number < 0:
            raise MeasureError(f"not a noise voltage: {line.strip()!r}")
        values[name] = number
    for name in ("inoise_total", "onoise_total"):
        if not values.get(name):
            raise MeasureError(f"{name} is missing or zero")
    prefix = "inoise_total_"
    entries = {name[len(prefix):]: volts for name, volts in values.items() if name.startswith(prefix)}
    devices = {name: volts for name, volts in entries.items()
               if not any(name.startswith(other + "_") for other in entries if other != name)}
    if not devices:
        raise MeasureError("no device contributions in the noise listing")
    total_in, total_out = values["inoise_total"], values["onoise_total"]
    rss = math.sqrt(sum(volts**2 for volts in devices.values()))
    if abs(rss / total_out - 1) < 0.01:
        scale = total_in / total_out
    elif abs(rss / total_in - 1) < 0.01:
        scale = 1.0
    else:
        raise MeasureError(f"device contributions add up to {rss:.4g} V, neither inoise_total "
                           f"{total_in:.4g} nor onoise_total {total_out:.4g}")
    referred = {}
    for name, volts in devices.items():
        words = name.split(".")
        short = ".".join(words[1:-1]) if len(words) > 2 else name
        referred[short] = referred.get(short, 0.0) + (volts * scale) ** 2
    return total_in, {name: math.sqrt(power) for name, power in referred.items()}


def noise_contributors(text, count=5):
    """The largest input-referred contributors, largest first, as (device, volts, share of the total power)."""
    total, referred = noise_referred(text)
    ranked = sorted(referred.items(), key=lambda item: -item[1])[:count]
    return [(name, volts, (volts / total) ** 2) for name, volts in ranked]
