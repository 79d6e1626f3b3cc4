import math
from dataclasses import replace

import pytest

from rhizo import measure, netlist, noise
from rhizo.measure import MeasurementError

TEMPERATURE = 27.0
GATE_RATIO = 0.9
# gm stage transconductance and IF transimpedance of the synthetic mixers below
TRANSCONDUCTANCE = 8e-3
TRANSIMPEDANCE = 1500.0
PORT_IMPEDANCE = complex(40, -250)
SOURCE_CURRENT = 4 * measure.BOLTZMANN * (TEMPERATURE + 273.15) * 50 * (GATE_RATIO * TRANSCONDUCTANCE) ** 2


def square(angle):
    return math.copysign(1.0, math.cos(angle)) if abs(math.cos(angle)) > 1e-12 else 0.0


def dead_zone(half_width):
    return lambda angle: square(angle) if abs(angle - math.pi / 2) >= half_width else 0.0


def silent_quad(angle):
    return {"xcore.x0": (0.0, 0.0)}


def synthetic_phases(steps, steering, rf_ratios, if_noise, impedance=lambda angle: PORT_IMPEDANCE,
                     quad=silent_quad, gate_ratio=lambda angle: GATE_RATIO):
    """Held phases of a mixer whose gm drains carry the source's noise current and each RF
    block's at rf_ratios times its power (a number, or a function of the angle), steered to
    the IF ports by steering(angle).
    if_noise(angle) gives the IF blocks' densities at the output. quad(angle) gives each
    quad element's short-circuit current at the IF ports at the RF, in units of the
    source's current at the gm drains, and its density at the output at the IF."""
    phases = []
    for index in range(steps + 1):
        angle = math.pi * index / steps
        port = impedance(angle)
        current = steering(angle) * abs(port)
        at_rf = {noise.SOURCE: abs(current) * math.sqrt(SOURCE_CURRENT)}
        for block in noise.RF_BLOCKS:
            ratio = rf_ratios.get(block, 0.0)
            at_rf[block] = at_rf[noise.SOURCE] * math.sqrt(ratio(angle) if callable(ratio) else ratio)
        at_if = dict.fromkeys(noise.IF_BLOCKS, 0.0)
        at_if.update(if_noise(angle))
        elements = quad(angle)
        quad_at_rf = {element: ports * abs(port) * math.sqrt(SOURCE_CURRENT)
                      for element, (ports, _) in elements.items()}
        quad_at_if = {element: output for element, (_, output) in elements.items()}
        phases.append(noise.HeldPhase(angle, gate_ratio(angle), GATE_RATIO * TRANSCONDUCTANCE * steering(angle) * port,
                                      port, at_rf, at_if, quad_at_rf, quad_at_if))
    return phases


def quiet(angle):
    return {"other": 1e-15}


def own_power(figures):
    return (figures["noise_own_at_if_nv"] * 1e-9) ** 2


# Known answers

def test_white_gm_noise_through_square_switching_reaches_the_if_unchanged():
    # gm noise at nine times the source's; the signal converts with 2/pi
    gain = 2 / math.pi * TRANSCONDUCTANCE * TRANSIMPEDANCE
    phases = synthetic_phases(101, square, {"gm": 9.0}, quiet)
    figures = noise.dsb_noise_estimate(phases, gain, TEMPERATURE)
    assert own_power(figures) == pytest.approx(9.0 * SOURCE_CURRENT * TRANSIMPEDANCE ** 2, rel=1e-3, abs=0)
    assert figures["noise_harmonic_ratio"] == pytest.approx(math.pi ** 2 / 8, rel=1e-3, abs=0)
    assert figures["noise_share_gm"] == pytest.approx(1.0, rel=1e-6, abs=0)


def test_square_switching_sampled_on_its_edge():
    # an even step count holds one phase exactly at the crossing, where the steering is 0
    steps = 64
    phases = synthetic_phases(steps, square, {"gm": 1.0}, quiet)
    mean_square, fundamental = noise.switching_moments(phases)
    scale = (GATE_RATIO * TRANSCONDUCTANCE) ** 2
    assert mean_square / scale == pytest.approx(1 - 1 / steps, rel=1e-12, abs=0)
    assert fundamental / math.sqrt(scale) == pytest.approx(2 / math.pi, rel=1e-3, abs=0)


def test_noiseless_square_switch_gives_the_source_harmonics_alone():
    gain = 2 / math.pi * TRANSCONDUCTANCE * TRANSIMPEDANCE
    phases = synthetic_phases(101, square, {}, lambda angle: {"other": 1e-18})
    figures = noise.dsb_noise_estimate(phases, gain, TEMPERATURE)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(math.pi ** 2 / 8), abs=0.005)


def test_sine_steering_counts_both_sidebands_alone():
    # a quad that steers as cos(theta): the signal converts with 1/2, noise reaches the IF at half power
    gain = TRANSCONDUCTANCE * TRANSIMPEDANCE / 2
    phases = synthetic_phases(16, math.cos, {"gm": 4.0, "rs": 1.0}, quiet)
    figures = noise.dsb_noise_estimate(phases, gain, TEMPERATURE)
    source = measure.dsb_source_noise_at_if(GATE_RATIO, gain, TEMPERATURE)
    assert figures["noise_harmonic_ratio"] == pytest.approx(1.0, rel=1e-12, abs=0)
    assert own_power(figures) == pytest.approx(5.0 * source, rel=1e-6, abs=0)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(6.0), abs=1e-6)
    assert figures["noise_share_gm"] == pytest.approx(0.8, rel=1e-6, abs=0)
    assert figures["noise_share_rs"] == pytest.approx(0.2, rel=1e-6, abs=0)


def test_dead_zone():
    # no steering within pi/6 of the crossing: mean square 2/3, fundamental sqrt(3)/pi
    phases = synthetic_phases(997, dead_zone(math.pi / 6), {"gm": 1.0}, quiet)
    mean_square, fundamental = noise.switching_moments(phases)
    assert mean_square / fundamental ** 2 / 2 == pytest.approx(math.pi ** 2 / 9, rel=5e-3, abs=0)


def test_port_impedance_is_taken_out_of_the_steering():
    # the same quad with an IF port impedance that halves at the crossing
    def impedance(angle):
        return PORT_IMPEDANCE * (1 - 0.5 * math.sin(angle) ** 4)

    flat = synthetic_phases(16, math.cos, {"gm": 4.0}, quiet)
    varying = synthetic_phases(16, math.cos, {"gm": 4.0}, quiet, impedance)
    assert noise.switching_moments(varying)[0] == pytest.approx(noise.switching_moments(flat)[0], rel=1e-12, abs=0)
    assert noise.dsb_noise_estimate(varying, 3.0, TEMPERATURE)["nf_dsb_db"] == pytest.approx(
        noise.dsb_noise_estimate(flat, 3.0, TEMPERATURE)["nf_dsb_db"], abs=1e-9)


def test_rf_noise_is_weighted_by_the_steering_not_the_port_voltage():
    # gm noise at 2 + 2 cos^2 times the source's: steered as cos, it averages to 2 + 2 (3/8) / (1/2)
    def impedance(angle):
        return PORT_IMPEDANCE * (1 - 0.5 * math.sin(angle) ** 4)

    phases = synthetic_phases(16, math.cos, {"gm": lambda angle: 2 + 2 * math.cos(angle) ** 2}, quiet, impedance)
    gain = TRANSCONDUCTANCE * TRANSIMPEDANCE / 2
    figures = noise.dsb_noise_estimate(phases, gain, TEMPERATURE)
    source = measure.dsb_source_noise_at_if(GATE_RATIO, gain, TEMPERATURE)
    assert figures["noise_share_gm"] * own_power(figures) == pytest.approx(3.5 * source, rel=1e-9, abs=0)


def test_gate_ratio_is_averaged_in_power():
    # a gate ratio of 1 + cos(2 theta) / 2 times GATE_RATIO: mean 1, mean square 9/8, peak 3/2
    gain = TRANSCONDUCTANCE * TRANSIMPEDANCE / 2
    phases = synthetic_phases(16, math.cos, {}, lambda angle: {"rl": 20e-9},
                              gate_ratio=lambda angle: GATE_RATIO * (1 + math.cos(2 * angle) / 2))
    figures = noise.dsb_noise_estimate(phases, gain, TEMPERATURE)
    source = 2 * 4 * measure.BOLTZMANN * (TEMPERATURE + 273.15) * 50 * 9 / 8 * (GATE_RATIO * gain) ** 2
    assert figures["noise_gate_ratio"] == pytest.approx(GATE_RATIO * math.sqrt(9 / 8), rel=1e-9, abs=0)
    assert figures["noise_source_at_if_nv"] == pytest.approx(math.sqrt(source) * 1e9, rel=1e-9, abs=0)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(1 + 20e-9 ** 2 / source), abs=1e-9)


def turning(angle):
    """A steering whose phase turns by pi through the crossing, where its magnitude dips to
    half. Its fundamental is 1/2 and its mean square 5/8, so the harmonic ratio is 5/4."""
    return complex(0.6, -0.8) * complex(math.cos(angle), 0.5 * math.sin(angle))


def test_steering_that_turns_through_the_crossing():
    phases = synthetic_phases(16, turning, {"gm": 4.0}, quiet)
    mean_square, fundamental = noise.switching_moments(phases)
    scale = GATE_RATIO * TRANSCONDUCTANCE
    assert mean_square == pytest.approx(5 / 8 * scale ** 2, rel=1e-12, abs=0)
    assert fundamental == pytest.approx(scale / 2, rel=1e-12, abs=0)

    gain = TRANSCONDUCTANCE * TRANSIMPEDANCE / 2
    figures = noise.dsb_noise_estimate(phases, gain, TEMPERATURE)
    source = measure.dsb_source_noise_at_if(GATE_RATIO, gain, TEMPERATURE)
    assert figures["noise_harmonic_ratio"] == pytest.approx(5 / 4, rel=1e-12, abs=0)
    assert figures["noise_share_gm"] * own_power(figures) == pytest.approx(5 / 4 * 4 * source, rel=1e-9, abs=0)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(5 / 4 + 5), abs=1e-9)


# Quad

def test_quad_element_keeps_its_mean_at_the_if_and_folds_its_variance():
    # One element: its current at the ports is a pulse 4 cos^4(theta / 2) at the positive
    # peak, in units of the source's at the gm drains, which averages 3/2 with a mean square
    # of 16 (35/128). Its density at the output is a bump at the crossing averaging 15 nV.
    # The steering's fundamental is 1/2, so a current power P at the ports reaches the IF as
    # 2 P times the source's noise there.
    def quad(angle):
        return {"xcore.x0": (4 * math.cos(angle / 2) ** 4, 30e-9 * math.sin(angle) ** 2)}

    def impedance(angle):
        return PORT_IMPEDANCE * (1 - 0.5 * math.sin(angle) ** 4)

    gain = TRANSCONDUCTANCE * TRANSIMPEDANCE / 2
    phases = synthetic_phases(16, turning, {"gm": 4.0}, quiet, impedance, quad)
    figures = noise.converged_estimate(phases, gain, TEMPERATURE)
    source = measure.dsb_source_noise_at_if(GATE_RATIO, gain, TEMPERATURE)

    gm = 5 / 4 * 4 * source
    at_if = 15e-9 ** 2
    folded = 2 * (16 * 35 / 128 - 1.5 ** 2) * source
    whole = 2 * 16 * 35 / 128 * source
    circuit = gm + at_if + folded + 1e-15 ** 2
    assert folded == pytest.approx(4.25 * source, rel=1e-12, abs=0)
    assert own_power(figures) == pytest.approx(circuit, rel=1e-9, abs=0)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(5 / 4 + circuit / source), abs=1e-9)
    assert figures["nf_dsb_bound_db"] == pytest.approx(
        10 * math.log10(5 / 4 + (circuit - folded + whole) / source), abs=1e-9)
    assert figures["noise_share_quad_if"] == pytest.approx(at_if / circuit, rel=1e-9, abs=0)
    assert figures["noise_share_quad_folded"] == pytest.approx(folded / circuit, rel=1e-9, abs=0)
    assert figures["noise_share_quad"] == pytest.approx((at_if + folded) / circuit, rel=1e-9, abs=0)
    assert sum(figures[f"noise_share_{block}"] for block in noise.BLOCKS) == pytest.approx(1.0, rel=1e-12, abs=0)
    # every term is a cosine series of degree 4 or less, exact on 8 steps too
    assert figures["nf_dsb_half_steps_db"] == pytest.approx(figures["nf_dsb_db"], abs=1e-9)


def pulses(current, density):
    """Two quad elements on five phases, one with its current at the ports at theta = 0 and
    its density at the output at pi/4, the other at pi and 3 pi/4."""
    def quad(angle):
        index = round(4 * angle / math.pi)
        return {"xcore.x0": (current if index == 0 else 0.0, density if index == 1 else 0.0),
                "xcore.x21": (current if index == 4 else 0.0, density if index == 3 else 0.0)}
    return quad


def test_quad_elements_count_one_by_one():
    # Trapezoid weights 1/8, 1/4, 1/4, 1/4 and 1/8. Each element's current averages 2/8 with
    # a mean square of 4/8, its density 30/4 nV. Added in power first, the two would give a
    # current of mean 2/4 and mean square 4/4, and a density of 30/2 nV.
    gain = TRANSCONDUCTANCE * TRANSIMPEDANCE / 2
    phases = synthetic_phases(4, math.cos, {}, quiet, quad=pulses(2.0, 30e-9))
    figures = noise.dsb_noise_estimate(phases, gain, TEMPERATURE)
    source = measure.dsb_source_noise_at_if(GATE_RATIO, gain, TEMPERATURE)

    at_if = 2 * (30e-9 / 4) ** 2
    folded = 2 * 2 * (4 / 8 - (2 / 8) ** 2) * source
    whole = 2 * 2 * 4 / 8 * source
    circuit = at_if + folded + 1e-15 ** 2
    assert figures["noise_harmonic_ratio"] == pytest.approx(1.0, rel=1e-12, abs=0)
    assert figures["noise_share_quad_if"] * own_power(figures) == pytest.approx(at_if, rel=1e-9, abs=0)
    assert figures["noise_share_quad_folded"] * own_power(figures) == pytest.approx(folded, rel=1e-9, abs=0)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(1 + circuit / source), abs=1e-9)
    assert figures["nf_dsb_bound_db"] == pytest.approx(
        10 * math.log10(1 + (circuit - folded + whole) / source), abs=1e-9)


# Assembly

def steady_noise(load):
    """A steady load and buffer noise, in V/rtHz."""
    return lambda angle: {"rl": load, "buffer": 2 * load}


def crossing_quad(at_crossing):
    """One quad element whose density at the output peaks at the crossing, with no current
    at the ports at the RF."""
    return lambda angle: {"xcore.x0": (0.0, at_crossing * math.sin(angle) ** 2)}


@pytest.mark.parametrize("gm, rs", [(6.0, 1.5), (1.5, 6.0)])
def test_rf_blocks_keep_their_own_shares(gm, rs):
    gain = TRANSCONDUCTANCE * TRANSIMPEDANCE / 2
    phases = synthetic_phases(16, math.cos, {"gm": gm, "rs": rs, "gate_feed": 0.5}, steady_noise(10e-9),
                              quad=crossing_quad(40e-9))
    figures = noise.dsb_noise_estimate(phases, gain, TEMPERATURE)
    source = measure.dsb_source_noise_at_if(GATE_RATIO, gain, TEMPERATURE)
    # sin^2 averages to 1/2 over the period
    if_power = (40e-9 / 2) ** 2 + 10e-9 ** 2 + 20e-9 ** 2
    circuit = (gm + rs + 0.5) * source + if_power
    assert own_power(figures) == pytest.approx(circuit, rel=1e-9, abs=0)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(1 + circuit / source), abs=1e-9)
    assert figures["noise_share_gm"] == pytest.approx(gm * source / circuit, rel=1e-9, abs=0)
    assert figures["noise_share_rs"] == pytest.approx(rs * source / circuit, rel=1e-9, abs=0)
    assert figures["noise_share_quad"] == pytest.approx((40e-9 / 2) ** 2 / circuit, rel=1e-9, abs=0)
    assert sum(figures[f"noise_share_{block}"] for block in noise.BLOCKS) == pytest.approx(1.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("peak, crossing", [(30e-9, 5e-9), (5e-9, 30e-9)])
def test_if_noise_is_weighted_by_phase(peak, crossing):
    # the end phases weigh half as much as the middle ones
    def load(angle):
        return {"rl": peak if abs(math.cos(angle)) > 0.99 else crossing if abs(math.cos(angle)) < 0.01 else 0.0}

    phases = synthetic_phases(4, math.cos, {"gm": 1.0}, load)
    figures = noise.dsb_noise_estimate(phases, 1.0, TEMPERATURE)
    expected = (0.5 * peak ** 2 + crossing ** 2 + 0.5 * peak ** 2) / 4
    assert figures["noise_share_rl"] * own_power(figures) == pytest.approx(expected, rel=1e-9, abs=0)


def test_gain_in_decibels_is_not_a_linear_gain():
    phases = synthetic_phases(16, math.cos, {"gm": 4.0}, steady_noise(10e-9), quad=crossing_quad(40e-9))
    linear = noise.dsb_noise_estimate(phases, 10 ** (6.0 / 20), TEMPERATURE)["nf_dsb_db"]
    decibels = noise.dsb_noise_estimate(phases, 6.0, TEMPERATURE)["nf_dsb_db"]
    assert abs(linear - decibels) > 1.0


def test_half_steps_agree_for_a_smooth_quad():
    phases = synthetic_phases(16, lambda angle: math.tanh(3 * math.cos(angle)), {"gm": 4.0}, steady_noise(10e-9),
                              quad=crossing_quad(40e-9))
    figures = noise.converged_estimate(phases, 3.0, TEMPERATURE)
    assert figures["nf_dsb_half_steps_db"] == pytest.approx(figures["nf_dsb_db"], abs=0.02)
    with pytest.raises(MeasurementError, match="even"):
        noise.converged_estimate(phases[:-1], 3.0, TEMPERATURE)


@pytest.mark.parametrize("gain, own", [(1.5, 4e-9), (3.0, 1e-9)])
def test_buffer_scales_only_the_core_at_the_if(gain, own):
    phases = synthetic_phases(4, math.cos, {"gm": 4.0}, steady_noise(10e-9), quad=pulses(2.0, 30e-9))
    carried = noise.through_buffer(phases, gain, own)
    for before, after in zip(phases, carried):
        assert after.at_rf == before.at_rf
        assert after.quad_at_rf == before.quad_at_rf
        assert after.quad_at_if == pytest.approx(
            {element: gain * value for element, value in before.quad_at_if.items()}, rel=1e-9, abs=0)
        assert after.at_if["rl"] == pytest.approx(gain * before.at_if["rl"], rel=1e-9, abs=0)
        assert after.at_if["buffer"] == pytest.approx(math.hypot(gain * before.at_if["buffer"], own), rel=1e-9, abs=0)


# Bad inputs

def test_bad_phases():
    phases = synthetic_phases(8, math.cos, {"gm": 1.0}, quiet)
    with pytest.raises(MeasurementError, match="expected"):
        noise.dsb_noise_estimate(phases[::-1], 2.0, TEMPERATURE)
    with pytest.raises(MeasurementError, match="at least 3"):
        noise.dsb_noise_estimate(phases[:2], 2.0, TEMPERATURE)
    with pytest.raises(MeasurementError, match="expected"):
        noise.dsb_noise_estimate(phases[:4] + phases[5:], 2.0, TEMPERATURE)
    without_rs = [replace(phase, at_rf={key: value for key, value in phase.at_rf.items() if key != "rs"})
                  for phase in phases]
    with pytest.raises(MeasurementError, match="no rs"):
        noise.dsb_noise_estimate(without_rs, 2.0, TEMPERATURE)
    with pytest.raises(MeasurementError, match="does not convert"):
        noise.dsb_noise_estimate(synthetic_phases(8, lambda angle: 0.0, {}, quiet), 2.0, TEMPERATURE)
    for gain in (0.0, -2.0, math.nan):
        with pytest.raises(MeasurementError, match="conversion gain"):
            noise.dsb_noise_estimate(phases, gain, TEMPERATURE)
    nan_load = synthetic_phases(8, math.cos, {"gm": 1.0}, lambda angle: {"rl": math.nan})
    with pytest.raises(MeasurementError, match="rl"):
        noise.dsb_noise_estimate(nan_load, 2.0, TEMPERATURE)


def drop(densities, element):
    return {key: value for key, value in densities.items() if key != element}


@pytest.mark.parametrize("edit, message", [
    (lambda phase: replace(phase, quad_at_rf={}, quad_at_if={}), "no quad elements"),
    (lambda phase: replace(phase, quad_at_rf=drop(phase.quad_at_rf, "xcore.x21")), "differ .*xcore.x21"),
    (lambda phase: replace(phase, quad_at_if={**phase.quad_at_if, "xcore.x3": 1e-9}), "differ .*xcore.x3"),
    (lambda phase: replace(phase, quad_at_if={**phase.quad_at_if, "xcore.x0": -1e-9}), "xcore.x0 at the IF is -"),
    (lambda phase: replace(phase, quad_at_rf={**phase.quad_at_rf, "xcore.x21": math.nan}), "x21 at the RF is nan"),
    (lambda phase: replace(phase, quad_at_if={**phase.quad_at_if, "xcore.x21": math.inf}), "x21 at the IF is inf"),
])
@pytest.mark.parametrize("edited", [(0,), (2,), range(5)])
def test_missing_or_garbled_quad_fails(edit, message, edited):
    phases = synthetic_phases(4, math.cos, {"gm": 1.0}, quiet, quad=pulses(2.0, 30e-9))
    phases = [edit(phase) if index in edited else phase for index, phase in enumerate(phases)]
    if message == "no quad elements" and 0 not in edited:
        message = "phase 2: the quad elements of the RF run differ"
    with pytest.raises(MeasurementError, match=message):
        noise.dsb_noise_estimate(phases, 2.0, TEMPERATURE)
    with pytest.raises(MeasurementError, match=message):
        noise.through_buffer(phases, 1.5, 1e-9)


# Raw files

GM = "onoise.m.xcore.x5.msky130_fd_pr__nfet_01v8"
QUAD = "onoise.m.xcore.x0.msky130_fd_pr__nfet_01v8"
RS = "onoise_r.xcore.x12.x0.rbody"
RL = "onoise_r.xcore.x33.x0.rbody"
FEED = "onoise_r.xgb.xrg1.rbody"
ELEMENTS = {
    GM: 3e-9, GM + ".id": 2.9e-9, GM + ".1overf": 0.7e-9,
    QUAD: 4e-9, QUAD + ".id": 4e-9,
    RS: 1e-9, RS + "_thermal": 1e-9, RS + "_1overf": 0.0,
    RL: 2e-9, RL + "_thermal": 2e-9,
    FEED: 0.5e-9, FEED + "_thermal": 0.5e-9,
    "onoise.m.xgb.xmg.msky130_fd_pr__nfet_01v8": 0.1e-9,
    "onoise.m.xib.xm1.msky130_fd_pr__nfet_01v8": 2.5e-9,
    "onoise.m.xbm.xmn1.msky130_fd_pr__nfet_01v8": 0.2e-9,
    "onoise_rsrcp": 0.8e-9, "onoise_rsrcn": 0.6e-9,
    "onoise_rload": 0.3e-9,
}


def test_spectrum_totals(tmp_path, write_noise_raw):
    path = write_noise_raw(tmp_path / "noise.raw", 2.5e9, ELEMENTS)
    totals = noise.element_totals(noise.read_spectrum(path, 2.5e9))
    assert totals == pytest.approx({
        "xcore.x5.msky130_fd_pr__nfet_01v8": 3e-9, "xcore.x0.msky130_fd_pr__nfet_01v8": 4e-9,
        "xcore.x12.x0.rbody": 1e-9, "xcore.x33.x0.rbody": 2e-9, "xgb.xrg1.rbody": 0.5e-9,
        "xgb.xmg.msky130_fd_pr__nfet_01v8": 0.1e-9, "xib.xm1.msky130_fd_pr__nfet_01v8": 2.5e-9,
        "xbm.xmn1.msky130_fd_pr__nfet_01v8": 0.2e-9, "rsrcp": 0.8e-9, "rsrcn": 0.6e-9, "rload": 0.3e-9,
    }, rel=1e-9, abs=0)


def test_blocks_by_nets(tmp_path, cases, write_noise_raw):
    blocks = noise.device_blocks(netlist.read_netlist(cases / "noise_cells.spice"))
    assert {path for path, block in blocks.items() if block == "gm"} == \
        {"xcore.x5", "xcore.x10", "xcore.x11", "xcore.x20"}
    assert {path for path, block in blocks.items() if block == "quad"} == \
        {"xcore.x0", "xcore.x22", "xcore.x3", "xcore.x21"}
    assert {path for path, block in blocks.items() if block == "rs"} == {"xcore.x12", "xcore.x32"}
    assert {path for path, block in blocks.items() if block == "rl"} == {"xcore.x33", "xcore.x83"}
    assert {path for path, block in blocks.items() if block == "gate_feed"} == \
        {"xgb.xrg1", "xgb.xrg2", "xgb.xci1", "xgb.xci2"}
    assert blocks["xcore.x9"] == "other" and blocks["xgb.xmg"] == "bias"

    path = write_noise_raw(tmp_path / "noise.raw", 1e8, ELEMENTS)
    densities = noise.block_densities(noise.element_totals(noise.read_spectrum(path, 1e8)), blocks)
    assert densities == pytest.approx({
        "gm": 3e-9, "quad": 4e-9, "rs": 1e-9, "bleed": 0.0, "rl": 2e-9, "gate_feed": 0.5e-9, "buffer": 2.5e-9,
        "bias": math.hypot(0.1e-9, 0.2e-9), "source": 1e-9, "other": 0.3e-9,
    }, rel=1e-9, abs=0)


def test_device_outside_the_netlist_fails(tmp_path, cases, write_noise_raw):
    blocks = noise.device_blocks(netlist.read_netlist(cases / "noise_cells.spice"))
    elements = {**ELEMENTS, "onoise.m.xcore.x99.msky130_fd_pr__nfet_01v8": 1e-9}
    path = write_noise_raw(tmp_path / "noise.raw", 1e8, elements)
    with pytest.raises(MeasurementError, match="xcore.x99"):
        noise.block_densities(noise.element_totals(noise.read_spectrum(path, 1e8)), blocks)


# the fixture's core with a bleed: two PMOS on bleed_gate into the quad sources, each on R_B from vdd
BLEED_LINES = (
    "X40 drain_p bleed_gate xbl_src_p vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15",
    "X41 drain_n bleed_gate xbl_src_n vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15",
    "X42 vdd xbl_src_p vdd sky130_fd_pr__res_high_po_1p41 l=23.1",
    "X43 vdd xbl_src_n vdd sky130_fd_pr__res_high_po_1p41 l=23.1",
)


def with_bleed(text, lines=BLEED_LINES):
    text = text.replace(".subckt mixer_core gate_p gate_n lo_p lo_n if_p if_n vdd vss",
                        ".subckt mixer_core gate_p gate_n lo_p lo_n if_p if_n bleed_gate vdd vss")
    return text.replace(".ends mixer_core", "\n".join((*lines, ".ends mixer_core")))


def test_bleed_by_nets(cases):
    blocks = noise.device_blocks(netlist.read_subcircuits(with_bleed((cases / "noise_cells.spice").read_text())))
    assert {path for path, block in blocks.items() if block == "bleed"} == \
        {"xcore.x40", "xcore.x41", "xcore.x42", "xcore.x43"}
    # R_L, also on vdd, stays R_L
    assert {path for path, block in blocks.items() if block == "rl"} == {"xcore.x33", "xcore.x83"}
    assert "bleed" in noise.RF_BLOCKS


@pytest.mark.parametrize("kept", [(), BLEED_LINES[:1], BLEED_LINES[:2]])
def test_bleed_port_without_its_devices_fails(cases, kept):
    text = with_bleed((cases / "noise_cells.spice").read_text(), kept)
    with pytest.raises(MeasurementError, match="bleed"):
        noise.device_blocks(netlist.read_subcircuits(text))


def test_netlist_without_load_resistors_fails(tmp_path, cases):
    text = (cases / "noise_cells.spice").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith(("X33 ", "X83 ")))
    with pytest.raises(MeasurementError, match="rl"):
        noise.device_blocks(netlist.read_subcircuits(cut))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Values:", "Numbers:"), "no Values"),
    (lambda text: text.replace("Noise Spectral Density Curves", "AC Analysis"), "plot"),
    (lambda text: text.replace("No. Variables: 21", "No. Variables: 22"), "for 22 variables"),
    (lambda text: text.replace("\t1.000000000000000e-09\n", "\tnan\n", 1), "non-finite"),
    (lambda text: text.replace("\t2.900000000000000e-09", "\t2.9e-09 x"), "non-numeric"),
    (lambda text: text.replace(GM + ".id\tvoltage-density", GM + ".id"), "garbled"),
    (lambda text: text.replace(f"\t{3e-9:.15e}", f"\t{6e-9:.15e}", 1), "add up"),
])
def test_garbled_spectrum_fails(tmp_path, write_noise_raw, edit, message):
    path = write_noise_raw(tmp_path / "noise.raw", 2.5e9, ELEMENTS)
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasurementError, match=message):
        noise.element_totals(noise.read_spectrum(path, 2.5e9))


def test_spectrum_at_the_wrong_frequency_or_missing_fails(tmp_path, write_noise_raw):
    path = write_noise_raw(tmp_path / "noise.raw", 1e8, ELEMENTS)
    with pytest.raises(MeasurementError, match="expected 2.5e"):
        noise.read_spectrum(path, 2.5e9)
    with pytest.raises(MeasurementError, match="no such file"):
        noise.read_spectrum(tmp_path / "absent.raw", 2.5e9)


def write_held_run(folder, write_noise_raw, steps=2):
    lines = [f"phase_steps {steps}"]
    for index in range(steps + 1):
        lines += [f"theta_{index} {math.pi * index / steps:.6g}", f"temperature_{index} 27", f"gate_ratio_{index} 0.9",
                  f"open_re_{index} 0.2", f"open_im_{index} 0.3", f"port_re_{index} 40", f"port_im_{index} -250"]
        write_noise_raw(folder / f"noise_rf_{index}.raw", 2.5e9, ELEMENTS)
        write_noise_raw(folder / f"noise_if_{index}.raw", 1e8, ELEMENTS)
    (folder / "noise_levels.txt").write_text("\n".join(lines) + "\n")
    return measure.read_levels(folder / "noise_levels.txt")


def test_held_phases_keep_the_quad_by_element(tmp_path, cases, write_noise_raw):
    blocks = noise.device_blocks(netlist.read_netlist(cases / "noise_cells.spice"))
    levels = write_held_run(tmp_path, write_noise_raw)
    phases = noise.read_phases(tmp_path, levels, blocks, 2.5e9, 1e8)
    quad = {"xcore.x0.msky130_fd_pr__nfet_01v8": 4e-9}
    for phase in phases:
        assert phase.quad_at_rf == pytest.approx(quad, rel=1e-9, abs=0)
        assert phase.quad_at_if == pytest.approx(quad, rel=1e-9, abs=0)
        assert "quad" not in phase.at_if and "quad" not in phase.at_rf
        assert phase.at_rf["gm"] == pytest.approx(3e-9, rel=1e-9, abs=0)
        assert phase.at_if["rl"] == pytest.approx(2e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("runs, message", [(["noise_rf_1.raw"], "phase 1: the quad elements of the RF run differ"),
                                           (["noise_if_2.raw"], "phase 2: the quad elements of the IF run differ"),
                                           (["noise_rf_0.raw", "noise_if_0.raw", "noise_rf_1.raw", "noise_if_1.raw",
                                             "noise_rf_2.raw", "noise_if_2.raw"], "no quad elements")])
def test_held_run_without_quad_elements_fails(tmp_path, cases, write_noise_raw, runs, message):
    blocks = noise.device_blocks(netlist.read_netlist(cases / "noise_cells.spice"))
    levels = write_held_run(tmp_path, write_noise_raw)
    without_quad = {name: value for name, value in ELEMENTS.items() if not name.startswith(QUAD)}
    for run in runs:
        write_noise_raw(tmp_path / run, 2.5e9 if "_rf_" in run else 1e8, without_quad)
    with pytest.raises(MeasurementError, match=message):
        noise.read_phases(tmp_path, levels, blocks, 2.5e9, 1e8)
