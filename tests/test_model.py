import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from rhizo import compression, measure, model, spice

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


def cell_fingers(cell, port=model.GM_OUTPUT):
    """m= of the devices whose drain is port, read line by line from the cell's file."""
    fingers = 0.0
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[1] == port:
            counts = [field[2:] for field in fields if field.startswith("m=")]
            fingers += float(counts[0]) if counts else 1.0
    return fingers


def test_output_fingers_of_the_design():
    text = cell_text()
    for cell in (model.RISING_CELL, model.FALLING_CELL):
        assert cell_fingers(cell) > 0
        assert model.output_fingers(text, cell) == cell_fingers(cell)


def test_output_fingers_follow_the_netlist():
    text, count = re.subn(r"^(xmo_gm i_gm .*) m=\d+ mult=\d+$", r"\1 m=2 mult=2", cell_text(), flags=re.MULTILINE)
    assert count == 1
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


def session_in(folder):
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text("* header\n")
    shutil.copy(ROOT / "tests" / "cases" / "core_schematic.spice", cells)
    return model.Session(folder, header, cells)


def test_mixer_deck_keeps_the_bench_body(tmp_path):
    session = session_in(tmp_path)
    lines = model.mixer_deck(session)
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes == [f".include {session.header}", f".include {session.netlist}",
                        f".include {ROOT / 'cells' / 'rhizo_mixer.spice'}", f".include {ROOT / 'benches' / 'stimulus.inc'}"]
    assert all(Path(line.split()[1]).is_file() for line in includes[2:])
    assert ".end" not in [line.strip().lower() for line in lines]
    assert any(line.startswith("xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer") for line in lines)


class RecordingSession(model.Session):
    """A session whose runs write the given files in place of ngspice's."""

    def __init__(self, folder, write=None):
        super().__init__(folder, folder / "header.spice", folder / "cells.spice")
        self.decks = {}
        self.write = write

    def run(self, name, lines, outputs=()):
        self.decks[name] = lines
        if self.write:
            self.write(self.folder, name)
        missing = [output for output in outputs if not (self.folder / output).is_file()]
        if missing:
            raise measure.MeasurementError(f"{name}: wrote no {', '.join(missing)}")
        return ""


@pytest.mark.parametrize("gains", [
    {"grounded": 8.6, "ac": 8.2},
    {"grounded": 8.2, "ac": 8.6},
])
def test_transistor_gains_read_each_load_small_signal(tmp_path, write_wrdata, gains):
    time = np.linspace(0, 20e-9, 8001)

    def write(folder, name):
        for load in model.LOADS:
            for level, offset in (("small", 0.0), ("large", -3.0)):
                amplitude = 0.01 * 10 ** ((gains[load] + offset) / 20)
                write_wrdata(folder / f"gain_{level}_{load}.txt", time, {
                    "ifout": 0.9 + amplitude * np.sin(TWO_PI * 1e8 * time),
                    "rfdiff": 0.01 * np.cos(TWO_PI * 2.5e9 * time)})

    session = RecordingSession(tmp_path, write)
    measured = model.transistor_gains_db(session)
    assert measured == pytest.approx(gains, abs=1e-3)
    assert list(session.decks) == ["mixer"]


def test_transistor_gains_need_every_run(tmp_path):
    with pytest.raises(measure.MeasurementError, match="wrote no gain_small_grounded"):
        model.transistor_gains_db(RecordingSession(tmp_path))


# Plain decks

def test_deck_wrapper_puts_points_ahead_and_parameters_after(tmp_path):
    session = RecordingSession(tmp_path)
    session.run_deck("probe", spice.MODEL_DECKS / "static.sp", "title", parameters={"lo_hold": "0.25"},
                     points={"point_temperature": ["-40", "-15", "27"]})
    lines = session.decks["probe"]
    assert lines == ["title", f".include {session.header}", f".include {session.netlist}",
                     ".include probe_points.inc", f".include {ROOT / 'benches' / 'model' / 'static.sp'}",
                     ".param lo_hold=0.25"]
    # bracketed, or compose would read -40 -15 as one difference
    assert (tmp_path / "probe_points.inc").read_text().splitlines() == [
        ".control", "compose point_temperature values (-40) (-15) (27)", ".endc"]


def test_deck_wrapper_needs_the_deck_and_numeric_points(tmp_path):
    session = RecordingSession(tmp_path)
    with pytest.raises(measure.MeasurementError, match="no deck"):
        session.run_deck("probe", spice.MODEL_DECKS / "absent.sp", "title")
    for values in (["1e-6", "seventy"], ["nan"], []):
        with pytest.raises(measure.MeasurementError, match="point_gm_bias"):
            session.run_deck("probe", spice.MODEL_DECKS / "static.sp", "title", points={"point_gm_bias": values})
    assert not session.decks


def test_point_vectors_keep_seven_digits():
    points = [model.Point("design", -40, 60.231174e-6, 42.070164e-6, 21.153448e-6),
              model.Point("design", 27.0, 70.985306e-6, 50.609057e-6, 25.445559e-6)]
    vectors = model.point_vectors(points, [1.4224104, 1.35496])
    assert vectors == {
        "point_temperature": ["-40", "27"],
        "point_gm_bias": ["6.023117e-05", "7.098531e-05"],
        "point_lo_bias": ["4.207016e-05", "5.060906e-05"],
        "point_buffer_bias": ["2.115345e-05", "2.544556e-05"],
        "point_if_cm": ["1.422410", "1.354960"],
    }
    with pytest.raises(measure.MeasurementError, match="1 common modes for 2 points"):
        model.point_vectors(points, [1.4])


def deck_parameters(name):
    parameters = {}
    for line in (ROOT / "benches" / "model" / name).read_text().splitlines():
        if line.startswith(".param "):
            parameters.update(field.split("=", 1) for field in line.split()[1:])
    return parameters


def test_running_deck_drives_what_the_model_reads():
    parameters = deck_parameters("running.sp")
    assert float(parameters["if_current"]) == model.IF_CURRENT
    assert float(parameters["f_if"]) == model.IF_FREQUENCY
    assert float(parameters["f_rf"]) == model.RF_FREQUENCY
    assert float(parameters["f_lo"]) == model.LO_FREQUENCY


# Stage rows

@pytest.mark.parametrize("chain", [{"grounded": 1.5, "ac": 1.4}, {"grounded": 1.4, "ac": 1.5}])
def test_stage_rows_keep_each_load_apart(chain):
    points = [model.Point("design", -40, 60e-6, 42e-6, 21e-6), model.Point("rising_only", 85, 80e-6, 56e-6, 28e-6)]
    static = {"p0_gm": 4.0e-3, "p0_if_cm": 1.42, "p1_gm": 3.0e-3, "p1_if_cm": 1.30}
    buffer = {}
    for index in range(2):
        for load in model.LOADS:
            buffer[f"p{index}_buffer_{load}"] = chain[load] + 0.3 + index
            buffer[f"p{index}_chain_{load}"] = chain[load] + index
    rows = model.stage_rows(points, static, buffer, [(0.9, complex(600, -800)), (0.8, complex(1000, 0))])

    assert [(row["weighting"], row["temperature"]) for row in rows] == [("design", -40), ("rising_only", 85)]
    assert rows[1]["gm_ms"] == pytest.approx(3.0)
    assert rows[1]["gm_bias_ua"] == pytest.approx(80.0)
    assert rows[1]["lo_bias_ua"] == pytest.approx(56.0)
    assert rows[1]["buffer_bias_ua"] == pytest.approx(28.0)
    assert (rows[0]["switching_factor"], rows[0]["if_z_re"], rows[0]["if_z_im"]) == (0.9, 600, -800)
    for load in model.LOADS:
        assert rows[1][f"chain_{load}"] == chain[load] + 1
        assert rows[1][f"buffer_{load}"] == chain[load] + 1.3


def test_stage_rows_need_every_level():
    points = [model.Point("design", 27, 70e-6, 50e-6, 25e-6)]
    with pytest.raises(measure.MeasurementError, match="no p0_chain_ac"):
        model.stage_rows(points, {"p0_gm": 4e-3}, {"p0_buffer_grounded": 1.7, "p0_buffer_ac": 1.7,
                                                  "p0_chain_grounded": 1.5}, [(0.9, 1000)])
    with pytest.raises(measure.MeasurementError, match="1 running results for 2 points"):
        model.stage_rows(points * 2, {}, {}, [(0.9, 1000)])


# Corner figures

# 1 kohm || 0.64 pF: a pole at 248.7 MHz, 0.402 rad of phase at the IF
IF_RESISTANCE = 1000.0
IF_POLE = 1 / (2 * math.pi * IF_RESISTANCE * 0.64e-12)
IF_IMPEDANCE = IF_RESISTANCE / (1 + 1j * model.IF_FREQUENCY / IF_POLE)


def stage_row(weighting, temperature, chain):
    return {
        "weighting": weighting, "temperature": float(temperature),
        "gm_bias_ua": 70.0 + 0.1 * temperature, "lo_bias_ua": 50.0, "buffer_bias_ua": 25.0,
        "gm_ms": 3.6 + (0.002 if weighting == "design" else 0.004) * temperature, "switching_factor": 0.86,
        "if_z_re": IF_IMPEDANCE.real, "if_z_im": IF_IMPEDANCE.imag,
        "buffer_grounded": 1.7, "buffer_ac": 1.75,
        "chain_grounded": chain["grounded"], "chain_ac": chain["ac"],
    }


def corner_runs(chain, transistor_gains):
    table = {}
    for weighting in ("design", "rising_only"):
        for temperature in (*model.TEMPERATURES, *((model.ROOM,) if weighting == "design" else ())):
            table[weighting, float(temperature)] = stage_row(weighting, temperature, chain)
    bias = {temperature: {"rise": (66 + 0.1 * temperature) * 1e-6, "fall": (4.8 - 0.006 * temperature) * 1e-6,
                          "buffer": 25e-6, "lo": 50e-6}
            for temperature in (*model.TEMPERATURES, model.ROOM)}
    large = compression.LargeSignal({"input_p1db_dbm": -5.0}, "ac", {}, {})
    return model.CornerRuns(model.Weighting(13, 1), bias, table, transistor_gains, large, {"nf_dsb_estimate_db": 19.0})


def expected_gain_db(row, load):
    core = 2 / math.pi * row["switching_factor"] * row["gm_ms"] * 1e-3 * abs(IF_IMPEDANCE)
    return 20 * math.log10(core * row[f"chain_{load}"])


@pytest.mark.parametrize("chain, transistor_gains, worse, transistor", [
    ({"grounded": 1.5, "ac": 1.3}, {"grounded": 8.7, "ac": 8.2}, "ac", 8.2),
    ({"grounded": 1.3, "ac": 1.5}, {"grounded": 8.2, "ac": 8.7}, "grounded", 8.2),
    ({"grounded": 1.5, "ac": 1.3}, {"grounded": 8.1, "ac": 8.6}, "ac", 8.1),
    ({"grounded": 1.3, "ac": 1.5}, {"grounded": 8.6, "ac": 8.1}, "grounded", 8.1),
])
def test_corner_figures_take_the_worse_load(chain, transistor_gains, worse, transistor):
    runs = corner_runs(chain, transistor_gains)
    figures, worse_load = model.corner_figures(runs, 27.0)
    row = runs.table["design", 27.0]

    assert worse_load == worse
    for load in model.LOADS:
        assert figures[f"model_gain_{load}_db"] == pytest.approx(expected_gain_db(row, load))
        assert figures[f"buffer_{load}_db"] == pytest.approx(20 * math.log10(row[f"buffer_{load}"]))
        assert figures[f"follower_{load}_db"] == pytest.approx(20 * math.log10(chain[load] / row[f"buffer_{load}"]))
    assert figures["model_gain_db"] == pytest.approx(expected_gain_db(row, worse))
    assert figures["transistor_gain_db"] == transistor
    assert figures["gain_error_db"] == pytest.approx(abs(expected_gain_db(row, worse) - transistor))


def test_corner_figures_known_if_port_and_bias():
    figures, _ = model.corner_figures(corner_runs({"grounded": 1.5, "ac": 1.3}, {"grounded": 8.7, "ac": 8.2}), 27.0)
    assert figures["if_resistance_ohm"] == pytest.approx(IF_RESISTANCE)
    assert figures["if_pole_mhz"] == pytest.approx(IF_POLE / 1e6)
    assert figures["if_pole_mhz"] == pytest.approx(248.68, abs=0.01)
    assert figures["if_impedance_ohm"] == pytest.approx(abs(IF_IMPEDANCE))
    assert figures["weighting_rising_fingers"] == 13
    assert figures["weighting_falling_fingers"] == 1
    assert figures["rising_ua"] == pytest.approx(68.7)
    assert figures["falling_ua"] == pytest.approx(4.638)
    assert figures["gm_bias_ua"] == pytest.approx(72.7)
    assert figures["rising_ua_at_m40"] == pytest.approx(62.0)
    assert figures["falling_ua_at_85"] == pytest.approx(4.29)
    assert figures["input_p1db_dbm"] == -5.0
    assert figures["nf_dsb_estimate_db"] == 19.0


@pytest.mark.parametrize("chain", [{"grounded": 1.5, "ac": 1.3}, {"grounded": 1.3, "ac": 1.5}])
def test_corner_figures_curves_of_both_weightings(chain):
    runs = corner_runs(chain, {"grounded": 8.7, "ac": 8.2})
    figures, _ = model.corner_figures(runs, 27.0)
    worse = min(chain, key=chain.get)
    for weighting, suffix in (("design", ""), ("rising_only", "_rising_only")):
        curve = {temperature: expected_gain_db(runs.table[weighting, float(temperature)], worse)
                 for temperature in model.TEMPERATURES}
        assert figures[f"model_gain{suffix}_at_m40_db"] == pytest.approx(curve[-40])
        assert figures[f"model_gain{suffix}_at_85_db"] == pytest.approx(curve[85])
        assert figures[f"model_spread{suffix}_db"] == pytest.approx(max(curve.values()) - min(curve.values()))
    # the rising-only rows' Gm rises twice as fast with temperature
    assert figures["model_spread_rising_only_db"] > figures["model_spread_db"]
    assert "model_gain_at_27_db" not in figures


def test_corner_figures_need_the_corner_row():
    runs = corner_runs({"grounded": 1.5, "ac": 1.3}, {"grounded": 8.7, "ac": 8.2})
    with pytest.raises(measure.MeasurementError, match="no design row at 30"):
        model.corner_figures(runs, 30.0)
    with pytest.raises(measure.MeasurementError):
        model.corner_figures(model.CornerRuns(runs.design, runs.bias, runs.table, {}, runs.large, runs.noise), 27.0)


def test_run_hands_the_corner_to_large_signal_and_noise(tmp_path, cases, monkeypatch):
    (tmp_path / "cells.spice").write_text(cell_text())
    runs = corner_runs({"grounded": 1.5, "ac": 1.3}, {"grounded": 8.7, "ac": 8.2})
    table_rows = list(runs.table.values())
    calls = {}

    def large_signal(session, currents):
        calls["large"] = currents
        return runs.large

    def noise(session, currents, gain):
        calls["noise"] = currents, gain
        return runs.noise

    monkeypatch.setattr(model, "run_bias", lambda session: runs.bias)
    def simulate_stages(session, points):
        calls["points"] = points
        return table_rows

    monkeypatch.setattr(model, "simulate_stages", simulate_stages)
    monkeypatch.setattr(model, "transistor_gains_db", lambda session: runs.transistor_gains)
    monkeypatch.setattr(model.compression, "large_signal_figures", large_signal)
    monkeypatch.setattr(model.noise_model, "noise_figures", noise)
    figures = model.run(RecordingSession(tmp_path), 27.0)

    row = runs.table["design", 27.0]
    currents = {"gm": 72.7e-6, "lo": 50e-6, "buffer": 25e-6}
    assert calls["large"] == pytest.approx(currents)
    assert calls["noise"][0] == pytest.approx(currents)
    # the noise model takes the gain of each load in dB, and picks its own load
    assert calls["noise"][1] == pytest.approx({load: expected_gain_db(row, load) for load in model.LOADS})
    assert figures["model_gain_db"] == pytest.approx(expected_gain_db(row, "ac"))
    assert figures["weighting_rising_fingers"] == cell_fingers(model.RISING_CELL)
    assert len(calls["points"]) == 2 * len(model.TEMPERATURES) + 1
