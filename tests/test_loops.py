import math

import numpy as np
import pytest

from rhizo import loops, measure

COLUMNS = ("frequency", "drive_re", "drive_im", "receive_re", "receive_im", "into_receive_re", "into_receive_im")


def probe_answers(transconductance, receive_admittance, drive_admittance):
    """Probe readings of a one-node loop split at its node: a transconductance sensing the
    receiving side and sinking current from the driving side, each side with its admittance."""
    # voltage injection of 1 V from the driving to the receiving side
    receive_v = drive_admittance / (transconductance + drive_admittance + receive_admittance)
    drive_v = receive_v - 1
    # current injection of 1 A into the driving side, sides joined
    node_v = 1 / (transconductance + drive_admittance + receive_admittance)
    into_receive_i = receive_admittance * node_v
    return drive_v, receive_v, into_receive_i


# Tian probe arithmetic

@pytest.mark.parametrize("transconductance", [2e-3, 1e-4])
def test_loop_gain_of_known_circuit(transconductance):
    receive_admittance = 1e-5 + 2j * np.pi * 1e6 * 1e-12
    drive_admittance = 3e-5 + 2j * np.pi * 1e6 * 5e-13
    drive_v, receive_v, into_receive_i = probe_answers(transconductance, receive_admittance, drive_admittance)
    gain = loops.tian_loop_gain(drive_v, receive_v, into_receive_i)
    assert gain == pytest.approx(transconductance / (receive_admittance + drive_admittance), rel=1e-9)


def test_loop_gain_sign_of_positive_loop():
    drive_v, receive_v, into_receive_i = probe_answers(-1e-5, 3e-5, 1e-5)
    gain = loops.tian_loop_gain(drive_v, receive_v, into_receive_i)
    assert gain == pytest.approx(-0.25)


# Phase margin

def two_pole(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(dc_gain, first, second):
    # |T| = 1 solved for f^2, then the phase of two poles
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


@pytest.mark.parametrize("second", [1e6, 3e5])
def test_phase_margin_of_two_poles(second):
    frequency = np.logspace(0, 10, 501)
    margin = loops.phase_margin_deg(frequency, two_pole(frequency, 1e4, 100, second))
    assert margin == pytest.approx(two_pole_margin(1e4, 100, second), abs=0.2)


def test_phase_margin_where_gain_stays_below_one():
    frequency = np.logspace(0, 10, 101)
    assert loops.phase_margin_deg(frequency, two_pole(frequency, 0.8, 100, 1e6)) == 180


def test_phase_margin_of_positive_loop_fails():
    frequency = np.logspace(0, 10, 101)
    with pytest.raises(measure.MeasurementError):
        loops.phase_margin_deg(frequency, -two_pole(frequency, 1e4, 100, 1e6))


@pytest.mark.parametrize("phases", [
    (0, -40, -60, -90, -140, -160),
    (0, -140, -160, -100, -60, -40),
])
def test_least_margin_of_two_crossings(phases):
    # crossings between points 1-2 and 4-5, half way in dB
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    level_db = np.array([20.0, 10.0, -10.0, 10.0, 10.0, -10.0])
    gain = 10 ** (level_db / 20) * np.exp(1j * np.radians(phases))
    first = 180 + (phases[1] + phases[2]) / 2
    second = 180 + (phases[4] + phases[5]) / 2
    assert sorted((first, second)) == [30, 130]
    assert loops.phase_margin_deg(frequency, gain) == pytest.approx(30)


def test_phase_margin_needs_rising_frequencies():
    with pytest.raises(measure.MeasurementError):
        loops.phase_margin_deg([1.0, 1.0, 2.0], [10, 5, 0.5])


# Positive loop

@pytest.mark.parametrize("gain, peak", [
    ([-0.5, -0.7 + 0.1j, -0.2j], abs(-0.7 + 0.1j)),
    ([-0.8, -0.7 + 0.1j, -0.2j], 0.8),
])
def test_positive_peak_both_orders(gain, peak):
    assert loops.positive_peak_gain(gain) == pytest.approx(peak)


def test_positive_peak_of_negative_loop_fails():
    with pytest.raises(measure.MeasurementError):
        loops.positive_peak_gain([0.5, 0.4])


# Netlist surgery

CELL = """* a cell
.subckt ref vdd vss out
xm1 vb vr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 vp vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmp vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
.ends ref
"""


def test_probed_copy_moves_one_terminal():
    loop = loops.Loop(name="ref", cell="ref", device="xm2", terminal="d", terminal_drives=True,
                      kind="negative", core_device="xmp")
    lines, ports, model = loops.probed_subcircuit(CELL, loop, "ref_probed")
    assert lines[0] == ".subckt ref_probed vdd vss out probe_net probe_terminal"
    assert lines[2].startswith("xm2 probe_terminal vb vss vss ")
    assert "vprobe_join vp probe_net 0" in lines
    assert ports == ["vdd", "vss", "out"]
    assert model == "sky130_fd_pr__pfet_01v8"
    assert lines[1].endswith("ps=4.58")


def test_deck_feeds_each_port_as_given():
    loop = loops.Loop(name="ref", cell="ref", device="xm2", terminal="d", terminal_drives=True,
                      kind="negative", core_device="xmp", port_currents={"out": 70e-6})
    deck = loops.probe_deck("header.spice", CELL, loop).splitlines()
    assert "ixv_out vdd xv_out 7e-05" in deck
    assert "ixi_out vdd xi_out 7e-05" in deck
    loaded = loops.Loop(name="ref", cell="ref", device="xm2", terminal="d", terminal_drives=True,
                        kind="negative", core_device="xmp", port_capacitances={"out": 1e-13})
    assert "cxv_out xv_out 0 1e-13" in loops.probe_deck("header.spice", CELL, loaded).splitlines()
    unfed = loops.Loop(name="ref", cell="ref", device="xm2", terminal="d", terminal_drives=True,
                       kind="negative", core_device="xmp")
    with pytest.raises(measure.MeasurementError):
        loops.probe_deck("header.spice", CELL, unfed)


def test_probed_copy_of_missing_device_fails():
    loop = loops.Loop(name="ref", cell="ref", device="xm9", terminal="g", terminal_drives=False,
                      kind="negative", core_device="xmp")
    with pytest.raises(measure.MeasurementError):
        loops.probed_subcircuit(CELL, loop, "ref_probed")


def test_probed_copy_of_missing_cell_fails():
    loop = loops.Loop(name="other", cell="other", device="xm1", terminal="g", terminal_drives=False,
                      kind="negative", core_device="xmp")
    with pytest.raises(measure.MeasurementError):
        loops.probed_subcircuit(CELL, loop, "other_probed")


# Files from ngspice

def by_name(name):
    return next(loop for loop in loops.LOOPS if loop.name == name)


def test_figures_of_stored_runs(cases):
    # tt run of the first cut, thinned to 10 points a decade
    figures = loops.loop_figures(cases, by_name("threshold_reference"), prefix="loops_")
    assert figures["phase_margin_deg"] == pytest.approx(62.2, abs=1.0)
    figures = loops.loop_figures(cases, by_name("beta_multiplier"), prefix="loops_")
    assert figures["positive_gain"] == pytest.approx(0.570, abs=0.01)


def test_missing_table_fails(tmp_path, cases):
    (tmp_path / "loops_threshold_reference_op.txt").write_text((cases / "loops_threshold_reference_op.txt").read_text())
    with pytest.raises(measure.MeasurementError):
        loops.loop_figures(tmp_path, by_name("threshold_reference"), prefix="loops_")


def test_garbled_table_fails(tmp_path, cases):
    for kind in ("op", "ac"):
        name = f"loops_threshold_reference_{kind}.txt"
        (tmp_path / name).write_text((cases / name).read_text())
    table = tmp_path / "loops_threshold_reference_ac.txt"
    lines = table.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        loops.loop_figures(tmp_path, by_name("threshold_reference"), prefix="loops_")


def test_block_not_running_fails(tmp_path, cases):
    name = "loops_threshold_reference_ac.txt"
    (tmp_path / name).write_text((cases / name).read_text())
    (tmp_path / "loops_threshold_reference_op.txt").write_text("core_v 1e-12\ncore_i 1e-12\n")
    with pytest.raises(measure.MeasurementError):
        loops.loop_figures(tmp_path, by_name("threshold_reference"), prefix="loops_")


def test_main_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loops.main() == 1
