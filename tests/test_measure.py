import math

import numpy as np
import pytest

from rhizo import measure
from rhizo.measure import MeasurementError

TWO_PI = 2 * np.pi
WINDOW = (10e-9, 10e-9)


def db_error(measured, expected):
    return abs(20 * math.log10(abs(measured) / expected))


# Single-bin DFT

def test_cosine_and_sine_amplitude(uneven_time):
    time = uneven_time()
    cosine = measure.tone_amplitude(time, 0.3 * np.cos(TWO_PI * 2.5e9 * time), 2.5e9, *WINDOW)
    sine = measure.tone_amplitude(time, 0.3 * np.sin(TWO_PI * 2.5e9 * time), 2.5e9, *WINDOW)
    assert db_error(cosine, 0.3) < 0.01
    assert cosine.real == pytest.approx(0.3, rel=1e-3)
    assert sine.imag == pytest.approx(-0.3, rel=1e-3)


def test_other_tone_reads_near_zero(uneven_time):
    time = uneven_time()
    values = 0.9 + 0.3 * np.sin(TWO_PI * 2.4e9 * time)
    assert abs(measure.tone_amplitude(time, values, 2.5e9, *WINDOW)) < 1e-4


def test_repeated_time_point(uneven_time):
    time = uneven_time()
    time = np.insert(time, 3000, time[3000])
    values = 0.3 * np.cos(TWO_PI * 2.5e9 * time)
    assert db_error(measure.tone_amplitude(time, values, 2.5e9, *WINDOW), 0.3) < 0.01


# A drift of 2 mV over the window would read as 0.64 mV of tone, 0.27 dB on 20 mV.
@pytest.mark.parametrize("drift", [2e-3, -2e-3])
def test_drift_is_not_read_as_tone(uneven_time, drift):
    time = uneven_time()
    start, duration = WINDOW
    values = 0.8 + drift * (time - start) / duration + 0.02 * np.sin(TWO_PI * 1e8 * time)
    assert db_error(measure.tone_amplitude(time, values, 1e8, start, duration), 0.02) < 0.002


# A decay of 100 ns, as an AC coupling recharging, is nearly straight over 10 ns.
@pytest.mark.parametrize("step", [10e-3, -10e-3])
def test_decay_is_not_read_as_tone(uneven_time, step):
    time = uneven_time()
    values = 0.8 + step * np.exp(-time / 100e-9) + 0.02 * np.sin(TWO_PI * 1e8 * time + 0.7)
    assert db_error(measure.tone_amplitude(time, values, 1e8, *WINDOW), 0.02) < 0.005


@pytest.mark.parametrize("stop, offset", [(15e-9, 0.0), (20e-9, 12e-9)])
def test_window_not_covered(uneven_time, stop, offset):
    time = uneven_time(stop) + offset
    with pytest.raises(MeasurementError, match="not covered"):
        measure.tone_amplitude(time, np.sin(TWO_PI * 1e8 * time), 1e8, *WINDOW)


def test_too_few_samples():
    time = np.linspace(0, 20e-9, 401)
    values = np.cos(TWO_PI * 2.5e9 * time)
    with pytest.raises(MeasurementError, match="too few"):
        measure.tone_amplitude(time, values, 2.5e9, *WINDOW)
    with pytest.raises(MeasurementError, match="samples in window"):
        measure.window_mean(time[::50], values[::50], *WINDOW)


def test_window_mean(uneven_time):
    time = uneven_time()
    current = np.where(time < 5e-9, 30e-3, 5.5e-3) + 1e-3 * np.sin(TWO_PI * 1e8 * time)
    assert measure.window_mean(time, current, *WINDOW) == pytest.approx(5.5e-3, rel=1e-5)


# Conversion gain

@pytest.mark.parametrize("if_amplitude, expected_db", [(0.2, 20.0), (0.01, -6.0206)])
def test_conversion_gain(uneven_time, if_amplitude, expected_db):
    time = uneven_time()
    data = {
        "time": time,
        "ifout": 0.9 + if_amplitude * np.cos(TWO_PI * 1e8 * time + 0.4)
                 + 0.05 * np.sin(TWO_PI * 2.4e9 * time) + 0.03 * np.cos(TWO_PI * 2.5e9 * time),
        "rfdiff": 0.02 * np.sin(TWO_PI * 2.5e9 * time) + 0.01 * np.sin(TWO_PI * 2.4e9 * time),
    }
    assert measure.conversion_gain_db(data) == pytest.approx(expected_db, abs=0.01)


def test_conversion_gain_without_rf(uneven_time):
    time = uneven_time()
    data = {"time": time, "ifout": np.sin(TWO_PI * 1e8 * time), "rfdiff": np.zeros_like(time)}
    with pytest.raises(MeasurementError, match="zero amplitude"):
        measure.conversion_gain_db(data)


# Waveform files

def test_read_wrdata(tmp_path, uneven_time, write_wrdata):
    time = uneven_time()
    path = write_wrdata(tmp_path / "run.txt", time, {"ifout": np.cos(time * 1e9), "rfdiff": -time})
    data = measure.read_wrdata(path, ("ifout", "rfdiff"))
    assert list(data) == ["time", "ifout", "rfdiff"]
    assert data["rfdiff"][-1] == pytest.approx(-20e-9)
    assert len(data["time"]) == len(time)


GOOD_FILE = (" time            ifout           rfdiff\n"
             + "".join(f" {i:.8e}  {0.5 * i:.8e}  {-0.25 * i:.8e}\n" for i in range(10)))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (GOOD_FILE.replace("ifout", "vout"), "no column 'ifout'"),
    (GOOD_FILE.replace("time ", "tyme "), "first column"),
    (GOOD_FILE.replace("2.00000000e+00", "2.0000x000e+00", 1), "non-numeric"),
    (GOOD_FILE.replace("-1.25000000e+00", "-1.25000000e+00  7.0", 1), "fields"),
    (GOOD_FILE.replace("-1.25000000e+00", "", 1), "fields"),
    (GOOD_FILE.replace("-1.25000000e+00", "nan", 1), "non-finite"),
    (GOOD_FILE.replace(" 6.00000000e+00", " 1.00000000e+00", 1), "backwards"),
    ("\n".join(GOOD_FILE.splitlines()[:5]), "rows"),
    (GOOD_FILE.replace("rfdiff", "ifout"), "repeated"),
])
def test_read_wrdata_garbled(tmp_path, text, message):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(path, ("ifout", "rfdiff"))


def test_read_wrdata_good_case_reads(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(GOOD_FILE)
    assert measure.read_wrdata(path, ("ifout", "rfdiff"))["ifout"][4] == 2.0


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt")


# Worst cases

@pytest.mark.parametrize("gains, expected", [
    ({-40: 10.0, 27: 10.8, 85: 10.3}, (0.8, 10.0, -40)),
    ({85: 10.3, 27: 10.8, -40: 10.0}, (0.8, 10.0, -40)),
    ({-40: 10.8, 27: 10.5, 85: 9.9}, (0.9, 9.9, 85)),
])
def test_gain_spread(gains, expected):
    spread, worst, temperature = measure.gain_spread(gains)
    assert spread == pytest.approx(expected[0])
    assert (worst, temperature) == expected[1:]


@pytest.mark.parametrize("gains", [{27: 10.0}, {-40: 10.0, 85: float("nan")}, {}])
def test_gain_spread_bad_input(gains):
    with pytest.raises(MeasurementError):
        measure.gain_spread(gains)


@pytest.mark.parametrize("deltas, expected", [
    ([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5), ([0.5, -0.3], 0.5), ([-0.3, 0.5], 0.5),
])
def test_worst_delta(deltas, expected):
    assert measure.worst_delta(deltas) == expected


@pytest.mark.parametrize("gains", [[5.0, 4.0], [4.0, 5.0]])
def test_worst_gain(gains):
    assert measure.worst_gain(gains) == 4.0


@pytest.mark.parametrize("function", [measure.worst_delta, measure.worst_gain])
@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_bad_input(function, values):
    with pytest.raises(MeasurementError):
        function(values)


# Compression

def cubic_gains(levels, p1db, small_signal=10.0):
    """Gain of a third-order amplifier whose input 1 dB point is p1db, in the units of levels."""
    squared = np.power(10.0, (np.asarray(levels) - p1db) / 10)
    return small_signal + 20 * np.log10(1 - (1 - 10 ** (-1 / 20)) * squared)


@pytest.mark.parametrize("p1db", [-7.3, 0.0, 2.6])
def test_compression_point_third_order(p1db):
    levels = np.arange(-30, p1db + 1, 0.5)
    assert measure.compression_point(levels, cubic_gains(levels, p1db)) == pytest.approx(p1db, abs=0.02)


def test_compression_point_interpolates():
    levels = [-30, -20, -10, 0, 10]
    assert measure.compression_point(levels, [10, 10, 9.8, 9.4, 8.2]) == pytest.approx(10 / 3)
    assert measure.compression_point(levels, [10, 10, 9.8, 9.4, 8.2], drop=0.5) == pytest.approx(-2.5)


def test_compression_point_after_expansion():
    # the reference stays the lowest level's gain, not the peak
    assert measure.compression_point([-30, -10, 0, 10], [10, 10.5, 9.5, 8.5]) == pytest.approx(5.0)


def test_compression_point_first_crossing():
    assert measure.compression_point([-30, -20, -10, 0], [10, 8.5, 9.5, 7]) == pytest.approx(-30 + 10 / 1.5)


@pytest.mark.parametrize("levels, gains, message", [
    ([-30, -20, -10, 0], [10, 9.8, 9.5, 9.1], "at most 0.900 dB up to 0"),
    ([-30, -20, -10], [10, 9.8], "3 levels for 2"),
    ([-30], [10], "two levels"),
    ([-30, -10, -20], [10, 9.5, 8], "must rise"),
    ([-30, -30, -20], [10, 9.5, 8], "must rise"),
    ([-30, -20, -10], [10, math.nan, 8], "non-finite"),
    ([], [], "no values"),
])
def test_compression_point_bad_input(levels, gains, message):
    with pytest.raises(MeasurementError, match=message):
        measure.compression_point(levels, gains)


def test_compression_point_bad_drop():
    with pytest.raises(MeasurementError, match="drop"):
        measure.compression_point([-30, -20], [10, 5], drop=0)


def test_interpolate_db():
    assert measure.interpolate_db([0, 10], [1.0, 10.0], 5) == pytest.approx(10 ** 0.5)
    assert measure.interpolate_db([0, 10, 20], [1.0, 10.0, 10.0], 20) == pytest.approx(10.0)


@pytest.mark.parametrize("magnitudes, level, message", [
    ([1.0, 10.0], 11, "outside"),
    ([1.0, 10.0], -1, "outside"),
    ([0.0, 10.0], 5, "positive"),
    ([1.0], 0, "1 values"),
])
def test_interpolate_db_bad_input(magnitudes, level, message):
    with pytest.raises(MeasurementError, match=message):
        measure.interpolate_db([0, 10], magnitudes, level)


# Operating points

def test_parse_show_sample(cases):
    devices = measure.read_show(cases / "show_sample.txt")
    assert [device["name"] for device in devices] == ["m.xdut.xquad_core.xm2", "m.xdut.xquad_core.xgm"]
    assert devices[1] == {"name": "m.xdut.xquad_core.xgm", "vdsat": 0.148518, "vds": 1.79833, "id": 0.000132168}


def test_parse_show_blocks(cases):
    devices = measure.read_show(cases / "show_core.txt")
    assert len(devices) == 13
    pfet = next(device for device in devices if device["name"] == "m.xdut.xbm.xm3.msky13")
    assert measure.saturation_margin(pfet) == pytest.approx(0.42)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin(cases, order):
    devices = measure.read_show(cases / "show_core.txt")[::order]
    assert measure.worst_margin(devices, "m.xdut.xcore.xgm.") == (pytest.approx(0.145), "m.xdut.xcore.xgm.xm2.m")
    assert measure.worst_margin(devices, "m.xdut.xcore.xsq.") == (pytest.approx(0.090), "m.xdut.xcore.xsq.xq2.")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bias_margin(cases, order):
    devices = measure.read_show(cases / "show_core.txt")[::order]
    beta = measure.bias_core_devices(devices, "m.xdut.xbm.")
    threshold = measure.bias_core_devices(devices, "m.xdut.xtr.")
    assert [device["name"] for device in threshold] == ["m.xdut.xtr.xm2.msky13"]
    assert measure.worst_margin(beta, "m.xdut.xbm.") == (pytest.approx(0.070), "m.xdut.xbm.xm4.msky13")
    assert measure.worst_margin(threshold, "m.xdut.xtr.")[0] == pytest.approx(0.110)


def test_worst_margin_no_match(cases):
    devices = measure.read_show(cases / "show_core.txt")
    with pytest.raises(MeasurementError, match="no device"):
        measure.worst_margin(devices, "m.xdut.xlb.")


SAMPLE_TEXT = (" BSIM4v5: Berkeley Short Channel IGFET Model-4\n"
               "     device m.xdut.xgm.xm1 m.xdut.xgm.xm2\n"
               "      model xdut.xgm.xm1:n xdut.xgm.xm2:n\n"
               "      vdsat 0.15 0.16\n"
               "        vds 0.4 0.5\n"
               "         id 1e-3 1e-3\n")


@pytest.mark.parametrize("text, message", [
    ("", "no devices"),
    (SAMPLE_TEXT.replace("0.16", "0.1x6"), "non-numeric"),
    (SAMPLE_TEXT.replace("0.16", "nan"), "non-finite"),
    (SAMPLE_TEXT.replace(" 0.5\n", "\n"), "1 values for 2 devices"),
    (SAMPLE_TEXT.replace("         id 1e-3 1e-3\n", ""), "lack rows"),
    (SAMPLE_TEXT + "        vds 0.4 0.5\n", "repeated"),
    (SAMPLE_TEXT + "        gds 0.4 0.5\n", "unknown row"),
    ("vds 0.4 0.5\n" + SAMPLE_TEXT, "unexpected line"),
    (SAMPLE_TEXT + "Error: no such vector\n", "unknown row"),
])
def test_parse_show_garbled(text, message):
    with pytest.raises(MeasurementError, match=message):
        measure.parse_show(text)


def test_parse_show_good_case_reads():
    assert len(measure.parse_show(SAMPLE_TEXT)) == 2


# Level files

def test_read_levels(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("if_out 0.91\nvdd -1.62e+00\n")
    assert measure.read_levels(path) == {"if_out": 0.91, "vdd": -1.62}


@pytest.mark.parametrize("text, message", [
    ("", "no levels"),
    ("if_out = 0.91\n", "expected 'name value'"),
    ("if_out 0.9.1\n", "non-numeric"),
    ("if_out nan\n", "non-finite"),
    ("if_out 0.9\nif_out 1.0\n", "repeated"),
])
def test_read_levels_garbled(tmp_path, text, message):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        measure.read_levels(path)


# Source noise

@pytest.mark.parametrize("gate_ratio, gain", [(0.9, 2.0), (2.0, 0.9)])
def test_source_noise_in_both_sidebands(gate_ratio, gain):
    # 4kTR of 50 ohm at 300 K in each of two sidebands, through the gate ratio and the gain
    expected = 2 * 4 * measure.BOLTZMANN * 300.0 * 50.0 * (gate_ratio * gain) ** 2
    assert measure.dsb_source_noise_at_if(gate_ratio, gain, 300.0 - 273.15) == pytest.approx(expected, rel=1e-12,
                                                                                           abs=0)


@pytest.mark.parametrize("arguments", [(0.0, 2.0, 27), (0.9, -2.0, 27), (0.9, float("nan"), 27), (0.9, 2.0, -300)])
def test_source_noise_bad_input(arguments):
    with pytest.raises(measure.MeasurementError):
        measure.dsb_source_noise_at_if(*arguments)


# Bias weighting

def weighting_gains(cold_gain=6.0, hot_gain=4.75, low=4.9, high=5.3):
    return {(-40, 125): cold_gain, (85, 125): hot_gain, (27, 125): 5.2, (27, 100): low, (27, 150): high}


def test_weighting_known_answer():
    figures = measure.weighting_figures(weighting_gains(), 125, -40, 85, 27)
    assert figures["slope_db_per_k"] == pytest.approx(-0.01)
    assert figures["sensitivity_db"] == pytest.approx(0.4 / math.log(1.5))
    # a falling gain asks for a rising current
    assert figures["required_bias_ppm_per_k"] == pytest.approx(1e4 * math.log(1.5) / 0.4)


def test_weighting_rising_gain_asks_for_falling_current():
    figures = measure.weighting_figures(weighting_gains(cold_gain=4.75, hot_gain=6.0), 125, -40, 85, 27)
    assert figures["slope_db_per_k"] == pytest.approx(0.01)
    assert figures["required_bias_ppm_per_k"] < 0


def test_weighting_uses_the_neighbouring_currents():
    gains = {**weighting_gains(), (27, 50): 1.0, (27, 200): 9.0}
    figures = measure.weighting_figures(gains, 125, -40, 85, 27)
    assert figures["sensitivity_db"] == pytest.approx(0.4 / math.log(1.5))


@pytest.mark.parametrize("missing", [(-40, 125), (85, 125), (27, 100)])
def test_weighting_missing_run(missing):
    gains = weighting_gains()
    gains.pop(missing)
    if missing == (27, 100):
        gains.pop((27, 150))
    with pytest.raises(MeasurementError):
        measure.weighting_figures(gains, 125, -40, 85, 27)


# Large-signal floor under the quad current

def test_degenerated_gm_known_answer():
    # 5 mS on 100 ohm with 1 mS of gmbs: 5 mS / (1 + 0.6)
    assert measure.degenerated_gm(5e-3, 1e-3, 0.05, 0.5e-3) == pytest.approx(5e-3 / 1.6, rel=1e-12)
    # gm and gmbs in the other order give another answer
    assert measure.degenerated_gm(1e-3, 5e-3, 0.05, 0.5e-3) == pytest.approx(1e-3 / 1.6, rel=1e-12)
    # twice the source voltage at the same current is twice the resistor
    assert measure.degenerated_gm(5e-3, 1e-3, 0.1, 0.5e-3) == pytest.approx(5e-3 / 2.2, rel=1e-12)


def test_signal_current_ratio_known_answer():
    assert measure.signal_current_ratio(8e-3, 0.05, 0.5e-3) == pytest.approx(0.8)
    assert measure.signal_current_ratio(8e-3, 0.05, 1e-3) == pytest.approx(0.4)


@pytest.mark.parametrize("arguments", [
    (5e-3, 1e-3, 0.0, 0.5e-3), (5e-3, 1e-3, 0.05, 0.0), (0.0, 1e-3, 0.05, 0.5e-3), (5e-3, -1e-3, 0.05, 0.5e-3),
    (5e-3, 1e-3, -0.05, -0.5e-3), (float("nan"), 1e-3, 0.05, 0.5e-3),
])
def test_degenerated_gm_rejects_a_device_that_does_not_conduct(arguments):
    with pytest.raises(MeasurementError):
        measure.degenerated_gm(*arguments)


@pytest.mark.parametrize("arguments", [(8e-3, 0.05, 0.0), (8e-3, 0.05, -1e-3), (0.0, 0.05, 1e-3), (8e-3, 0.0, 1e-3)])
def test_signal_current_ratio_rejects_missing_currents(arguments):
    with pytest.raises(MeasurementError):
        measure.signal_current_ratio(*arguments)

