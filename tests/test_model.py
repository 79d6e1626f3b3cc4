import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rhizo import measure, model

ROOT = Path(__file__).resolve().parent.parent
TWO_PI = 2 * np.pi


def write_running(write_wrdata, path, transconductance, gate_amplitude, impedance, commutation):
    """The running deck's columns: the held IF current from a quad whose commutation is given
    as a function of time, and the IF ports' voltage under the injected current."""
    time = np.linspace(0, model.SETTLE + model.WINDOW, 26001)
    gate = gate_amplitude * np.cos(TWO_PI * model.RF_FREQUENCY * time)
    port = 2 * model.IF_CURRENT * abs(impedance) * np.sin(TWO_PI * model.IF_FREQUENCY * time + np.angle(impedance))
    write_wrdata(path, time, {
        "idiff": transconductance * gate * commutation(time),
        "gdiff": gate,
        "ifdiff": port,
    })
    return path


def square_lo(time):
    return np.sign(np.cos(TWO_PI * model.LO_FREQUENCY * time))


# Ideal switching

def test_ideal_switching_gives_two_over_pi_gm_rl(tmp_path, write_wrdata):
    transconductance, load = 4e-3, 1000.0
    path = write_running(write_wrdata, tmp_path / "running.txt", transconductance, 0.01, load, square_lo)
    factor, impedance = model.running_stages(path, transconductance)
    assert factor == pytest.approx(1.0, rel=0.01)
    assert impedance == pytest.approx(load, rel=0.01)

    row = {"gm_ms": transconductance * 1e3, "switching_factor": factor, "if_z_re": impedance.real,
           "if_z_im": impedance.imag, "chain_grounded": 1.0, "chain_ac": 1.0}
    gains = model.stage_gains_db(row)
    expected = 20 * math.log10(2 / math.pi * transconductance * load)
    assert 10 ** ((gains["grounded"] - expected) / 20) == pytest.approx(1.0, rel=0.01)


def test_half_commutation_halves_switching_factor(tmp_path, write_wrdata):
    # a quad that passes current only in one half of the LO period
    path = write_running(write_wrdata, tmp_path / "running.txt", 4e-3, 0.01, 1000.0,
                         lambda time: (square_lo(time) + 1) / 2)
    factor, _ = model.running_stages(path, 4e-3)
    assert factor == pytest.approx(0.5, rel=0.01)


def test_capacitive_port_has_negative_reactance(tmp_path, write_wrdata):
    impedance = 900 * np.exp(-0.35j)
    path = write_running(write_wrdata, tmp_path / "running.txt", 4e-3, 0.01, impedance, square_lo)
    _, measured = model.running_stages(path, 4e-3)
    assert measured.real == pytest.approx(impedance.real, rel=0.01)
    assert measured.imag == pytest.approx(impedance.imag, rel=0.01)
    assert measured.imag < 0


def test_switching_factor_needs_positive_inputs():
    with pytest.raises(measure.MeasurementError):
        model.switching_factor(1e-5, 0.01, 0.0)
    with pytest.raises(measure.MeasurementError):
        model.switching_factor(1e-5, -0.01, 4e-3)


def test_running_file_without_port_column_fails(tmp_path, write_wrdata):
    time = np.linspace(0, 13e-9, 2001)
    write_wrdata(tmp_path / "running.txt", time, {"idiff": np.sin(time), "gdiff": np.cos(time)})
    with pytest.raises(measure.MeasurementError, match="ifdiff"):
        model.running_stages(tmp_path / "running.txt", 4e-3)


# Stage product

def test_stage_product_known_answer():
    row = {"gm_ms": 4.0, "switching_factor": 0.9, "if_z_re": 600.0, "if_z_im": -800.0,
           "chain_grounded": 1.5, "chain_ac": 1.4}
    gains = model.stage_gains_db(row)
    core = 2 / math.pi * 0.9 * 4e-3 * 1000.0
    assert gains["grounded"] == pytest.approx(20 * math.log10(core * 1.5), abs=1e-9)
    assert gains["ac"] == pytest.approx(20 * math.log10(core * 1.4), abs=1e-9)


@pytest.mark.parametrize("values", [
    {"grounded": 9.30, "ac": 8.95},
    {"ac": 8.95, "grounded": 9.30},
])
def test_worst_load_in_either_order(values):
    assert model.worst(values) == ("ac", 8.95)


@pytest.mark.parametrize("values", [{}, {"grounded": 9.3, "ac": math.nan}])
def test_worst_of_nothing_or_nan_fails(values):
    with pytest.raises(measure.MeasurementError):
        model.worst(values)


# Stage table

def test_stage_table_gain_curve(cases):
    table = model.read_stage_table(cases / "model_stage_table.csv")
    curve = model.gain_curve(table, "design")
    assert sorted(curve) == [-40, 27, 85]

    core = 2 / math.pi * 0.9 * 4e-3 * 1000.0
    # the worse load: AC-coupled at -40 and 27 C, grounded at 85 C
    assert curve[-40] == pytest.approx(20 * math.log10(core * 1.3))
    assert curve[27] == pytest.approx(20 * math.log10(core * 1.4))
    assert curve[85] == pytest.approx(20 * math.log10(2 / math.pi * 0.8 * 3e-3 * 1000.0 * 1.4))
    assert model.gain_curve(table, "rising_only")[85] > model.gain_curve(table, "rising_only")[-40]


def test_round_trip_of_stage_table(tmp_path, cases):
    table = model.read_stage_table(cases / "model_stage_table.csv")
    model.write_stage_table(tmp_path / "table.csv", table.values())
    assert model.read_stage_table(tmp_path / "table.csv") == table


def garble(source, target, old, new):
    text = source.read_text()
    assert old in text
    target.write_text(text.replace(old, new, 1))
    return target


@pytest.mark.parametrize("old, new, message", [
    ("gm_ms,", "gm,", "no column gm_ms"),
    ("design,27,71.0", "design,27,seventy", "not a number"),
    ("design,85,79.0,56.0,28.0,3.0,0.8,1000.0,0.0,1.8,1.8,1.4,1.5", "design,85,79.0", "wrong number"),
    ("design,85,", "design,27,", "given twice"),
    ("0.9,600.0", "nan,600.0", "not finite"),
])
def test_garbled_stage_table_fails(tmp_path, cases, old, new, message):
    path = garble(cases / "model_stage_table.csv", tmp_path / "table.csv", old, new)
    with pytest.raises(measure.MeasurementError, match=message):
        model.read_stage_table(path)


def test_missing_or_empty_stage_table_fails(tmp_path, cases):
    with pytest.raises(measure.MeasurementError, match="no stage table"):
        model.read_stage_table(tmp_path / "absent.csv")
    header = (cases / "model_stage_table.csv").read_text().splitlines()[0]
    (tmp_path / "empty.csv").write_text(header + "\n")
    with pytest.raises(measure.MeasurementError, match="no rows"):
        model.read_stage_table(tmp_path / "empty.csv")


def test_gain_curve_needs_two_temperatures(cases):
    table = model.read_stage_table(cases / "model_stage_table.csv")
    with pytest.raises(measure.MeasurementError, match="1 temperatures"):
        model.gain_curve({key: row for key, row in table.items() if key[1] == 85}, "design")


# Bias and weighting

def cell_text():
    return "\n".join((ROOT / "cells" / f"{name}.spice").read_text()
                     for name in (model.RISING_CELL, model.FALLING_CELL))


def test_output_fingers_of_the_design():
    text = cell_text()
    assert model.output_fingers(text, model.RISING_CELL) == 13
    assert model.output_fingers(text, model.FALLING_CELL) == 1


def test_output_fingers_follow_the_netlist():
    text = cell_text().replace("w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=13 mult=13",
                               "w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=2 mult=2")
    assert model.output_fingers(text, model.RISING_CELL) == 2


def test_output_fingers_need_the_cell_and_a_driver():
    with pytest.raises(measure.MeasurementError, match="no .subckt"):
        model.output_fingers(cell_text(), "nokit_cell")
    text = cell_text().replace("xmo_gm i_gm vp", "xmo_gm i_spare vp")
    with pytest.raises(measure.MeasurementError, match="no device drives"):
        model.output_fingers(text, model.RISING_CELL)


def test_weighted_current_and_rising_only():
    design = model.Weighting(13, 1)
    assert design.current(5.0e-6, 4.8e-6) == pytest.approx(69.8e-6)
    alone = model.rising_only(design, 5.0e-6, 4.8e-6)
    assert alone.falling == 0
    assert alone.rising == pytest.approx(13.96)
    assert alone.current(5.0e-6, 4.8e-6) == pytest.approx(design.current(5.0e-6, 4.8e-6))
    # colder, the rising finger gives less and the falling one more
    assert alone.current(4.2e-6, 5.2e-6) < design.current(4.2e-6, 5.2e-6)


def test_bias_sweep(cases):
    bias = model.read_bias(cases / "model_bias.txt")
    assert sorted(bias) == [-40, -15, 10, 27, 35, 60, 85]
    assert bias[27]["rise"] == pytest.approx(66.158e-6, rel=1e-4)
    assert bias[85]["rise"] > bias[-40]["rise"]
    assert bias[85]["fall"] < bias[-40]["fall"]


@pytest.mark.parametrize("old, new, message", [
    ("temp-sweep", "time", "columns"),
    ("5.49989650e-05", "five", "non-numeric"),
    ("5.49989650e-05", "5.0e-08", "rise current"),
    ("5.23220353e-06  2.11534481e-05", "5.23220353e-06", "fields"),
])
def test_garbled_bias_sweep_fails(tmp_path, cases, old, new, message):
    path = garble(cases / "model_bias.txt", tmp_path / "bias.txt", old, new)
    with pytest.raises(measure.MeasurementError, match=message):
        model.read_bias(path)


def test_missing_bias_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        model.read_bias(tmp_path / "bias.txt")


# Bench

def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "is not set" in capsys.readouterr().err


def test_mixer_deck_keeps_the_bench_body(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    shutil.copy(ROOT / "tests" / "cases" / "core_schematic.spice", cells)
    session = model.Session(tmp_path, header, cells)
    lines = model.mixer_deck(session)
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes == [f".include {header}", f".include {cells}",
                        f".include {ROOT / 'cells' / 'rhizo_mixer.spice'}", f".include {ROOT / 'benches' / 'stimulus.inc'}"]
    assert all(Path(line.split()[1]).is_file() for line in includes[2:])
    assert ".end" not in [line.strip().lower() for line in lines]
    assert any(line.startswith("xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer") for line in lines)
