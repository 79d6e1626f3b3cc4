import math

import pytest

from rhizo import measure, netlist, noise, noise_model
from rhizo.measure import MeasurementError

TEMPERATURE = 27.0
GATE_RATIO = 0.9
PORT = complex(40, -250)
STEPS = 8


def core_phases(quad_at_crossing=30e-9, load=10e-9, gm_ratio=4.0):
    """Held phases of a core whose quad steers as cos(theta), taken across its IF ports."""
    phases = []
    for index in range(STEPS + 1):
        angle = math.pi * index / STEPS
        source = abs(math.cos(angle)) * 1e-9
        at_rf = {"source": source, "gm": source * math.sqrt(gm_ratio), "rs": source, "bleed": 0.0, "gate_feed": 0.0}
        at_if = {"rl": load, "buffer": 0.0, "bias": 0.0, "other": 0.0}
        quad_at_if = {"xcore.x0": quad_at_crossing * math.sin(angle) ** 2}
        phases.append(noise.HeldPhase(angle, GATE_RATIO, 1e-3 * math.cos(angle) * PORT, PORT, at_rf, at_if,
                                      {"xcore.x0": 0.0}, quad_at_if))
    return phases


def expected_figure(gain_db, buffer_gain, buffer_own, quad_at_crossing=30e-9, load=10e-9, gm_ratio=4.0):
    source = measure.dsb_source_noise_at_if(GATE_RATIO, 10 ** (gain_db / 20), TEMPERATURE)
    # the quad's one element keeps its mean, half its value at the crossing
    at_if = buffer_gain ** 2 * ((quad_at_crossing / 2) ** 2 + load ** 2) + buffer_own ** 2
    return 10 * math.log10(1 + gm_ratio + 1 + at_if / source)


@pytest.mark.parametrize("gains_db, grounded", [({"grounded": 6.0, "ac": 4.0}, 6.0),
                                                ({"grounded": 4.0, "ac": 6.0}, 4.0)])
def test_estimate_takes_the_grounded_load_in_decibels(gains_db, grounded):
    figures = noise_model.model_estimate(core_phases(), 1.5, 12e-9, gains_db, TEMPERATURE)
    assert figures["nf_dsb_estimate_db"] == pytest.approx(expected_figure(grounded, 1.5, 12e-9), abs=1e-9)
    # no quad current at the ports, so the bound meets the estimate
    assert figures["nf_dsb_estimate_bound_db"] == pytest.approx(expected_figure(grounded, 1.5, 12e-9), abs=1e-9)
    assert figures["noise_buffer_gain_db"] == pytest.approx(20 * math.log10(1.5), rel=1e-9, abs=0)


def test_gain_given_linear_is_not_taken_for_decibels():
    # 6 dB is a gain of 2: handing over 2.0 as if in dB gives another figure
    right = noise_model.model_estimate(core_phases(), 1.5, 12e-9, {"grounded": 6.0, "ac": 4.0}, TEMPERATURE)
    wrong = noise_model.model_estimate(core_phases(), 1.5, 12e-9, {"grounded": 10 ** (6 / 20), "ac": 1.6},
                                       TEMPERATURE)
    assert wrong["nf_dsb_estimate_db"] - right["nf_dsb_estimate_db"] > 1.0


@pytest.mark.parametrize("buffer_gain, buffer_own", [(1.5, 12e-9), (0.8, 30e-9)])
def test_buffer_gain_scales_only_the_core(buffer_gain, buffer_own):
    figures = noise_model.model_estimate(core_phases(), buffer_gain, buffer_own, {"grounded": 6.0, "ac": 6.0},
                                         TEMPERATURE)
    assert figures["nf_dsb_estimate_db"] == pytest.approx(expected_figure(6.0, buffer_gain, buffer_own), abs=1e-9)
    own = (figures["noise_own_at_if_nv"] * 1e-9) ** 2
    assert figures["noise_share_buffer"] * own == pytest.approx(buffer_own ** 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("gains_db, message", [
    ({"ac": 6.0}, "grounded"),
    ({"grounded": math.nan, "ac": 6.0}, "grounded"),
])
def test_bad_gains(gains_db, message):
    with pytest.raises(MeasurementError, match=message):
        noise_model.model_estimate(core_phases(), 1.5, 12e-9, gains_db, TEMPERATURE)


@pytest.mark.parametrize("buffer_gain, buffer_own", [(0.0, 1e-8), (1.5, math.nan), (-1.5, 1e-8)])
def test_bad_buffer(buffer_gain, buffer_own):
    with pytest.raises(MeasurementError, match="buffer"):
        noise_model.model_estimate(core_phases(), buffer_gain, buffer_own, {"grounded": 6.0}, TEMPERATURE)


class StubSession:
    folder = None


def test_noise_figures_hands_the_decibel_gain_on(monkeypatch):
    monkeypatch.setattr(noise_model, "run_lo", lambda session, bias: 0.29)
    monkeypatch.setattr(noise_model, "run_core", lambda session, bias, amplitude: (core_phases(), 1.3, TEMPERATURE))
    monkeypatch.setattr(noise_model, "run_buffer",
                        lambda session, bias, input_cm: {"gain": 1.5, "onoise_own": 12e-9})
    bias = {"gm": 70e-6, "lo": 50e-6, "buffer": 25e-6}
    figures = noise_model.noise_figures(StubSession(), bias, {"grounded": 4.0, "ac": 6.0})
    assert figures["nf_dsb_estimate_db"] == pytest.approx(expected_figure(4.0, 1.5, 12e-9), abs=1e-9)
    assert figures["noise_conversion_gain_db"] == 4.0
    assert figures["noise_lo_gate_mv"] == pytest.approx(290.0, rel=1e-9, abs=0)


def test_missing_or_garbled_levels_fail(tmp_path, cases, write_noise_raw):
    blocks = noise.device_blocks(netlist.read_netlist(cases / "noise_cells.spice"))
    lines = [f"phase_steps {STEPS}"]
    for index in range(STEPS + 1):
        lines += [f"theta_{index} {math.pi * index / STEPS:.6g}", f"temperature_{index} 27", f"gate_ratio_{index} 0.9",
                  f"open_re_{index} 0.2", f"open_im_{index} 0.3", f"port_re_{index} 40", f"port_im_{index} -250"]
        for band, frequency in (("rf", 2.5e9), ("if", 1e8)):
            write_noise_raw(tmp_path / f"noise_{band}_{index}.raw", frequency,
                            {"onoise_rsrcp": 1e-9, "onoise.m.xcore.x5.msky130_fd_pr__nfet_01v8": 2e-9,
                             "onoise.m.xcore.x0.msky130_fd_pr__nfet_01v8": 0.5e-9})
    path = tmp_path / "noise_levels.txt"
    path.write_text("\n".join(lines) + "\n")
    phases = noise.read_phases(tmp_path, measure.read_levels(path), blocks, 2.5e9, 1e8)
    assert len(phases) == STEPS + 1 and phases[3].at_rf["gm"] == pytest.approx(2e-9, rel=1e-9, abs=0)

    path.write_text("\n".join(line for line in lines if not line.startswith("gate_ratio_5 ")) + "\n")
    with pytest.raises(MeasurementError, match="gate_ratio_5"):
        noise.read_phases(tmp_path, measure.read_levels(path), blocks, 2.5e9, 1e8)
    path.write_text("\n".join(lines).replace("open_re_2 0.2", "open_re_2 0.2 0.3") + "\n")
    with pytest.raises(MeasurementError, match="name value"):
        measure.read_levels(path)
    path.write_text("\n".join(lines).replace("temperature_4 27", "temperature_4 -40") + "\n")
    with pytest.raises(MeasurementError, match="ran at"):
        noise.common_temperature(measure.read_levels(path), STEPS)
    with pytest.raises(MeasurementError, match="no such file"):
        measure.read_levels(tmp_path / "missing.txt", ("phase_steps",))
