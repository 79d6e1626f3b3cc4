"""Input 1 dB compression of the core and the IF buffer, from odd polynomials fitted to their large-signal runs."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from rhizo import measure
from rhizo.measure import MeasurementError
from rhizo.spice import MODEL_DECKS

COMPRESSION_DB = 1.0
# 0 dBm is 632 mVpp differential open-circuit, so a quarter of that in amplitude a leg.
ZERO_DBM_VPP = 0.632
LO_DBM = 0
RF_FREQUENCY = 2.5e9
LO_FREQUENCY = 2.4e9
IF_FREQUENCY = 100e6
# The decks save from 4 ns and stop at 15 ns. 10 ns holds whole periods of 100 MHz, 2.4 GHz
# and 2.5 GHz.
WINDOW_START = 5e-9
WINDOW_DURATION = 10e-9
CORE_LEVELS_DBM = (-30, -16, -10, -6, -3, 0, 3)
# buffer amplitudes as shares of the largest IF amplitude of the core run
BUFFER_SHARES = (0.04, 0.12, 0.2, 0.28, 0.36, 0.44, 0.52, 0.6, 0.7, 0.8, 0.95, 1.1)
LOADS = ("grounded", "ac")
FIT_TERMS = 3
FIT_WINDOW_DB = 2.0
GRID_POINTS = 4001
CHECK_GATE_VPP = 0.2
BIAS_NAMES = ("gm", "lo", "buffer")
LARGEST_BIAS = 1e-3


# Odd polynomials

@dataclass(frozen=True)
class OddPolynomial:
    """Output amplitude y = a1 x + a3 x^3 + a5 x^5 of input amplitude x, fitted up to limit.
    Being a fit in amplitude, a3 is 3/4 of the cubic term of the instantaneous curve."""
    coefficients: tuple
    limit: float
    residual_db: float = 0.0

    def __call__(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        return sum(value * amplitude ** (2 * index + 1) for index, value in enumerate(self.coefficients))


def checked_points(inputs, outputs):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise MeasurementError(f"{inputs.size} input amplitudes against {outputs.size} output amplitudes")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasurementError("non-finite amplitude")
    if np.any(inputs <= 0) or np.any(outputs <= 0):
        raise MeasurementError("amplitudes must be positive")
    if np.unique(inputs).size != inputs.size:
        raise MeasurementError("repeated input amplitude")
    order = np.argsort(inputs)
    return inputs[order], outputs[order]


def within_window(inputs, outputs, window_db=FIT_WINDOW_DB):
    """The points in rising input up to the last one whose gain is within window_db of the
    smallest point's. The buffer clips beyond that, which no fifth-order polynomial follows."""
    inputs, outputs = checked_points(inputs, outputs)
    gain = 20 * np.log10(outputs / inputs)
    beyond = np.flatnonzero(gain < gain[0] - window_db)
    end = beyond[0] if beyond.size else inputs.size
    return inputs[:end], outputs[:end]


def fit_odd_polynomial(inputs, outputs, terms=FIT_TERMS):
    """Least-squares odd polynomial of output against input amplitude. The residual is the
    largest distance of a point from the fit, in dB."""
    inputs, outputs = checked_points(inputs, outputs)
    least = terms + 2
    if inputs.size < least:
        raise MeasurementError(f"{inputs.size} points are too few for {terms} terms, need {least}")

    # Fit the gain against x^2 rather than y against x, so that every point counts by its
    # relative error and the small-signal points are not lost under the large ones.
    limit = float(inputs.max())
    matrix = np.vander((inputs / limit) ** 2, terms, increasing=True)
    solution = np.linalg.lstsq(matrix, outputs / inputs, rcond=None)[0]
    coefficients = tuple(float(value) / limit ** (2 * index) for index, value in enumerate(solution))

    fitted = OddPolynomial(coefficients, limit)(inputs)
    if coefficients[0] <= 0 or np.any(fitted <= 0):
        raise MeasurementError(f"fit {coefficients} is not a positive gain over the points")
    residual = float(np.max(np.abs(20 * np.log10(fitted / outputs))))
    return OddPolynomial(coefficients, limit, residual)


@dataclass(frozen=True)
class Chain:
    """Stages in signal order, each applied to the amplitude that the one before gives."""
    stages: tuple

    def __call__(self, amplitude):
        for stage in self.stages:
            amplitude = stage(amplitude)
        return amplitude

    @property
    def small_signal_gain(self):
        return math.prod(stage.coefficients[0] for stage in self.stages)

    def inside(self, amplitude):
        """True where every stage's input lies inside its fitted range."""
        amplitude = np.asarray(amplitude, dtype=float)
        inside = np.ones(amplitude.shape, dtype=bool)
        for stage in self.stages:
            inside &= (amplitude > 0) & (amplitude <= stage.limit)
            amplitude = stage(amplitude)
        return inside

    def compression_db(self, amplitude):
        """Gain against the small-signal gain in dB, negative when compressed."""
        amplitude = np.asarray(amplitude, dtype=float)
        with np.errstate(divide="ignore", invalid="ignore"):
            return 20 * np.log10(self(amplitude) / (amplitude * self.small_signal_gain))


def compose(*stages):
    if not stages:
        raise MeasurementError("no stages to compose")
    for stage in stages:
        if stage.coefficients[0] <= 0:
            raise MeasurementError(f"stage with small-signal gain {stage.coefficients[0]} is not an amplifier")
    return Chain(tuple(stages))


def compression_at(chain, amplitude):
    """Compression in dB at one input amplitude, which must lie inside every fitted range."""
    if not chain.inside(amplitude):
        raise MeasurementError(f"{amplitude:.4g} V lies outside the fitted range")
    return float(chain.compression_db(amplitude))


def input_p1db(chain, compression_db=COMPRESSION_DB):
    """Smallest input amplitude at which the chain is compression_db below its small-signal
    gain. Only amplitudes inside every stage's fitted range count: nothing is extrapolated."""
    grid = np.linspace(0, chain.stages[0].limit, GRID_POINTS)[1:]
    outside = np.flatnonzero(~chain.inside(grid))
    end = outside[0] if outside.size else grid.size
    if end == 0:
        raise MeasurementError("no input amplitude lies inside every fitted range")
    grid = grid[:end]
    compression = chain.compression_db(grid)

    crossed = np.flatnonzero(compression <= -compression_db)
    if crossed.size == 0:
        raise MeasurementError(
            f"the fitted range ends at {grid[-1]:.4g} V with {-compression[-1]:.3f} dB of compression, "
            f"short of {compression_db} dB")
    index = crossed[0]
    low = grid[index - 1] if index > 0 else grid[0] * 1e-6
    return float(brentq(lambda amplitude: chain.compression_db(amplitude) + compression_db, low, grid[index],
                        xtol=1e-12 * grid[-1]))


def worse_load(p1db_by_load):
    """The load with the lower input P1dB, and that P1dB."""
    if not p1db_by_load:
        raise MeasurementError("no loads")
    for load, value in p1db_by_load.items():
        if not math.isfinite(value):
            raise MeasurementError(f"P1dB on the {load} load is {value}")
    load = min(p1db_by_load, key=p1db_by_load.get)
    return load, p1db_by_load[load]


# Source levels

def leg_amplitude(dbm):
    """Open-circuit amplitude a leg for a source level in the specification's convention."""
    return ZERO_DBM_VPP / 4 * 10 ** (dbm / 20)


def source_dbm(gate_amplitude, gate_ratio):
    """Source level from the differential peak amplitude at the gm gates and the source-to-gate ratio."""
    if not (gate_amplitude > 0 and gate_ratio > 0):
        raise MeasurementError(f"gate amplitude {gate_amplitude} and gate ratio {gate_ratio} must be positive")
    open_vpp = 2 * gate_amplitude / gate_ratio
    return 20 * math.log10(open_vpp / ZERO_DBM_VPP)


# Bias

def checked_bias(bias):
    """The gm, LO and buffer currents in amperes."""
    missing = [name for name in BIAS_NAMES if name not in bias]
    if missing:
        raise MeasurementError(f"no bias current for {', '.join(missing)}")
    for name in BIAS_NAMES:
        value = bias[name]
        if not (math.isfinite(value) and 0 < value < LARGEST_BIAS):
            raise MeasurementError(f"{name} bias {value} A is not a current in amperes below {LARGEST_BIAS} A")
    return {name: float(bias[name]) for name in BIAS_NAMES}


# Runs

@dataclass(frozen=True)
class Points:
    inputs: np.ndarray
    outputs: np.ndarray


@dataclass(frozen=True)
class CoreRun:
    points: Points
    gate_ratio: float
    if_cm: float


def tone(data, column, frequency):
    value = abs(measure.tone_amplitude(data["time"], data[column], frequency, WINDOW_START, WINDOW_DURATION))
    if value == 0:
        raise MeasurementError(f"no tone in {column}")
    return value


def core_point(path):
    """Differential gate amplitude at the RF and differential IF amplitude of one core run."""
    data = measure.read_wrdata(path, ("ifd", "gated"))
    return tone(data, "gated", RF_FREQUENCY), tone(data, "ifd", IF_FREQUENCY)


def buffer_point(path):
    """Differential input amplitude and if_out amplitude on each load of one buffer run."""
    data = measure.read_wrdata(path, ("ind", *(f"out_{load}" for load in LOADS)))
    return tone(data, "ind", IF_FREQUENCY), {load: tone(data, f"out_{load}", IF_FREQUENCY) for load in LOADS}


def run_core(session, bias, levels_dbm=CORE_LEVELS_DBM):
    legs = [leg_amplitude(level) for level in levels_dbm]
    parameters = {"gm_current": f"{bias['gm']:.6g}", "lo_current": f"{bias['lo']:.6g}",
                  "buffer_current": f"{bias['buffer']:.6g}", "lo_leg": f"{leg_amplitude(LO_DBM):.6g}"}
    outputs = ["core_levels.txt", *(f"core_{index}.txt" for index in range(len(legs)))]
    session.run_deck("large_core", MODEL_DECKS / "large_core.sp",
                     "rhizo-mixer core in large signal, with if_buffer as its load", outputs,
                     parameters=parameters, points={"point_rf_leg": [f"{leg:.6g}" for leg in legs]})
    return read_core_run(session.folder, len(legs))


def read_core_run(folder, count):
    levels = measure.read_levels(folder / "core_levels.txt", ("if_cm", "gate_ratio"))
    points = [core_point(folder / f"core_{index}.txt") for index in range(count)]
    inputs, outputs = (np.array(values) for values in zip(*points))
    return CoreRun(Points(inputs, outputs), levels["gate_ratio"], levels["if_cm"])


def run_buffer(session, bias, input_cm, amplitudes):
    """if_buffer alone on both loads, driven from ideal sources at the core's IF common mode."""
    parameters = {"buffer_current": f"{bias['buffer']:.6g}", "input_cm": f"{input_cm:.6g}"}
    outputs = [f"buffer_{index}.txt" for index in range(len(amplitudes))]
    session.run_deck("large_buffer", MODEL_DECKS / "large_buffer.sp",
                     "if_buffer in large signal on the grounded and the AC-coupled load", outputs,
                     parameters=parameters,
                     points={"point_input_leg": [f"{amplitude / 2:.6g}" for amplitude in amplitudes]})
    return read_buffer_run(session.folder, len(amplitudes))


def read_buffer_run(folder, count):
    points = [buffer_point(folder / f"buffer_{index}.txt") for index in range(count)]
    inputs = np.array([point[0] for point in points])
    return {load: Points(inputs, np.array([point[1][load] for point in points])) for load in LOADS}


# Figures

@dataclass(frozen=True)
class LargeSignal:
    """Figures, the load that gave them, and each stage's fit and points (input and output
    amplitudes in volts, keyed core, buffer_grounded and buffer_ac)."""
    figures: dict
    worse_load: str
    fits: dict
    points: dict


def coefficient_figures(prefix, fit):
    figures = {f"{prefix}_a{2 * index + 1}": value for index, value in enumerate(fit.coefficients)}
    figures[f"{prefix}_residual_db"] = fit.residual_db
    figures[f"{prefix}_fit_top_mv"] = fit.limit * 1e3
    return figures


def compression_figures(core, buffers):
    """Input P1dB of the core followed by the buffer, on the worse of the buffer's loads."""
    fits = {"core": fit_odd_polynomial(*within_window(core.points.inputs, core.points.outputs))}
    chains, p1db = {}, {}
    for load in LOADS:
        fits[f"buffer_{load}"] = fit_odd_polynomial(*within_window(buffers[load].inputs, buffers[load].outputs))
        chains[load] = compose(fits["core"], fits[f"buffer_{load}"])
        p1db[load] = input_p1db(chains[load])
    load, gate_amplitude = worse_load(p1db)

    figures = {
        "input_p1db_dbm": source_dbm(gate_amplitude, core.gate_ratio),
        "input_p1db_gate_mvpp": 2e3 * gate_amplitude,
    }
    for name in LOADS:
        figures[f"input_p1db_{name}_dbm"] = source_dbm(p1db[name], core.gate_ratio)
        figures[f"small_signal_gain_{name}_db"] = 20 * math.log10(chains[name].small_signal_gain)
    figures["core_compression_at_p1db_db"] = compression_at(compose(fits["core"]), gate_amplitude)
    figures["buffer_compression_at_p1db_db"] = compression_at(
        compose(fits[f"buffer_{load}"]), float(fits["core"](gate_amplitude)))
    deltas = {name: compression_at(chains[name], CHECK_GATE_VPP / 2) for name in LOADS}
    figures["gain_delta_200mvpp_db"] = measure.worst_delta(deltas.values())
    for name in LOADS:
        figures[f"gain_delta_200mvpp_{name}_db"] = deltas[name]
    figures["gate_ratio"] = core.gate_ratio
    figures["if_cm_v"] = core.if_cm
    for name, fit in fits.items():
        figures.update(coefficient_figures(name, fit))

    points = {"core": core.points, **{f"buffer_{name}": buffers[name] for name in LOADS}}
    return LargeSignal(figures, load, fits, points)


def large_signal_figures(session, bias):
    """Run the core and the buffer in large signal and fit both. bias holds the gm, lo and
    buffer currents in amperes."""
    bias = checked_bias(bias)
    core = run_core(session, bias)
    amplitudes = [share * float(core.points.outputs.max()) for share in BUFFER_SHARES]
    buffers = run_buffer(session, bias, core.if_cm, amplitudes)
    return compression_figures(core, buffers)
