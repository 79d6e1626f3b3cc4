import math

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


def synthetic_phases(steps, steering, rf_ratios, if_noise, impedance=lambda angle: PORT_IMPEDANCE):
    """Held phases of a mixer whose gm drains carry the source's noise current and each RF
    block's at rf_ratios times its power (a number, or a function of the angle), steered to
    the IF ports by steering(angle).
    if_noise(angle) gives the IF blocks' densities at the output."""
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
        phases.append(noise.HeldPhase(angle, GATE_RATIO, GATE_RATIO * TRANSCONDUCTANCE * steering(angle) * port,
                                      port, at_rf, at_if))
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


# Assembly

def crossing_noise(quad_at_crossing, load):
    """Quad noise that peaks at the crossing and a steady load noise, in V/rtHz."""
    return lambda angle: {"quad": quad_at_crossing * math.sin(angle) ** 2, "rl": load, "buffer": 2 * load}


@pytest.mark.parametrize("gm, rs", [(6.0, 1.5), (1.5, 6.0)])
def test_rf_blocks_keep_their_own_shares(gm, rs):
    gain = TRANSCONDUCTANCE * TRANSIMPEDANCE / 2
    phases = synthetic_phases(16, math.cos, {"gm": gm, "rs": rs, "gate_feed": 0.5}, crossing_noise(40e-9, 10e-9))
    figures = noise.dsb_noise_estimate(phases, gain, TEMPERATURE)
    source = measure.dsb_source_noise_at_if(GATE_RATIO, gain, TEMPERATURE)
    # sin^4 averages to 3/8 over the period
    if_power = 3 / 8 * 40e-9 ** 2 + 10e-9 ** 2 + 20e-9 ** 2
    circuit = (gm + rs + 0.5) * source + if_power
    assert own_power(figures) == pytest.approx(circuit, rel=1e-9, abs=0)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(1 + circuit / source), abs=1e-9)
    assert figures["noise_share_gm"] == pytest.approx(gm * source / circuit, rel=1e-9, abs=0)
    assert figures["noise_share_rs"] == pytest.approx(rs * source / circuit, rel=1e-9, abs=0)
    assert figures["noise_share_quad"] == pytest.approx(3 / 8 * 40e-9 ** 2 / circuit, rel=1e-9, abs=0)
    assert sum(figures[f"noise_share_{block}"] for block in noise.BLOCKS) == pytest.approx(1.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("peak, crossing", [(30e-9, 5e-9), (5e-9, 30e-9)])
def test_if_noise_is_weighted_by_phase(peak, crossing):
    # the end phases weigh half as much as the middle ones
    def quad(angle):
        return {"quad": peak if abs(math.cos(angle)) > 0.99 else crossing if abs(math.cos(angle)) < 0.01 else 0.0}

    phases = synthetic_phases(4, math.cos, {"gm": 1.0}, quad)
    figures = noise.dsb_noise_estimate(phases, 1.0, TEMPERATURE)
    expected = (0.5 * peak ** 2 + crossing ** 2 + 0.5 * peak ** 2) / 4
    assert figures["noise_share_quad"] * own_power(figures) == pytest.approx(expected, rel=1e-9, abs=0)


def test_gain_in_decibels_is_not_a_linear_gain():
    phases = synthetic_phases(16, math.cos, {"gm": 4.0}, crossing_noise(40e-9, 10e-9))
    linear = noise.dsb_noise_estimate(phases, 10 ** (6.0 / 20), TEMPERATURE)["nf_dsb_db"]
    decibels = noise.dsb_noise_estimate(phases, 6.0, TEMPERATURE)["nf_dsb_db"]
    assert abs(linear - decibels) > 1.0


def test_half_steps_agree_for_a_smooth_quad():
    phases = synthetic_phases(16, lambda angle: math.tanh(3 * math.cos(angle)), {"gm": 4.0},
                              crossing_noise(40e-9, 10e-9))
    figures = noise.converged_estimate(phases, 3.0, TEMPERATURE)
    assert figures["nf_dsb_half_steps_db"] == pytest.approx(figures["nf_dsb_db"], abs=0.02)
    with pytest.raises(MeasurementError, match="even"):
        noise.converged_estimate(phases[:-1], 3.0, TEMPERATURE)


@pytest.mark.parametrize("gain, own", [(1.5, 4e-9), (3.0, 1e-9)])
def test_buffer_scales_only_the_core_at_the_if(gain, own):
    phases = synthetic_phases(4, math.cos, {"gm": 4.0}, crossing_noise(40e-9, 10e-9))
    carried = noise.through_buffer(phases, gain, own)
    for before, after in zip(phases, carried):
        assert after.at_rf == before.at_rf
        assert after.at_if["quad"] == pytest.approx(gain * before.at_if["quad"], rel=1e-9, abs=0)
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
    without_rs = [noise.HeldPhase(phase.angle, phase.gate_ratio, phase.source_open, phase.port_impedance,
                                  {key: value for key, value in phase.at_rf.items() if key != "rs"}, phase.at_if)
                  for phase in phases]
    with pytest.raises(MeasurementError, match="no rs"):
        noise.dsb_noise_estimate(without_rs, 2.0, TEMPERATURE)
    with pytest.raises(MeasurementError, match="does not convert"):
        noise.dsb_noise_estimate(synthetic_phases(8, lambda angle: 0.0, {}, quiet), 2.0, TEMPERATURE)
    for gain in (0.0, -2.0, math.nan):
        with pytest.raises(MeasurementError, match="conversion gain"):
            noise.dsb_noise_estimate(phases, gain, TEMPERATURE)
    nan_quad = synthetic_phases(8, math.cos, {"gm": 1.0}, lambda angle: {"quad": math.nan})
    with pytest.raises(MeasurementError, match="quad"):
        noise.dsb_noise_estimate(nan_quad, 2.0, TEMPERATURE)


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
        "gm": 3e-9, "quad": 4e-9, "rs": 1e-9, "rl": 2e-9, "gate_feed": 0.5e-9, "buffer": 2.5e-9,
        "bias": math.hypot(0.1e-9, 0.2e-9), "source": 1e-9, "other": 0.3e-9,
    }, rel=1e-9, abs=0)


def test_device_outside_the_netlist_fails(tmp_path, cases, write_noise_raw):
    blocks = noise.device_blocks(netlist.read_netlist(cases / "noise_cells.spice"))
    elements = {**ELEMENTS, "onoise.m.xcore.x99.msky130_fd_pr__nfet_01v8": 1e-9}
    path = write_noise_raw(tmp_path / "noise.raw", 1e8, elements)
    with pytest.raises(MeasurementError, match="xcore.x99"):
        noise.block_densities(noise.element_totals(noise.read_spectrum(path, 1e8)), blocks)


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
