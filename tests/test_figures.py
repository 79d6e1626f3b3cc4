import importlib.util
from pathlib import Path

import pytest

from rhizo import figures, post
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
