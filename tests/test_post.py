import math
import os
import re
import shutil
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

import rhizo
from rhizo import measure, post

ROOT = Path(__file__).resolve().parent.parent
TWO_PI = 2 * np.pi
FIGURE_LINE = re.compile(r"\w+ = -?\d+(\.\d+)?")


@pytest.fixture
def run_post(monkeypatch, capsys):
    """Run a bench's post step in folder; return its exit status and figures."""
    def run(bench, folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        status = post.main([bench])
        lines = capsys.readouterr().out.splitlines()
        assert all(FIGURE_LINE.fullmatch(line) for line in lines)
        figures = {}
        for line in lines:
            name, value = line.split(" = ")
            figures[name] = float(value)
        return status, figures
    return run


def write_gain_run(write_wrdata, path, time, gain_db, rf_amplitude=0.02, supply=5.5e-3):
    if_amplitude = rf_amplitude * 10 ** (gain_db / 20)
    write_wrdata(path, time, {
        "ifout": 0.9 + if_amplitude * np.sin(TWO_PI * 1e8 * time) + 0.05 * np.cos(TWO_PI * 2.4e9 * time),
        "rfdiff": rf_amplitude * np.cos(TWO_PI * 2.5e9 * time),
        "isupply": np.where(time < 5e-9, 30e-3, supply) + 1e-3 * np.sin(TWO_PI * 1e8 * time),
    })


def write_mixer_runs(folder, write_wrdata, time, small, delta):
    shutil.copy(ROOT / "tests" / "cases" / "mixer_op_devices.txt", folder / "op_devices.txt")
    shutil.copy(ROOT / "tests" / "cases" / "core_schematic.spice", folder / "cells.spice")
    (folder / "op_levels.txt").write_text("id_replica 0.000375\nlarge_leg 0.054\n")
    for load, supply in (("grounded", 5.5e-3), ("ac", 4.6e-3)):
        write_gain_run(write_wrdata, folder / f"gain_small_{load}.txt", time, small[load], supply=supply)
        write_gain_run(write_wrdata, folder / f"gain_large_{load}.txt", time, small[load] + delta[load],
                       rf_amplitude=0.0632, supply=7.0e-3)


# Mixer

@pytest.mark.parametrize("small, delta, gain, worst_delta", [
    ({"grounded": 12.0, "ac": 11.0}, {"grounded": -0.4, "ac": 0.7}, 11.0, 0.7),
    ({"grounded": 11.0, "ac": 12.0}, {"grounded": 0.7, "ac": -0.4}, 11.0, 0.7),
    ({"grounded": 12.0, "ac": 11.0}, {"grounded": -0.9, "ac": 0.3}, 11.0, -0.9),
    ({"grounded": 11.0, "ac": 12.0}, {"grounded": 0.3, "ac": -0.9}, 11.0, -0.9),
])
def test_mixer(tmp_path, run_post, write_wrdata, uneven_time, small, delta, gain, worst_delta):
    write_mixer_runs(tmp_path, write_wrdata, uneven_time(), small, delta)
    status, figures = run_post("mixer", tmp_path)
    assert status == 0
    assert figures["gain_db"] == pytest.approx(gain, abs=0.01)
    assert figures["gain_delta_db"] == pytest.approx(worst_delta, abs=0.01)
    assert figures["supply_ma"] == pytest.approx(5.5, abs=1e-3)
    assert figures["supply_ip_ma"] == pytest.approx(4.6, abs=1e-3)
    assert figures["gain_ac_db"] == pytest.approx(small["ac"], abs=0.01)
    assert figures["delta_grounded_db"] == pytest.approx(delta["grounded"], abs=0.01)
    assert figures["id_gm_ua"] == pytest.approx(750.0)
    assert figures["id_ratio"] == pytest.approx(1.0)
    assert figures["buffer_margin_mv"] == pytest.approx(100.0)
    assert figures["x_margin_mv"] == pytest.approx(200.0)
    assert figures["tail_margin_mv"] == pytest.approx(100.0)


@pytest.mark.parametrize("fault", ["missing", "garbled", "short"])
def test_mixer_bad_run(tmp_path, run_post, write_wrdata, uneven_time, fault):
    time = uneven_time()
    write_mixer_runs(tmp_path, write_wrdata, time, {"grounded": 12.0, "ac": 11.0}, {"grounded": 0.1, "ac": 0.1})
    path = tmp_path / "gain_large_ac.txt"
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e-", "x-", 1)
        path.write_text("\n".join(lines))
    else:
        write_gain_run(write_wrdata, path, time[time < 15e-9], 12.0)
    assert run_post("mixer", tmp_path) == (1, {})


@pytest.mark.parametrize("fault", ["no_devices", "no_levels", "no_replica", "no_buffer"])
def test_mixer_bad_operating_point(tmp_path, run_post, write_wrdata, uneven_time, fault):
    write_mixer_runs(tmp_path, write_wrdata, uneven_time(), {"grounded": 12.0, "ac": 11.0},
                     {"grounded": 0.1, "ac": 0.1})
    if fault == "no_devices":
        (tmp_path / "op_devices.txt").unlink()
    elif fault == "no_levels":
        (tmp_path / "op_levels.txt").unlink()
    elif fault == "no_replica":
        (tmp_path / "op_levels.txt").write_text("large_leg 0.054\n")
    else:
        text = (tmp_path / "op_devices.txt").read_text()
        (tmp_path / "op_devices.txt").write_text(text.replace("xdut.xib.", "xdut.xzz."))
    assert run_post("mixer", tmp_path) == (1, {})


def test_run_folder_missing(tmp_path, run_post, monkeypatch):
    assert run_post("mixer", tmp_path / "absent") == (1, {})
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["mixer"]) == 1


def test_unknown_bench(capsys):
    assert post.main(["mixr"]) == 2
    assert post.main([]) == 2
    assert capsys.readouterr().out == ""


# Spread

def write_spread_runs(folder, write_wrdata, time, gains, load):
    for temperature, gain in gains.items():
        if_amplitude = 0.02 * 10 ** (gain / 20)
        write_wrdata(folder / f"spread_{load}_{temperature}.txt", time, {
            "ifout": 0.9 + if_amplitude * np.cos(TWO_PI * 1e8 * time),
            "rfdiff": 0.02 * np.sin(TWO_PI * 2.5e9 * time),
        })


FLAT = {-40: 10.0, 10: 10.05, 85: 10.1}


# the worse load is taken whichever of the two it is
@pytest.mark.parametrize("grounded, ac, spread", [
    ({-40: 10.0, 10: 10.8, 85: 10.3}, FLAT, 0.8),
    (FLAT, {-40: 10.0, 10: 10.8, 85: 10.3}, 0.8),
    ({-40: 10.8, 10: 10.5, 85: 9.9}, FLAT, 0.9),
    (FLAT, {-40: 10.8, 10: 10.5, 85: 9.9}, 0.9),
])
def test_spread(tmp_path, run_post, write_wrdata, uneven_time, grounded, ac, spread):
    write_spread_runs(tmp_path, write_wrdata, uneven_time(), grounded, "grounded")
    write_spread_runs(tmp_path, write_wrdata, uneven_time(), ac, "ac")
    status, figures = run_post("spread", tmp_path)
    assert status == 0
    assert figures["spread_db"] == pytest.approx(spread, abs=0.01)
    assert figures["spread_grounded_db"] == pytest.approx(max(grounded.values()) - min(grounded.values()), abs=0.01)
    assert figures["spread_ac_db"] == pytest.approx(max(ac.values()) - min(ac.values()), abs=0.01)
    assert figures["gain_grounded_at_m40_db"] == pytest.approx(grounded[-40], abs=0.01)
    assert figures["gain_ac_at_85_db"] == pytest.approx(ac[85], abs=0.01)


@pytest.mark.parametrize("gains, extra", [
    ({-40: 10.0, 60: 10.3}, None),
    ({-15: 10.0, 85: 10.3}, None),
    ({85: 10.3}, None),
    ({-40: 10.0, 85: 10.3}, "spread_ac_hot.txt"),
])
def test_spread_bad_runs(tmp_path, run_post, write_wrdata, uneven_time, gains, extra):
    write_spread_runs(tmp_path, write_wrdata, uneven_time(), FLAT, "grounded")
    write_spread_runs(tmp_path, write_wrdata, uneven_time(), gains, "ac")
    if extra:
        shutil.copy(tmp_path / "spread_ac_85.txt", tmp_path / extra)
    assert run_post("spread", tmp_path) == (1, {})


def test_spread_one_load_missing(tmp_path, run_post, write_wrdata, uneven_time):
    write_spread_runs(tmp_path, write_wrdata, uneven_time(), FLAT, "grounded")
    assert run_post("spread", tmp_path) == (1, {})


# Headroom

def write_headroom_run(folder, cases, levels, devices="show_core.txt", cells="core_schematic.spice"):
    shutil.copy(cases / devices, folder / "devices.txt")
    shutil.copy(cases / cells, folder / "cells.spice")
    if levels is not None:
        (folder / "levels.txt").write_text(levels)


@pytest.mark.parametrize("levels, passed", [
    ("vdd 1.62\nif_out 0.9\n", 1), ("if_out 1.25\n", 0), ("if_out 0.55\n", 0),
])
def test_headroom(tmp_path, cases, run_post, levels, passed):
    write_headroom_run(tmp_path, cases, levels)
    status, figures = run_post("headroom", tmp_path)
    assert status == 0
    assert figures["pass"] == passed
    assert figures["margin_mv"] == pytest.approx(90.0)
    assert figures["bias_margin_mv"] == pytest.approx(70.0)


def test_headroom_low_margin(tmp_path, cases, run_post):
    write_headroom_run(tmp_path, cases, "if_out 0.9\n")
    devices = tmp_path / "devices.txt"
    devices.write_text(devices.read_text().replace("0.215", "0.160"))
    status, figures = run_post("headroom", tmp_path)
    assert (status, figures["pass"], figures["margin_mv"]) == (0, 0, pytest.approx(35.0))


@pytest.mark.parametrize("devices, levels", [
    ("show_core.txt", None),
    ("show_core.txt", "vdd 1.62\n"),
    ("show_core.txt", "if_out 0.9 V\n"),
    ("show_sample.txt", "if_out 0.9\n"),
])
def test_headroom_bad_run(tmp_path, cases, run_post, devices, levels):
    write_headroom_run(tmp_path, cases, levels, devices)
    assert run_post("headroom", tmp_path) == (1, {})


def test_headroom_missing_devices(tmp_path, run_post):
    (tmp_path / "levels.txt").write_text("if_out 0.9\n")
    assert run_post("headroom", tmp_path) == (1, {})


def test_headroom_extracted(tmp_path, cases, run_post):
    """Fingers of the extracted core are found by their gates, and the shorted dummies are left out."""
    write_headroom_run(tmp_path, cases, "if_out 0.9\n", "show_extracted.txt", "core_extracted.spice")
    status, figures = run_post("headroom", tmp_path)
    assert status == 0
    assert figures["margin_mv"] == pytest.approx(85.0)
    assert figures["bias_margin_mv"] == pytest.approx(70.0)


def test_headroom_missing_netlist(tmp_path, cases, run_post):
    write_headroom_run(tmp_path, cases, "if_out 0.9\n")
    (tmp_path / "cells.spice").unlink()
    assert run_post("headroom", tmp_path) == (1, {})


def test_headroom_quad_device_not_listed(tmp_path, cases, run_post):
    write_headroom_run(tmp_path, cases, "if_out 0.9\n")
    devices = tmp_path / "devices.txt"
    devices.write_text(devices.read_text().replace("xsq.xq4.", "xsq.xq9."))
    assert run_post("headroom", tmp_path) == (1, {})


def test_headroom_quad_gate_moved(tmp_path, cases, run_post):
    """A quad device whose gate leaves the LO nets is no longer a quad device, so too few remain."""
    write_headroom_run(tmp_path, cases, "if_out 0.9\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(cells.read_text().replace("xq4 if_n lo_p", "xq4 if_n vss"))
    assert run_post("headroom", tmp_path) == (1, {})


# Start-up

def test_startup_dispatch(tmp_path, monkeypatch):
    startup = types.ModuleType("rhizo.startup")
    startup.main = lambda: 3
    monkeypatch.setitem(sys.modules, "rhizo.startup", startup)
    monkeypatch.setattr(rhizo, "startup", startup, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 3


# Command line

def test_command_line(tmp_path, write_wrdata, uneven_time):
    write_mixer_runs(tmp_path, write_wrdata, uneven_time(), {"grounded": 12.0, "ac": 11.0},
                     {"grounded": -0.4, "ac": 0.2})
    command = [sys.executable, "-m", "rhizo.post", "mixer"]
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines and all(FIGURE_LINE.fullmatch(line) for line in lines)
    assert float(lines[0].removeprefix("gain_db = ")) == pytest.approx(11.0, abs=0.01)

    environment["SIGNOFF_DIR"] = str(tmp_path / "absent")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


# Noise

def write_noise_run(folder, write_wrdata, time, gain_db, levels):
    write_wrdata(folder / "conversion.txt", time, {
        "ifout": 0.9 + 0.02 * 10 ** (gain_db / 20) * np.sin(TWO_PI * 1e8 * time),
        "rfdiff": 0.02 * np.cos(TWO_PI * 2.5e9 * time),
    })
    (folder / "noise_levels.txt").write_text("".join(f"{name} {value}\n" for name, value in levels.items()))


NOISE_LEVELS = {"gate_ratio": 0.9, "onoise_total": 3e-8, "onoise_source": 1e-8, "temperature": 27}


def test_noise(tmp_path, monkeypatch, capsys, write_wrdata, uneven_time):
    write_noise_run(tmp_path, write_wrdata, uneven_time(), 6.0, NOISE_LEVELS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    expected = measure.dsb_noise_figure_db(3e-8, 1e-8, 0.9, 10 ** (6.0 / 20), 27)
    assert float(figures["nf_dsb_db"]) == pytest.approx(expected, abs=0.01)
    assert float(figures["noise_conversion_gain_db"]) == pytest.approx(6.0, abs=0.01)
    assert any(line.startswith("note:") and "estimate from .noise" in line for line in lines)


@pytest.mark.parametrize("fault", ["missing_levels", "missing_name", "missing_run"])
def test_noise_bad_run(tmp_path, run_post, write_wrdata, uneven_time, fault):
    levels = dict(NOISE_LEVELS)
    if fault == "missing_name":
        del levels["onoise_source"]
    write_noise_run(tmp_path, write_wrdata, uneven_time(), 6.0, levels)
    if fault == "missing_levels":
        (tmp_path / "noise_levels.txt").unlink()
    if fault == "missing_run":
        (tmp_path / "conversion.txt").unlink()
    status, figures = run_post("noise", tmp_path)
    assert status == 1
    assert figures == {}


# Weighting

def write_weighting_runs(folder, write_wrdata, time, gains):
    for (temperature, current), gain in gains.items():
        write_gain_run(write_wrdata, folder / f"weight_{temperature}_{current}u.txt", time, gain)


def test_weighting(tmp_path, run_post, write_wrdata, uneven_time):
    gains = {(-40, 75): 6.0, (85, 75): 4.75, (27, 50): 4.9, (27, 75): 5.2, (27, 100): 5.3}
    write_weighting_runs(tmp_path, write_wrdata, uneven_time(), gains)
    status, figures = run_post("weighting", tmp_path)
    assert status == 0
    assert figures["slope_db_per_k"] == pytest.approx(-0.01, abs=2e-4)
    assert figures["gain_at_m40_75ua_db"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("name", ["weight_cold_125u.txt", "weight_27_125.txt"])
def test_weighting_bad_name(tmp_path, run_post, write_wrdata, uneven_time, name):
    gains = {(-40, 75): 6.0, (85, 75): 4.75, (27, 50): 4.9, (27, 75): 5.2, (27, 100): 5.3}
    write_weighting_runs(tmp_path, write_wrdata, uneven_time(), gains)
    write_gain_run(write_wrdata, tmp_path / name, uneven_time(), 5.0)
    assert run_post("weighting", tmp_path) == (1, {})


# Chain

def write_chain_run(path, write_wrdata, time, core_db, buffer_db, follower_db):
    rf = 0.01
    ifd = rf * 10 ** (core_db / 20)
    x = ifd * 10 ** (buffer_db / 20)
    out = x * 10 ** (follower_db / 20)
    write_wrdata(path, time, {
        "ifout": 0.9 + out * np.sin(TWO_PI * 1e8 * time),
        "rfdiff": rf * np.cos(TWO_PI * 2.5e9 * time),
        "ifd": ifd * np.sin(TWO_PI * 1e8 * time) + 0.02 * np.sin(TWO_PI * 4.9e9 * time),
        "xnode": 1.0 - x * np.sin(TWO_PI * 1e8 * time),
    })


@pytest.mark.parametrize("core, buffer, follower", [(4.5, 4.0, -1.5), (4.0, 4.5, -2.0)])
def test_chain(tmp_path, run_post, write_wrdata, uneven_time, core, buffer, follower):
    write_chain_run(tmp_path / "chain.txt", write_wrdata, uneven_time(), core, buffer, follower)
    status, figures = run_post("chain", tmp_path)
    assert status == 0
    assert figures["core_db"] == pytest.approx(core, abs=0.01)
    assert figures["buffer_db"] == pytest.approx(buffer, abs=0.01)
    assert figures["follower_db"] == pytest.approx(follower, abs=0.01)
    assert figures["total_db"] == pytest.approx(core + buffer + follower, abs=0.01)


def test_chain_missing_column(tmp_path, run_post, write_wrdata, uneven_time):
    time = uneven_time()
    write_wrdata(tmp_path / "chain.txt", time, {"ifout": np.sin(time), "rfdiff": np.cos(time)})
    assert run_post("chain", tmp_path) == (1, {})


# Buffer block

def write_buffer_run(path, write_wrdata, time, gain_grounded_db, gain_coupled_db, sink_dip):
    drive = 0.1 * np.sin(TWO_PI * 1e8 * time)
    write_wrdata(path, time, {
        "ing": drive,
        "ina": drive,
        "outg": 0.8 + 0.1 * 10 ** (gain_grounded_db / 20) * np.sin(TWO_PI * 1e8 * time),
        "outa": 0.85 + 0.1 * 10 ** (gain_coupled_db / 20) * np.sin(TWO_PI * 1e8 * time),
        "xg": 1.0 - 0.25 * np.sin(TWO_PI * 1e8 * time),
        "followerg": 1.2e-3 - 0.4e-3 * np.sin(TWO_PI * 1e8 * time),
        "followera": 0.6e-3 - sink_dip * np.sin(TWO_PI * 1e8 * time),
    })


@pytest.mark.parametrize("grounded, coupled", [(0.5, -0.2), (-0.2, 0.5)])
def test_buffer(tmp_path, run_post, write_wrdata, grounded, coupled):
    time = np.linspace(0, 40e-9, 8001)
    write_buffer_run(tmp_path / "buffer_large.txt", write_wrdata, time, grounded, coupled, 0.3e-3)
    status, figures = run_post("if_buffer", tmp_path)
    assert status == 0
    assert figures["gain_large_grounded_db"] == pytest.approx(grounded, abs=0.01)
    assert figures["gain_large_coupled_db"] == pytest.approx(coupled, abs=0.01)
    assert figures["x_peak_v"] == pytest.approx(0.25, rel=1e-3)
    assert figures["follower_min_coupled_ma"] == pytest.approx(0.3, rel=1e-3)


def test_buffer_missing_column(tmp_path, run_post, write_wrdata):
    time = np.linspace(0, 40e-9, 8001)
    write_wrdata(tmp_path / "buffer_large.txt", time, {"ing": np.sin(time), "outg": np.sin(time)})
    assert run_post("if_buffer", tmp_path) == (1, {})


# Datasheet curves

def write_sweep_runs(folder, write_wrdata, time, prefix, gains, tones, rf_amplitudes=None):
    """gains maps (load, point) to dB; tones(point) gives the IF and RF frequencies."""
    for (load, point), gain in gains.items():
        if_frequency, rf_frequency = tones(point)
        rf_amplitude = rf_amplitudes[point] if rf_amplitudes else 0.0093
        if_amplitude = rf_amplitude * 10 ** (gain / 20)
        write_wrdata(folder / f"{prefix}_{point:g}_{load}.txt", time, {
            "ifout": 0.9 + if_amplitude * np.sin(TWO_PI * if_frequency * time)
                     + 0.05 * np.cos(TWO_PI * 2.4e9 * time),
            "rfdiff": rf_amplitude * np.cos(TWO_PI * rf_frequency * time)
                      + 0.01 * np.cos(TWO_PI * 2.4e9 * time),
        })


def fixed_tones(point):
    return 100e6, 2.5e9


def even_time(stop=20e-9):
    """8 ps steps, fewer rows than uneven_time for sweeps of many runs."""
    return np.linspace(0, stop, round(stop / 8e-12) + 1)


def test_level_label():
    assert [post.level_label(level) for level in (-30, -4.5, 0, 1.5, 3)] == ["m30", "m4p5", "0", "1p5", "3"]


# the two loads' lines cross at 2 dBm, so each load is the worse one somewhere
@pytest.mark.parametrize("order", [("grounded", "ac"), ("ac", "grounded")])
def test_lo_level(tmp_path, run_post, write_wrdata, uneven_time, order):
    steep, shallow = order
    gains = {}
    for level in post.LO_LEVELS_DBM:
        gains[steep, level] = 7.0 + 0.4 * level
        gains[shallow, level] = 7.2 + 0.3 * level
    write_sweep_runs(tmp_path, write_wrdata, uneven_time(), "lo", gains, fixed_tones)
    status, figures = run_post("lo_level", tmp_path)
    assert status == 0
    assert len(figures) == 3 * len(post.LO_LEVELS_DBM)
    assert figures[f"gain_{steep}_lo_m6_db"] == pytest.approx(4.6, abs=0.01)
    assert figures[f"gain_{shallow}_lo_m4p5_db"] == pytest.approx(5.85, abs=0.01)
    assert figures["gain_lo_m6_db"] == pytest.approx(4.6, abs=0.01)
    assert figures["gain_lo_1p5_db"] == pytest.approx(7.6, abs=0.01)
    assert figures["gain_lo_3_db"] == pytest.approx(8.1, abs=0.01)


@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_lo_level_bad_run(tmp_path, run_post, write_wrdata, uneven_time, fault):
    gains = {(load, level): 7.0 for load in post.LOADS for level in post.LO_LEVELS_DBM}
    write_sweep_runs(tmp_path, write_wrdata, uneven_time(), "lo", gains, fixed_tones)
    path = tmp_path / "lo_-1.5_ac.txt"
    if fault == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("e-", "x-", 1))
    assert run_post("lo_level", tmp_path) == (1, {})


def if_tones(mhz):
    return mhz * 1e6, 2.4e9 + mhz * 1e6


@pytest.mark.parametrize("order", [("grounded", "ac"), ("ac", "grounded")])
def test_if_frequency(tmp_path, run_post, write_wrdata, order):
    low, high = order
    gains = {}
    for mhz in post.IF_FREQUENCIES_MHZ:
        gains[low, mhz] = 9.0 - mhz / 100
        gains[high, mhz] = 9.0 - mhz / 100 + (0.2 if mhz != 125 else -0.3)
    write_sweep_runs(tmp_path, write_wrdata, even_time(50e-9), "if", gains, if_tones)
    status, figures = run_post("if_frequency", tmp_path)
    assert status == 0
    assert len(figures) == 3 * len(post.IF_FREQUENCIES_MHZ)
    assert figures[f"gain_{low}_if_50mhz_db"] == pytest.approx(8.5, abs=0.01)
    assert figures[f"gain_{high}_if_175mhz_db"] == pytest.approx(7.45, abs=0.01)
    assert figures["gain_if_75mhz_db"] == pytest.approx(8.25, abs=0.01)
    assert figures["gain_if_125mhz_db"] == pytest.approx(7.45, abs=0.01)
    assert figures["gain_if_200mhz_db"] == pytest.approx(7.0, abs=0.01)


def test_if_frequency_short_run(tmp_path, run_post, write_wrdata):
    gains = {(load, mhz): 8.0 for load in post.LOADS for mhz in post.IF_FREQUENCIES_MHZ}
    write_sweep_runs(tmp_path, write_wrdata, even_time(30e-9), "if", gains, if_tones)
    assert run_post("if_frequency", tmp_path) == (1, {})


# An amplifier whose gain falls as 10 log10(1 + (A/A0)^2) reaches 1 dB of compression
# 5.868 dB below the level of A0.
SOFT_KNEE_DB = 10 * math.log10(10 ** 0.1 - 1)
GATE_RATIO = 0.9


def write_compression_runs(folder, write_wrdata, time, knees, small_signal=(8.6, 8.2)):
    gains = {}
    for load, knee, small in zip(post.LOADS, knees, small_signal):
        for level in post.RF_LEVELS_DBM:
            gains[load, level] = small - 10 * math.log10(1 + 10 ** ((level - knee) / 10))
    amplitudes = {level: GATE_RATIO * 0.316 * 10 ** (level / 20) for level in post.RF_LEVELS_DBM}
    write_sweep_runs(folder, write_wrdata, time, "rf", gains, fixed_tones, amplitudes)


# the load that compresses first is not the one with the lower gain
@pytest.mark.parametrize("knees, small_signal, worse", [
    ((5.0, 7.5), (8.6, 8.2), "grounded"),
    ((7.5, 5.0), (8.2, 8.6), "ac"),
])
def test_compression(tmp_path, run_post, write_wrdata, knees, small_signal, worse):
    write_compression_runs(tmp_path, write_wrdata, even_time(), knees, small_signal)
    status, figures = run_post("compression", tmp_path)
    assert status == 0
    p1db = min(knees) + SOFT_KNEE_DB
    assert figures["p1db_dbm"] == pytest.approx(p1db, abs=0.1)
    assert figures[f"p1db_{worse}_dbm"] == pytest.approx(p1db, abs=0.1)
    assert figures["p1db_grounded_dbm"] == pytest.approx(knees[0] + SOFT_KNEE_DB, abs=0.1)
    assert figures["p1db_ac_dbm"] == pytest.approx(knees[1] + SOFT_KNEE_DB, abs=0.1)
    gate_mvpp = 2e3 * GATE_RATIO * 0.316 * 10 ** (p1db / 20)
    assert figures["p1db_gate_mvpp"] == pytest.approx(gate_mvpp, rel=0.015)
    assert figures["small_signal_gain_db"] == pytest.approx(8.2, abs=0.01)
    assert figures["small_signal_gain_grounded_db"] == pytest.approx(small_signal[0], abs=0.01)
    assert figures["gain_rf_6_db"] == pytest.approx(
        min(small - 10 * math.log10(1 + 10 ** ((6 - knee) / 10)) for knee, small in zip(knees, small_signal)),
        abs=0.01)


def test_compression_not_reached(tmp_path, run_post, write_wrdata):
    write_compression_runs(tmp_path, write_wrdata, even_time(), (5.0, 20.0))
    assert run_post("compression", tmp_path) == (1, {})


def test_compression_missing_run(tmp_path, run_post, write_wrdata):
    write_compression_runs(tmp_path, write_wrdata, even_time(), (5.0, 7.5))
    (tmp_path / "rf_-30_grounded.txt").unlink()
    assert run_post("compression", tmp_path) == (1, {})


# Settling

def write_settling_run(path, write_wrdata, time, early_db, late_db, switch=30e-9):
    """Gain early_db until switch and late_db after it; input_diff steps by 10 mV there too."""
    rf = 0.01
    gain = np.where(time < switch, 10 ** (early_db / 20), 10 ** (late_db / 20))
    levels = {name: np.full_like(time, 0.9) for name in post.SETTLING_LEVELS}
    levels["input_diff"] = np.where(time < switch, 0.01, 0.0)
    write_wrdata(path, time, {
        "ifout": 0.8 + rf * gain * np.sin(TWO_PI * 1e8 * time) + 0.05 * np.cos(TWO_PI * 2.4e9 * time),
        "rfdiff": rf * np.cos(TWO_PI * 2.5e9 * time),
        **levels,
    })


def test_settling_windows():
    starts = post.settling_windows(500e-9)
    assert len(starts) == 13
    assert starts[0] == pytest.approx(10e-9)
    assert starts[-1] == pytest.approx(490e-9)
    assert len(post.settling_windows(499e-9)) == 12
    with pytest.raises(measure.MeasurementError):
        post.settling_windows(45e-9)


@pytest.mark.parametrize("early, late", [(6.0, 6.5), (6.5, 6.0)])
def test_settling(tmp_path, run_post, write_wrdata, early, late):
    time = np.linspace(0, 100e-9, 40001)
    write_settling_run(tmp_path / "settling.txt", write_wrdata, time, early, late)
    status, figures = run_post("settling", tmp_path)
    assert status == 0
    assert figures["window_gain_db"] == pytest.approx(early, abs=0.01)
    assert figures["settled_gain_db"] == pytest.approx(late, abs=0.01)
    assert figures["gain_at_50ns_db"] == pytest.approx(late, abs=0.01)
    assert figures["window_error_db"] == pytest.approx(early - late, abs=0.01)
    assert figures["largest_error_db"] == pytest.approx(early - late, abs=0.01)
    assert figures["input_diff_move_mv"] == pytest.approx(10, abs=0.01)
    assert figures["x_move_mv"] == pytest.approx(0, abs=1e-6)


def test_settling_short_run(tmp_path, run_post, write_wrdata):
    time = np.linspace(0, 40e-9, 16001)
    write_settling_run(tmp_path / "settling.txt", write_wrdata, time, 6.0, 6.0)
    assert run_post("settling", tmp_path) == (1, {})


def test_settling_missing_level(tmp_path, run_post, write_wrdata):
    time = np.linspace(0, 100e-9, 40001)
    write_wrdata(tmp_path / "settling.txt", time, {"ifout": np.sin(time), "rfdiff": np.cos(time)})
    assert run_post("settling", tmp_path) == (1, {})
