import math
import importlib.util
from pathlib import Path

import pytest

from rhizo import figures, measure, post
from rhizo.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


def write_post_log(folder, bench, corner, text):
    path = figures.post_log(folder, bench, corner)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_read_figures(tmp_path):
    write_post_log(tmp_path, "compression", "tt", "p1db_dbm = -4.848300\n\ngain_rf_m30_db = 8.239414\n")
    read = figures.read_figures(tmp_path, "compression", "tt", ["p1db_dbm"])
    assert read == {"p1db_dbm": pytest.approx(-4.8483), "gain_rf_m30_db": pytest.approx(8.239414)}


def test_read_figures_other_corner(tmp_path):
    write_post_log(tmp_path, "lo_level", "ff_hot_low_supply", "gain_lo_0_db = 5.9\n")
    assert figures.read_figures(tmp_path, "lo_level", "ff_hot_low_supply") == {"gain_lo_0_db": 5.9}
    with pytest.raises(MeasurementError, match="no such file"):
        figures.read_figures(tmp_path, "lo_level", "tt")


def test_read_figures_missing_folder(tmp_path):
    with pytest.raises(MeasurementError, match="no run folder"):
        figures.read_figures(tmp_path / "absent", "lo_level", "tt")


def test_read_figures_missing_figure(tmp_path):
    write_post_log(tmp_path, "lo_level", "tt", "gain_lo_0_db = 5.9\n")
    with pytest.raises(MeasurementError, match="no gain_lo_3_db"):
        figures.read_figures(tmp_path, "lo_level", "tt", ["gain_lo_0_db", "gain_lo_3_db"])


@pytest.mark.parametrize("text, message", [
    ("gain_lo_0_db = 5.9\nworst buffer device m1\n", "not a figure line"),
    ("note: an estimate\n", "not a figure line"),
    ("gain_lo_0_db = 5.9 dB\n", "not a figure line"),
    ("gain_lo_0_db = 5,9\n", "non-numeric"),
    ("gain_lo_0_db = nan\n", "non-finite"),
    ("gain_lo_0_db = 5.9\ngain_lo_0_db = 6.1\n", "repeated"),
    ("\n", "no figures"),
])
def test_read_figures_garbled(tmp_path, text, message):
    write_post_log(tmp_path, "lo_level", "tt", text)
    with pytest.raises(MeasurementError, match=message):
        figures.read_figures(tmp_path, "lo_level", "tt")


# The plot script reads its runs through rhizo.figures; it needs no matplotlib for that.

def load_plot_script():
    spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "doc" / "plots" / "datasheet_plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plot_script_reads_a_curve(tmp_path):
    plots = load_plot_script()
    lines = []
    for level in post.LO_LEVELS_DBM:
        label = post.level_label(level)
        lines += [f"gain_lo_{label}_db = {level + 5}", f"gain_grounded_lo_{label}_db = {level + 6}",
                  f"gain_ac_lo_{label}_db = {level + 5}"]
    write_post_log(tmp_path / "curves_lo_level", "lo_level", "tt", "\n".join(lines) + "\n")
    run = plots.read_run(tmp_path, "lo_level", "tt")
    curve = plots.sweep(run, "lo", post.LO_LEVELS_DBM, "grounded")
    assert curve == [level + 6 for level in post.LO_LEVELS_DBM]
    assert "signoff sim sweeps/datasheet.toml lo_level --corner tt" in run.caption

    (tmp_path / "curves_lo_level" / "spec" / "lo_level" / "tt" / "post.log").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasurementError, match="gain_lo_m6_db"):
        plots.sweep(plots.read_run(tmp_path, "lo_level", "tt"), "lo", post.LO_LEVELS_DBM, None)


# Model sweep plots

def temperature_figures(prefix, gains):
    return {f"{prefix}_at_{measure.temperature_label(temperature)}_db": gain
            for temperature, gain in zip((-40, -15, 10, 35, 60, 85), gains)}


@pytest.mark.parametrize("grounded, ac", [
    ([8.6, 8.7, 8.8, 8.9, 9.0, 9.1], [8.2, 8.3, 8.4, 8.5, 8.6, 9.3]),
    ([8.2, 8.3, 8.4, 8.5, 8.6, 9.3], [8.6, 8.7, 8.8, 8.9, 9.0, 9.1]),
])
def test_transistor_curve_takes_the_worse_load(grounded, ac):
    plots = load_plot_script()
    run = plots.Run("spread", "tt_1v80", Path("build"),
                    {**temperature_figures("gain_grounded", grounded), **temperature_figures("gain_ac", ac)}, "")
    assert plots.transistor_curve(run) == [8.2, 8.3, 8.4, 8.5, 8.6, 9.1]


def test_temperature_curve_needs_every_temperature():
    plots = load_plot_script()
    gains = temperature_figures("model_gain", [8.0, 8.1, 8.2, 8.3, 8.3, 8.2])
    del gains["model_gain_at_m15_db"]
    run = plots.Run("model", "tt_1v80", Path("build"), gains, "")
    with pytest.raises(MeasurementError, match="model_gain_at_m15_db"):
        plots.temperature_curve(run, "model_gain")


def test_model_compression_of_linear_stages():
    plots = load_plot_script()
    run_figures = {"input_p1db_ac_dbm": -5.0, "input_p1db_grounded_dbm": -4.0, "gate_ratio": 0.9,
                   "core_fit_top_mv": 400.0, "buffer_ac_fit_top_mv": 1000.0}
    for name, gain in (("core", 2.0), ("buffer_ac", 1.5)):
        run_figures.update({f"{name}_a1": gain, f"{name}_a3": 0.0, f"{name}_a5": 0.0})
    label, levels, gains = plots.model_compression(plots.Run("model", "tt_1v80", Path("build"), run_figures, ""))
    assert "AC-coupled" in label
    assert gains == pytest.approx([20 * math.log10(3.0)] * len(gains))
    # 0 dBm is 632 mVpp open-circuit, so 0.9 of it reaches the gates
    assert levels[-1] == pytest.approx(20 * math.log10(2 * 0.4 / 0.9 / 0.632), abs=1e-6)


def test_model_compression_stops_at_the_fitted_ranges():
    plots = load_plot_script()
    run_figures = {"input_p1db_ac_dbm": -4.0, "input_p1db_grounded_dbm": -5.0, "gate_ratio": 0.9,
                   "core_fit_top_mv": 400.0, "buffer_grounded_fit_top_mv": 500.0}
    for name, gain in (("core", 2.0), ("buffer_grounded", 1.5)):
        run_figures.update({f"{name}_a1": gain, f"{name}_a3": 0.0, f"{name}_a5": 0.0})
    label, levels, _ = plots.model_compression(plots.Run("model", "tt_1v80", Path("build"), run_figures, ""))
    assert "grounded" in label
    # the buffer's range ends at 0.5 V, which the core reaches from 0.25 V
    assert levels[-1] <= 20 * math.log10(2 * 0.25 / 0.9 / 0.632) + 1e-9
    assert levels[0] == pytest.approx(-30)
