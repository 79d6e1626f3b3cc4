import math

import pytest

from rhizo import measure, noise_model
from rhizo.measure import MeasurementError

GATE_RATIO = 0.9
GAIN = 2.5
TEMPERATURE = 27.0


def source_at_if():
    return measure.dsb_source_noise_at_if(GATE_RATIO, GAIN, TEMPERATURE)


def test_source_noise_at_if():
    expected = 2 * 4 * measure.BOLTZMANN * 300.15 * 50 * (GATE_RATIO * GAIN) ** 2
    assert source_at_if() == pytest.approx(expected, rel=1e-12)


def test_circuit_adding_the_source_noise_gives_3_db():
    # half of it from the core through a buffer gain of 1.5, half from the buffer itself
    buffer_gain = 1.5
    core_own = math.sqrt(source_at_if() / 2) / buffer_gain
    core_source = 3e-9
    figures = noise_model.dsb_noise_estimate(math.hypot(core_own, core_source), core_source,
                                             math.sqrt(source_at_if() / 2), buffer_gain,
                                             GATE_RATIO, GAIN, TEMPERATURE)
    assert figures["nf_dsb_estimate_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert figures["noise_buffer_share"] == pytest.approx(0.5)
    assert figures["noise_core_own_nv"] == pytest.approx(core_own * 1e9)


def test_buffer_gain_scales_only_the_core():
    core_total, core_source, buffer_own = 17e-9, 3e-9, 12e-9
    low = noise_model.dsb_noise_estimate(core_total, core_source, buffer_own, 1.0, GATE_RATIO, GAIN, TEMPERATURE)
    high = noise_model.dsb_noise_estimate(core_total, core_source, buffer_own, 2.0, GATE_RATIO, GAIN, TEMPERATURE)
    core_power = core_total ** 2 - core_source ** 2
    assert (high["noise_circuit_at_if_nv"] * 1e-9) ** 2 == pytest.approx(4 * core_power + buffer_own ** 2)
    assert (low["noise_circuit_at_if_nv"] * 1e-9) ** 2 == pytest.approx(core_power + buffer_own ** 2)


def test_whole_circuit_formula_is_shared():
    # with a silent buffer of unit gain the estimate is the whole-circuit one
    total, source = 20e-9, 3e-9
    whole = measure.dsb_noise_figure_db(total, source, GATE_RATIO, GAIN, TEMPERATURE)
    blocks = noise_model.dsb_noise_estimate(total, source, 1e-15, 1.0, GATE_RATIO, GAIN, TEMPERATURE)
    assert blocks["nf_dsb_estimate_db"] == pytest.approx(whole, abs=1e-9)


@pytest.mark.parametrize("arguments, message", [
    ((3e-9, 3e-9, 1e-8, 1.5, GATE_RATIO, GAIN, TEMPERATURE), "not below"),
    ((1e-8, 3e-9, 1e-8, 0.0, GATE_RATIO, GAIN, TEMPERATURE), "positive and finite"),
    ((math.nan, 3e-9, 1e-8, 1.5, GATE_RATIO, GAIN, TEMPERATURE), "positive and finite"),
    ((1e-8, 3e-9, 1e-8, 1.5, GATE_RATIO, -GAIN, TEMPERATURE), "positive and finite"),
    ((1e-8, 3e-9, 1e-8, 1.5, 0.0, GAIN, TEMPERATURE), "positive and finite"),
])
def test_bad_noise_inputs(arguments, message):
    with pytest.raises(MeasurementError, match=message):
        noise_model.dsb_noise_estimate(*arguments)


def test_levels_file_without_a_name(tmp_path):
    path = tmp_path / "core_noise.txt"
    path.write_text("onoise_total 1.7e-08\ngate_ratio 0.91\n")
    with pytest.raises(MeasurementError, match="no onoise_source"):
        measure.read_levels(path, ("onoise_total", "onoise_source", "gate_ratio"))
    with pytest.raises(MeasurementError, match="no such file"):
        measure.read_levels(tmp_path / "missing.txt", ("gain",))
