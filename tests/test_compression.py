import math

import numpy as np
import pytest

from rhizo import compression
from rhizo.compression import CoreRun, OddPolynomial, Points
from rhizo.measure import MeasurementError

TWO_PI = 2 * np.pi
# y = x - x^3/3 is 1 dB down where 1 - x^2/3 = 10^(-1/20)
CUBIC_P1DB = math.sqrt(3 * (1 - 10 ** (-1 / 20)))


def cubic(x):
    return x - x ** 3 / 3


# Fit and compression point

def test_known_cubic():
    inputs = np.linspace(0.05, 0.75, 8)
    fit = compression.fit_odd_polynomial(inputs, cubic(inputs))
    assert fit.coefficients == pytest.approx((1, -1 / 3, 0), abs=1e-9)
    assert fit.residual_db < 1e-9
    assert compression.input_p1db(compression.compose(fit)) == pytest.approx(CUBIC_P1DB, rel=1e-6)


def test_composed_polynomials():
    first = OddPolynomial((2.0, -0.5), 1.0)
    second = OddPolynomial((3.0, -0.1), 2.0)
    chain = compression.compose(first, second)
    inner = 2 * 0.3 - 0.5 * 0.3 ** 3
    assert chain(0.3) == pytest.approx(3 * inner - 0.1 * inner ** 3, rel=1e-12)
    assert chain.small_signal_gain == pytest.approx(6.0)


@pytest.mark.parametrize("first, second, expected", [
    (OddPolynomial((2.0,), 1.0), OddPolynomial((1.0, -1 / 3), 2.0), CUBIC_P1DB / 2),
    (OddPolynomial((1.0, -1 / 3), 1.0), OddPolynomial((3.0,), 3.0), CUBIC_P1DB),
])
def test_composed_compression_point(first, second, expected):
    assert compression.input_p1db(compression.compose(first, second)) == pytest.approx(expected, rel=1e-6)


def test_never_compresses():
    inputs = np.linspace(0.05, 1.0, 8)
    fit = compression.fit_odd_polynomial(inputs, inputs - 0.01 * inputs ** 3)
    with pytest.raises(MeasurementError, match="short of 1"):
        compression.input_p1db(compression.compose(fit))


def test_second_stage_range_limits_the_search():
    # The buffer's fit ends at 0.5 V, below its own 1 dB point, so the chain never gets there.
    chain = compression.compose(OddPolynomial((2.0,), 1.0), OddPolynomial((1.0, -1 / 3), 0.5))
    with pytest.raises(MeasurementError, match="ends at 0.25"):
        compression.input_p1db(chain)
    with pytest.raises(MeasurementError, match="outside the fitted range"):
        compression.compression_at(chain, 0.3)


def test_window_drops_clipped_points():
    inputs = np.linspace(0.1, 1.0, 10)
    kept, _ = compression.within_window(inputs, cubic(inputs))
    # 2 dB of compression at sqrt(3 * (1 - 10^(-0.1)))
    assert kept.max() == pytest.approx(0.7)


@pytest.mark.parametrize("inputs, outputs, message", [
    ([0.1, 0.2, 0.3, 0.4], [0.1, 0.2, 0.3, 0.4], "too few"),
    ([0.1, 0.2, 0.3, 0.4, 0.5], [0.1, 0.2, 0.3, 0.4], "against"),
    ([0.1, 0.2, math.nan, 0.4, 0.5], [0.1, 0.2, 0.3, 0.4, 0.5], "non-finite"),
    ([0.1, 0.2, 0.3, 0.4, 0.5], [0.1, 0.2, math.inf, 0.4, 0.5], "non-finite"),
    ([0.0, 0.2, 0.3, 0.4, 0.5], [0.1, 0.2, 0.3, 0.4, 0.5], "positive"),
    ([0.1, 0.2, 0.3, 0.4, 0.5], [0.1, -0.2, 0.3, 0.4, 0.5], "positive"),
    ([0.1, 0.2, 0.2, 0.4, 0.5], [0.1, 0.2, 0.3, 0.4, 0.5], "repeated"),
])
def test_bad_points(inputs, outputs, message):
    with pytest.raises(MeasurementError, match=message):
        compression.fit_odd_polynomial(inputs, outputs)


# Worse load

@pytest.mark.parametrize("p1db, expected", [
    ({"grounded": 0.20, "ac": 0.15}, ("ac", 0.15)),
    ({"grounded": 0.15, "ac": 0.20}, ("grounded", 0.15)),
    ({"ac": 0.20, "grounded": 0.15}, ("grounded", 0.15)),
    ({"ac": 0.15, "grounded": 0.20}, ("ac", 0.15)),
])
def test_worse_load(p1db, expected):
    assert compression.worse_load(p1db) == expected


def test_worse_load_bad_value():
    with pytest.raises(MeasurementError, match="nan"):
        compression.worse_load({"grounded": 0.2, "ac": math.nan})


# Source levels

def test_source_levels():
    assert compression.leg_amplitude(0) == pytest.approx(0.158)
    assert compression.leg_amplitude(-30) == pytest.approx(5.0e-3, rel=1e-3)
    # 200 mVpp differential open-circuit is -10 dBm, and a gate ratio of 0.5 halves it at the gates
    assert compression.source_dbm(0.05, 0.5) == pytest.approx(-10, abs=0.01)
    assert compression.source_dbm(0.1, 1.0) == pytest.approx(20 * math.log10(0.2 / 0.632))
    assert compression.source_dbm(0.1, 0.5) - compression.source_dbm(0.1, 1.0) == pytest.approx(20 * math.log10(2))


# Figures from known stages

def test_figures_pick_the_worse_load():
    gate = np.linspace(0.05, 0.75, 8)
    core = CoreRun(Points(gate, 2 * cubic(gate)), gate_ratio=0.9, if_cm=1.35)
    buffer_in = np.linspace(0.05, 1.3, 8)
    buffers = {"grounded": Points(buffer_in, 1.5 * buffer_in),
               "ac": Points(buffer_in, 1.4 * buffer_in - 0.05 * buffer_in ** 3)}
    result = compression.compression_figures(core, buffers)

    figures = result.figures
    assert result.worse_load == "ac"
    expected_grounded = 20 * math.log10(2 * CUBIC_P1DB / 0.9 / 0.632)
    assert figures["input_p1db_grounded_dbm"] == pytest.approx(expected_grounded, abs=1e-4)
    assert figures["input_p1db_ac_dbm"] < figures["input_p1db_grounded_dbm"]
    assert figures["input_p1db_dbm"] == figures["input_p1db_ac_dbm"]
    assert figures["core_a1"] == pytest.approx(2.0)
    assert figures["small_signal_gain_grounded_db"] == pytest.approx(20 * math.log10(3.0))
    assert figures["core_compression_at_p1db_db"] + figures["buffer_compression_at_p1db_db"] == pytest.approx(-1.0)


@pytest.mark.parametrize("worse", compression.LOADS)
def test_figures_follow_the_worse_load_in_either_order(worse):
    gate = np.linspace(0.05, 0.75, 8)
    core = CoreRun(Points(gate, 2 * cubic(gate)), gate_ratio=0.9, if_cm=1.35)
    buffer_in = np.linspace(0.05, 1.3, 8)
    other = next(load for load in compression.LOADS if load != worse)
    buffers = {worse: Points(buffer_in, 1.4 * buffer_in - 0.05 * buffer_in ** 3),
               other: Points(buffer_in, 1.5 * buffer_in)}
    result = compression.compression_figures(core, buffers)
    figures = result.figures

    # on the linear buffer the core alone compresses, y = 2 (x - x^3/3)
    core_alone = 20 * math.log10(2 * CUBIC_P1DB / 0.9 / 0.632)
    assert result.worse_load == worse
    assert figures[f"input_p1db_{other}_dbm"] == pytest.approx(core_alone, abs=1e-4)
    assert figures[f"input_p1db_{worse}_dbm"] < core_alone - 0.1
    assert figures["input_p1db_dbm"] == figures[f"input_p1db_{worse}_dbm"]
    assert figures["input_p1db_gate_mvpp"] == pytest.approx(1e3 * 0.9 * 0.632 * 10 ** (figures["input_p1db_dbm"] / 20))
    assert figures["core_compression_at_p1db_db"] + figures["buffer_compression_at_p1db_db"] == pytest.approx(-1.0)
    assert figures["buffer_compression_at_p1db_db"] < -0.1

    # 100 mV at the gates: the core gives 2 (x - x^3/3), and 0.1993 V into the compressing buffer
    core_delta = 20 * math.log10(1 - 0.1 ** 2 / 3)
    into_buffer = 2 * cubic(0.1)
    buffer_delta = 20 * math.log10(1 - 0.05 / 1.4 * into_buffer ** 2)
    assert figures[f"gain_delta_200mvpp_{other}_db"] == pytest.approx(core_delta, abs=1e-6)
    assert figures[f"gain_delta_200mvpp_{worse}_db"] == pytest.approx(core_delta + buffer_delta, abs=1e-6)
    assert figures["gain_delta_200mvpp_db"] == figures[f"gain_delta_200mvpp_{worse}_db"]
    assert figures[f"small_signal_gain_{worse}_db"] == pytest.approx(20 * math.log10(2.8))
    assert figures[f"small_signal_gain_{other}_db"] == pytest.approx(20 * math.log10(3.0))
    assert figures[f"buffer_{worse}_a3"] == pytest.approx(-0.05)


# Run files

def tone_file(path, write_wrdata, uneven_time, columns):
    time = uneven_time()
    return write_wrdata(path, time, {name: amplitude * np.cos(TWO_PI * frequency * time)
                                     for name, (amplitude, frequency) in columns.items()})


def test_core_point(tmp_path, write_wrdata, uneven_time):
    path = tone_file(tmp_path / "core_0.txt", write_wrdata, uneven_time,
                     {"ifd": (0.18, 100e6), "gated": (0.1, 2.5e9)})
    gate, output = compression.core_point(path)
    assert gate == pytest.approx(0.1, rel=1e-3)
    assert output == pytest.approx(0.18, rel=1e-3)


def test_buffer_point(tmp_path, write_wrdata, uneven_time):
    path = tone_file(tmp_path / "buffer_0.txt", write_wrdata, uneven_time,
                     {"ind": (0.2, 100e6), "out_grounded": (0.3, 100e6), "out_ac": (0.25, 100e6)})
    given, outputs = compression.buffer_point(path)
    assert given == pytest.approx(0.2, rel=1e-3)
    assert outputs["grounded"] == pytest.approx(0.3, rel=1e-3)
    assert outputs["ac"] == pytest.approx(0.25, rel=1e-3)


def test_missing_run_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        compression.core_point(tmp_path / "core_0.txt")


def test_garbled_run_file(tmp_path, write_wrdata, uneven_time):
    path = tone_file(tmp_path / "core_0.txt", write_wrdata, uneven_time,
                     {"ifd": (0.18, 100e6), "gated": (0.1, 2.5e9)})
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="non-numeric"):
        compression.core_point(path)


def test_run_file_without_column(tmp_path, write_wrdata, uneven_time):
    path = tone_file(tmp_path / "buffer_0.txt", write_wrdata, uneven_time,
                     {"ind": (0.2, 100e6), "out_grounded": (0.3, 100e6)})
    with pytest.raises(MeasurementError, match="out_ac"):
        compression.buffer_point(path)


# Bias

@pytest.mark.parametrize("bias, message", [
    ({"gm": 71e-6, "lo": 50.6e-6}, "no bias current for buffer"),
    ({"gm": 71.0, "lo": 50.6e-6, "buffer": 25.5e-6}, "in amperes"),
    ({"gm": 71e-6, "lo": -50.6e-6, "buffer": 25.5e-6}, "in amperes"),
])
def test_bad_bias(bias, message):
    with pytest.raises(MeasurementError, match=message):
        compression.checked_bias(bias)
