"""Waveform and log measurements"""
import math
import re

import numpy as np

from . import DELAY_LEVEL, DONE_LINE, SLEW_HIGH, SLEW_LOW, STEP_MAX_S, STEP_SHARE


class MeasureError(ValueError):
    pass


def _arrays(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise MeasureError("waveform needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(times) < 0):
        raise MeasureError("waveform time runs backwards")
    return times, values


def crossings(times, values, level, direction):
    """Every crossing of level in the given direction, linearly interpolated."""
    times, values = _arrays(times, values)
    before, after = values[:-1], values[1:]
    if direction == "rise":
        found = (before < level) & (after >= level)
    elif direction == "fall":
        found = (before > level) & (after <= level)
    else:
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    index = np.nonzero(found)[0]
    share = (level - before[index]) / (after[index] - before[index])
    return times[index] + share * (times[index + 1] - times[index])


def crossing(times, values, level, direction, start, stop):
    """First crossing of level in [start, stop]."""
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} s to {stop:.6g} s")
    found = crossings(times, values, level, direction)
    inside = found[(found >= start) & (found <= stop)]
    if len(inside):
        return float(inside[0])
    if len(found):
        listed = ", ".join(f"{value:.6g}" for value in found[:4])
        raise MeasureError(
            f"{direction} crossing of {level:.4g} V lies outside the window "
            f"{start:.6g} s to {stop:.6g} s (found at {listed} s)")
    raise MeasureError(f"no {direction} crossing of {level:.4g} V")


def transition(times, values, vdd, direction, start, stop, low=SLEW_LOW, high=SLEW_HIGH):
    """Slew between the low and high thresholds, in seconds."""
    if not 0 < low < high < 1:
        raise MeasureError(f"bad slew thresholds {low}, {high}")
    first, second = (low, high) if direction == "rise" else (high, low)
    begin = crossing(times, values, first * vdd, direction, start, stop)
    end = crossing(times, values, second * vdd, direction, begin, stop)
    return end - begin


def delay(times, input_wave, output_wave, vdd, input_direction, output_direction, start, stop):
    """Delay from the input's to the output's DELAY_LEVEL crossing, in seconds."""
    level = DELAY_LEVEL * vdd
    cause = crossing(times, input_wave, level, input_direction, start, stop)
    effect = crossing(times, output_wave, level, output_direction, start, stop)
    return effect - cause


def integral(times, values, start, stop):
    """Trapezoidal integral over [start, stop], interpolating at both ends."""
    times, values = _arrays(times, values)
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} s to {stop:.6g} s")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(
            f"window {start:.6g} s to {stop:.6g} s leaves the waveform "
            f"({times[0]:.6g} s to {times[-1]:.6g} s)")
    inner = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inner], [stop]))
    curve = np.interp(grid, times, values)
    return float(np.sum(np.diff(grid) * (curve[:-1] + curve[1:]) / 2))


def pin_capacitance(charge, swing):
    """Charge over swing, in farads."""
    if not math.isfinite(charge) or not math.isfinite(swing) or abs(swing) < 1e-3:
        raise MeasureError(f"cannot take capacitance from {charge!r} C over {swing!r} V")
    value = charge / swing
    if value <= 0:
        raise MeasureError(f"pin charge {charge:.4g} C has the wrong sign for a swing of {swing:.4g} V")
    return value


def internal_energy(supply_energy, leakage_power, duration, load, vdd, output_swing):
    """Supply energy less leakage and the charge put on the load, in joules.

    output_swing is the output's rise within the window (zero or negative
    when it falls), so that a load that has not fully settled is not
    charged to the cell.
    """
    for name, value in (("supply energy", supply_energy), ("leakage", leakage_power),
                        ("duration", duration), ("load", load), ("output swing", output_swing)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite: {value!r}")
    if duration <= 0 or load < 0 or leakage_power < 0:
        raise MeasureError(f"bad energy window: duration {duration}, load {load}, leakage {leakage_power}")
    charged = load * vdd * max(output_swing, 0.0)
    return supply_energy - leakage_power * duration - charged


def step_limit(slews):
    """Largest time step for the expected output slews, in seconds."""
    slews = [float(value) for value in slews]
    if not slews:
        raise MeasureError("no expected slew to size the time step")
    smallest = min(slews)
    if not math.isfinite(smallest) or smallest <= 0:
        raise MeasureError(f"expected slew {smallest!r} cannot size the time step")
    return min(smallest / STEP_SHARE, STEP_MAX_S)


def span(values):
    """Least and greatest of a set of measured values."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"a value is not finite: {values}")
    return min(values), max(values)


# ngspice output

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

_FAILURES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"unknown (?:subckt|model|parameter)", re.IGNORECASE),
)



def read_log(text, tag, fields):
    """Records of one tag from an ngspice log, each a tuple of floats.

    The log must hold no error and the deck's DONE_LINE.
    """
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        for pattern in _FAILURES:
            if pattern.search(line):
                raise MeasureError(f"ngspice log line {number}: {line.strip()}")
    if not any(line.strip() == DONE_LINE for line in lines):
        raise MeasureError(f"ngspice log lacks the line {DONE_LINE!r}: the run stopped early")
    pattern = re.compile(rf"^{re.escape(tag)}((?:\s+{_NUMBER}){{{fields}}})\s*$", re.IGNORECASE)
    records = []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped.lower().startswith(tag.lower() + " "):
            continue
        match = pattern.match(stripped)
        if not match:
            raise MeasureError(f"ngspice log line {number} is garbled: {stripped}")
        values = tuple(float(value) for value in match.group(1).split())
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"ngspice log line {number} holds a value that is not finite: {stripped}")
        records.append(values)
    if not records:
        raise MeasureError(f"ngspice log holds no {tag!r} record")
    return records


def read_wrdata(text, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError("waveform file is empty")
    header = lines[0].split()
    expected = ["time"] + [name.lower() for name in names]
    if [name.lower() for name in header] != expected:
        raise MeasureError(f"waveform header {header} differs from {expected}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasureError(f"waveform line {number} has {len(fields)} fields, not {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"waveform line {number} is garbled: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError("waveform holds fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError("waveform time runs backwards")
    return {name: data[:, index] for index, name in enumerate(expected)}
