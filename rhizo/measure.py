"""Waveform and operating-point measurements for the mixer benches."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

MINIMUM_ROWS = 8
WINDOW_POINTS = 4096
MINIMUM_SAMPLES_PER_PERIOD = 20
MINIMUM_BIAS_CURRENT = 100e-9
STARTUP_PREFIX = "xsu"
# the benches' window, whole periods of the 100 MHz IF, 2.4 GHz LO and 2.5 GHz RF
WINDOW_START = 10e-9
WINDOW_DURATION = 10e-9


class MeasurementError(ValueError):
    """An input that cannot be measured."""


# Waveform files

def read_wrdata(path, columns=("time",)):
    """Read an ngspice wrdata file (single scale, vector names) into arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column name in {names}")
    if names[0] != "time":
        raise MeasurementError(f"{path}: first column is {names[0]!r}, not 'time'")
    for column in columns:
        if column not in names:
            raise MeasurementError(f"{path}: no column {column!r} in {names}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric field in {fields}") from None
    if len(rows) < MINIMUM_ROWS:
        raise MeasurementError(f"{path}: {len(rows)} rows, expected at least {MINIMUM_ROWS}")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time goes backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


# Windowed spectra

def resample_window(time, values, start, duration, points=WINDOW_POINTS):
    """Cubic-spline interpolation onto points + 1 uniform instants from start to start + duration."""
    if duration <= 0:
        raise MeasurementError(f"empty window of {duration} s")
    stop = start + duration

    # Allow for the eight-digit rounding of printed times at the window ends.
    tolerance = 1e-6 * duration
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s not covered by data from {time[0]:.4g} to {time[-1]:.4g} s")

    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MINIMUM_ROWS:
        raise MeasurementError(f"{inside} samples in window {start:.4g} to {stop:.4g} s")

    # A cubic spline, because linear interpolation of 10 ps steps reads a 2.5 GHz tone 0.02 dB low.
    # Printed times can repeat after rounding, and the spline needs them strictly rising.
    distinct = np.append(np.diff(time) > 0, True)
    spline = CubicSpline(time[distinct], values[distinct])
    grid = np.linspace(start, stop, points + 1)
    return grid, spline(grid)


def tone_amplitude(time, values, frequency, start, duration, points=WINDOW_POINTS):
    """Complex amplitude at one frequency, scaled so that A*cos gives A and A*sin gives -jA.

    The line through the window's two ends is taken out first. The window holds whole periods,
    so a settled signal ends where it starts, and a slow drift of its DC would otherwise leak
    into the bin: a drift of D over one period of the tone reads as D/pi of amplitude.
    """
    inside = np.count_nonzero((time >= start) & (time <= start + duration))
    if inside < MINIMUM_SAMPLES_PER_PERIOD * frequency * duration:
        raise MeasurementError(f"{inside} samples are too few for {frequency:.4g} Hz over {duration:.4g} s")
    grid, samples = resample_window(time, values, start, duration, points)
    samples = samples - (samples[-1] - samples[0]) * (grid - start) / duration

    # The end point repeats the start for a whole number of periods, so the sum leaves it out.
    phasor = np.exp(-2j * np.pi * frequency * grid[:-1])
    return 2.0 * np.mean(samples[:-1] * phasor)


def window_mean(time, values, start, duration, points=WINDOW_POINTS):
    """Time average over the window."""
    grid, samples = resample_window(time, values, start, duration, points)
    return np.trapezoid(samples, grid) / duration


def conversion_gain_db(data, if_frequency=100e6, rf_frequency=2.5e9, start=WINDOW_START, duration=WINDOW_DURATION,
                       if_column="ifout", rf_column="rfdiff"):
    """IF amplitude over RF amplitude in dB, each from a single-bin DFT over the window."""
    time = data["time"]
    if_amplitude = abs(tone_amplitude(time, data[if_column], if_frequency, start, duration))
    rf_amplitude = abs(tone_amplitude(time, data[rf_column], rf_frequency, start, duration))
    if rf_amplitude == 0 or if_amplitude == 0:
        raise MeasurementError(f"zero amplitude (IF {if_amplitude}, RF {rf_amplitude})")
    return 20.0 * math.log10(if_amplitude / rf_amplitude)


def load_gain_db(folder, level, load):
    """Gain of one RF level on one IF load, from the mixer deck's gain_LEVEL_LOAD.txt, over
    the benches' window."""
    data = read_wrdata(Path(folder) / f"gain_{level}_{load}.txt", ("ifout", "rfdiff"))
    return conversion_gain_db(data)


def temperature_label(temperature):
    """-40 as m40, 85 as 85, for figure names."""
    return f"m{-temperature}" if temperature < 0 else str(temperature)


# Worst cases

def _finite_values(values):
    values = list(values)
    if not values:
        raise MeasurementError("no values")
    for value in values:
        if not math.isfinite(value):
            raise MeasurementError(f"non-finite value {value}")
    return values


def gain_spread(gains_by_temperature):
    """Peak-to-peak gain, the lowest gain and its temperature."""
    temperatures = list(gains_by_temperature)
    gains = _finite_values(gains_by_temperature.values())
    if len(gains) < 2:
        raise MeasurementError(f"spread needs two temperatures, got {temperatures}")
    lowest = int(np.argmin(gains))
    return max(gains) - min(gains), gains[lowest], temperatures[lowest]


def worst_delta(deltas):
    """The delta of largest magnitude, sign kept."""
    return max(_finite_values(deltas), key=abs)


def worst_gain(gains):
    """The lowest gain."""
    return min(_finite_values(gains))


# Compression

def _level_sweep(levels, values):
    """Finite values at two or more rising levels, as two lists."""
    levels = _finite_values(levels)
    values = _finite_values(values)
    if len(levels) != len(values):
        raise MeasurementError(f"{len(levels)} levels for {len(values)} values")
    if len(levels) < 2:
        raise MeasurementError(f"a sweep needs two levels, got {levels}")
    if any(high <= low for low, high in zip(levels, levels[1:])):
        raise MeasurementError(f"levels must rise, got {levels}")
    return levels, values


def compression_point(levels, gains, drop=1.0):
    """Level at which the gain has first fallen drop dB below the gain at the lowest level.

    The point is interpolated linearly between the two levels around it and never
    extrapolated, so a sweep that stops short of it fails.
    """
    levels, gains = _level_sweep(levels, gains)
    if drop <= 0:
        raise MeasurementError(f"a drop of {drop} dB")

    target = gains[0] - drop
    for index in range(1, len(levels)):
        if gains[index] <= target:
            low, high = levels[index - 1], levels[index]
            above, below = gains[index - 1], gains[index]
            return low + (high - low) * (above - target) / (above - below)
    raise MeasurementError(
        f"gain falls at most {gains[0] - min(gains):.3f} dB up to {levels[-1]}, not {drop} dB")


def interpolate_db(levels, magnitudes, level):
    """A positive magnitude at level, interpolated linearly in dB between the levels around it."""
    levels, magnitudes = _level_sweep(levels, magnitudes)
    if any(magnitude <= 0 for magnitude in magnitudes):
        raise MeasurementError(f"magnitudes must be positive, got {magnitudes}")
    if not levels[0] <= level <= levels[-1]:
        raise MeasurementError(f"level {level} outside {levels[0]} to {levels[-1]}")
    decibels = 20 * np.log10(magnitudes)
    return float(10 ** (np.interp(level, levels, decibels) / 20))


# Bias weighting

def weighting_figures(gains, nominal, cold, hot, room):
    """Gain slope at a fixed bias current and the gain's sensitivity to that current.

    gains maps (temperature, current) to gain in dB. The slope is taken at the nominal
    current from cold to hot, the sensitivity at room temperature as dB per unit of
    ln(current) between the currents next below and next above the nominal. The bias
    slope that would cancel the gain slope follows from the two.
    """
    currents = sorted({current for temperature, current in gains if temperature == room})
    below = [current for current in currents if current < nominal]
    above = [current for current in currents if current > nominal]
    if not below or not above:
        raise MeasurementError(f"sensitivity needs currents on both sides of {nominal} at {room} C, got {currents}")
    for key in ((cold, nominal), (hot, nominal), (room, nominal)):
        if key not in gains:
            raise MeasurementError(f"no gain at {key[0]} C and {key[1]}")
    _finite_values(gains.values())

    slope = (gains[hot, nominal] - gains[cold, nominal]) / (hot - cold)
    low, high = below[-1], above[0]
    sensitivity = (gains[room, high] - gains[room, low]) / math.log(high / low)
    required = -slope / sensitivity if sensitivity != 0 else math.inf
    return {
        "slope_db_per_k": slope,
        "sensitivity_db": sensitivity,
        "required_bias_ppm_per_k": required * 1e6,
    }


# Noise

BOLTZMANN = 1.380649e-23


def dsb_source_noise_at_if(gate_ratio, conversion_gain, temperature_c, source_resistance=50.0):
    """The source's noise density at the IF in V^2/Hz, both sidebands."""
    values = (gate_ratio, conversion_gain, source_resistance, temperature_c + 273.15)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasurementError(f"gate ratio, gain, source resistance and temperature must be positive "
                               f"and finite, got {values}")
    source_density = 4 * BOLTZMANN * (temperature_c + 273.15) * source_resistance
    return 2 * source_density * (gate_ratio * conversion_gain) ** 2


# Operating points

SHOW_PARAMETERS = ("vdsat", "vds", "id")


def parse_show(text):
    """Devices from ngspice `show m : vdsat vds id`, as dicts with name, vdsat, vds and id."""
    devices = []
    group = None

    def close_group():
        if group is None:
            return
        missing = [parameter for parameter in SHOW_PARAMETERS if parameter not in group["values"]]
        if missing or "model" not in group["values"]:
            raise MeasurementError(f"devices {group['names']} lack rows {missing or ['model']}")
        for index, name in enumerate(group["names"]):
            device = {"name": name}
            for parameter in SHOW_PARAMETERS:
                device[parameter] = group["values"][parameter][index]
            devices.append(device)

    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        label = fields[0]

        # Model header, such as "BSIM4v5: Berkeley Short Channel IGFET Model-4"
        if re.fullmatch(r"BSIM\w*:", label):
            close_group()
            group = None
            continue

        if label == "device":
            close_group()
            if len(fields) < 2:
                raise MeasurementError(f"line {number}: device row without names")
            group = {"names": fields[1:], "values": {}}
            continue

        if group is None:
            raise MeasurementError(f"line {number}: unexpected line {line.strip()!r}")
        if label != "model" and label not in SHOW_PARAMETERS:
            raise MeasurementError(f"line {number}: unknown row {label!r}")
        if label in group["values"]:
            raise MeasurementError(f"line {number}: repeated row {label!r}")
        if len(fields) != len(group["names"]) + 1:
            raise MeasurementError(f"line {number}: {len(fields) - 1} values for {len(group['names'])} devices")
        if label == "model":
            group["values"]["model"] = fields[1:]
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasurementError(f"line {number}: non-numeric value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"line {number}: non-finite value in {line.strip()!r}")
        group["values"][label] = values

    close_group()
    if not devices:
        raise MeasurementError("no devices in show output")
    return devices


def read_show(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        return parse_show(path.read_text())
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def saturation_margin(device):
    """|vds| - |vdsat| in volts."""
    return abs(device["vds"]) - abs(device["vdsat"])


def worst_margin(devices, prefix):
    """Lowest saturation margin over devices named prefix*, with that device's name."""
    selected = [device for device in devices if device["name"].startswith(prefix)]
    if not selected:
        raise MeasurementError(f"no device matches {prefix!r}")
    worst = min(selected, key=saturation_margin)
    return saturation_margin(worst), worst["name"]


def bias_core_devices(devices, prefix):
    """Devices under prefix, less start-up devices and devices carrying under 100 nA."""
    return [device for device in devices
            if device["name"].startswith(prefix)
            and not device["name"][len(prefix):].startswith(STARTUP_PREFIX)
            and abs(device["id"]) >= MINIMUM_BIAS_CURRENT]


# Level files

def named_values(entries, source, noun="name", plural="levels"):
    """{name: value} from (line number, name, text) entries; every text must be a finite
    number and no name may repeat."""
    values = {}
    for number, name, text in entries:
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{source}:{number}: non-numeric value {text!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{source}:{number}: non-finite value {text!r}")
        if name in values:
            raise MeasurementError(f"{source}:{number}: repeated {noun} {name!r}")
        values[name] = value
    if not values:
        raise MeasurementError(f"{source}: no {plural}")
    return values


def read_levels(path, names=()):
    """Lines of `name value` into a dict, which must hold each of names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    def entries():
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasurementError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
            yield number, *fields

    levels = named_values(entries(), path)
    missing = [name for name in names if name not in levels]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return levels


# Large-signal floor under the quad current

def degenerated_gm(gm, gmbs, source_voltage, current):
    """Transconductance of a device on a source resistor, the resistor taken as its source
    voltage over its current."""
    if not (current > 0 and source_voltage > 0 and gm > 0 and gmbs >= 0):
        raise MeasurementError(f"gm {gm}, gmbs {gmbs}, source {source_voltage} V and {current} A"
                               " do not describe a conducting degenerated device")
    resistance = source_voltage / current
    return gm / (1 + (gm + gmbs) * resistance)


def signal_current_ratio(side_gm, gate_peak, quad_current):
    """Peak signal current of one gm side at a gate's peak voltage, over that side's quad current."""
    if not (quad_current > 0 and side_gm > 0 and gate_peak > 0):
        raise MeasurementError(f"Gm {side_gm}, gate peak {gate_peak} V and quad current {quad_current} A"
                               " must be positive")
    return side_gm * gate_peak / quad_current

