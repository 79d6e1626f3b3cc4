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
    (folder / "op_levels.txt").write_text("id_replica 0.0001875\ngm_replica 0.002\ngmbs_replica 0.0004\n"
                                          "vs_replica 0.0375\nlarge_leg 0.054\n")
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
    # replica on 200 ohm: Gm = 2 mS / (1 + 2.4 mS * 200 ohm), four of it against 0.75 mA of quad
    assert figures["id_quad_ua"] == pytest.approx(750.0)
    assert figures["gm_side_ms"] == pytest.approx(4 * 2 / 1.48, rel=1e-6)
    assert figures["signal_ratio"] == pytest.approx(4 * 2e-3 / 1.48 * 0.05 / 0.75e-3, rel=1e-6)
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


@pytest.mark.parametrize("fault", ["no_devices", "no_levels", "no_replica", "no_replica_gm", "dead_replica", "no_buffer"])
def test_mixer_bad_operating_point(tmp_path, run_post, write_wrdata, uneven_time, fault):
    write_mixer_runs(tmp_path, write_wrdata, uneven_time(), {"grounded": 12.0, "ac": 11.0},
                     {"grounded": 0.1, "ac": 0.1})
    if fault == "no_devices":
        (tmp_path / "op_devices.txt").unlink()
    elif fault == "no_levels":
        (tmp_path / "op_levels.txt").unlink()
    elif fault == "no_replica":
        (tmp_path / "op_levels.txt").write_text("large_leg 0.054\n")
    elif fault == "no_replica_gm":
        text = (tmp_path / "op_levels.txt").read_text()
        (tmp_path / "op_levels.txt").write_text(text.replace("gm_replica 0.002\n", ""))
    elif fault == "dead_replica":
        text = (tmp_path / "op_levels.txt").read_text()
        (tmp_path / "op_levels.txt").write_text(text.replace("vs_replica 0.0375", "vs_replica 0"))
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


# Bias matching

BIAS_LEVELS = "rise 6.6e-05\nfall 4.8e-06\nreplica 0.000212\nbuffer 2.5e-05\nlo -5.1e-05\n"


# two bleed fingers a side, added to the extracted excerpt, one of them listed drain to source
BLEED_DEVICES = (
    "X90 drain_p bleed_gate xbl_src_p xbl_src_p sky130_fd_pr__pfet_01v8 w=6 l=0.15",
    "X91 xbl_src_p bleed_gate drain_p xbl_src_p sky130_fd_pr__pfet_01v8 w=6 l=0.15",
    "X92 drain_n bleed_gate xbl_src_n xbl_src_n sky130_fd_pr__pfet_01v8 w=6 l=0.15",
    "X93 drain_n bleed_gate xbl_src_n xbl_src_n sky130_fd_pr__pfet_01v8 w=6 l=0.15",
)
BLEED_SHOW = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xcore.x90.msky m.xdut.xcore.x91.msky m.xdut.xcore.x92.msky m.xdut.xcore.x93.msky
      model xdut.xcore.x90:pshort xdut.xcore.x91:pshort xdut.xcore.x92:pshort xdut.xcore.x93:pshort
         id              -2.5e-05               2.6e-05              -2.4e-05              -2.4e-05
        vds                 -0.75                  0.75                 -0.75                 -0.75
      vdsat                  -0.2                   0.2                  -0.2                  -0.2
"""


def write_bias_run(folder, cases, levels=BIAS_LEVELS, bleed=BLEED_DEVICES):
    (folder / "bias_devices.txt").write_text((cases / "show_extracted.txt").read_text() + BLEED_SHOW)
    text = (cases / "core_extracted.spice").read_text()
    text = text.replace(".subckt mixer_core gate_p gate_n lo_p lo_n if_p if_n vdd vss",
                        ".subckt mixer_core gate_p gate_n lo_p lo_n if_p if_n bleed_gate vdd vss")
    head, _, tail = text.partition("\n.ends")
    (folder / "cells.spice").write_text("\n".join((head, *bleed)) + "\n.ends" + tail)
    if levels is not None:
        (folder / "bias_levels.txt").write_text(levels)


def test_bias_match_extracted(tmp_path, cases, run_post):
    """Each gm side is the sum of the fingers on its gate net; the dummies carry nothing."""
    write_bias_run(tmp_path, cases)
    status, figures = run_post("bias_match", tmp_path)
    assert status == 0
    assert figures["gm_ua"] == pytest.approx(72.0)
    assert figures["gm_n_ua"] == pytest.approx(72.0)
    assert figures["sum_ua"] == pytest.approx(70.8)
    assert figures["lo_ua"] == pytest.approx(51.0)
    assert figures["bleed_ua"] == pytest.approx(51.0)
    assert figures["bleed_n_ua"] == pytest.approx(48.0)


@pytest.mark.parametrize("bleed", [
    BLEED_DEVICES[:2],
    (BLEED_DEVICES[0], BLEED_DEVICES[1], BLEED_DEVICES[2].replace("drain_n", "if_n"), BLEED_DEVICES[3]),
    (*BLEED_DEVICES[:3], BLEED_DEVICES[3].replace("xbl_src_n xbl_src_n", "drain_p xbl_src_n")),
])
def test_bias_match_bleed_not_found(tmp_path, cases, run_post, bleed):
    """A side without bleed, or a bleed finger that lands on no quad source node or on both, fails."""
    write_bias_run(tmp_path, cases, bleed=bleed)
    assert run_post("bias_match", tmp_path) == (1, {})


@pytest.mark.parametrize("side, other", [("x3.", "x9."), ("x9.", "x3.")])
def test_bias_match_sides_apart(tmp_path, cases, run_post, side, other):
    write_bias_run(tmp_path, cases)
    devices = tmp_path / "bias_devices.txt"
    lines = devices.read_text().splitlines()
    # the second group lists x3, x4, x9 and x15 in that order
    index = next(number for number, line in enumerate(lines) if "xcore.x3." in line)
    order = lines[index].split()[1:]
    column = next(position for position, name in enumerate(order) if f"xcore.{side}" in name)
    current = lines[index + 2].split()
    current[1 + column] = "4.6e-05"
    lines[index + 2] = "         " + "  ".join(current)
    devices.write_text("\n".join(lines) + "\n")
    status, figures = run_post("bias_match", tmp_path)
    expected = {"x3.": ("gm_ua", "gm_n_ua"), "x9.": ("gm_n_ua", "gm_ua")}[side]
    assert status == 0
    assert figures[expected[0]] == pytest.approx(82.0)
    assert figures[expected[1]] == pytest.approx(72.0)


@pytest.mark.parametrize("levels, running", [
    (BIAS_LEVELS, 0),
    (BIAS_LEVELS.replace("rise 6.6e-05", "rise 1e-09"), 0),
    (BIAS_LEVELS.replace("fall 4.8e-06", "fall 1e-09"), 0),
])
def test_bias_match_not_running(tmp_path, cases, run_post, levels, running):
    """A sample whose core has not started still prints every figure, with running = 0. The
    excerpt's gm sides carry 72 uA, under the 150 uA of a running pair."""
    write_bias_run(tmp_path, cases, levels)
    status, figures = run_post("bias_match", tmp_path)
    assert status == 0
    assert figures["running"] == running
    assert "rise_ua" in figures and "gm_ua" in figures


def test_bias_match_running(tmp_path, cases, run_post, monkeypatch):
    monkeypatch.setattr(post, "RUNNING_GM", 50e-6)
    write_bias_run(tmp_path, cases)
    status, figures = run_post("bias_match", tmp_path)
    assert (status, figures["running"]) == (0, 1)


@pytest.mark.parametrize("levels", [None, "rise 6.6e-05\n", BIAS_LEVELS + "lo 1e-05\n", "rise six\n"])
def test_bias_match_bad_run(tmp_path, cases, run_post, levels):
    write_bias_run(tmp_path, cases, levels)
    assert run_post("bias_match", tmp_path) == (1, {})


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

NOISE_STEPS = 4
NOISE_GAIN_DB = 6.0
NOISE_GATE_RATIO = 0.9
NOISE_PORT = complex(40, -250)
LO_AMPLITUDE = 0.29
# the quad element's density across the IF ports at the RF at the LO's peaks, twice the source's
QUAD_AT_PEAK = 2e-9
# element names as ngspice gives them, and the devices of tests/cases/noise_cells.spice
NOISE_NAMES = {
    "gm": "onoise.m.xcore.x5.msky130_fd_pr__nfet_01v8",
    "rs": "onoise_r.xcore.x12.x0.rbody",
    "gate_feed": "onoise_r.xgb.xrg1.rbody",
    "quad": "onoise.m.xcore.x0.msky130_fd_pr__nfet_01v8",
    "rl": "onoise_r.xcore.x33.x0.rbody",
    "buffer": "onoise.m.xib.xm1.msky130_fd_pr__nfet_01v8",
    "bias": "onoise.m.xbm.xmn1.msky130_fd_pr__nfet_01v8",
    "other": "onoise_rload",
    "source": "onoise_rsrcp",
}


def write_noise_run(folder, write_wrdata, write_noise_raw, time, rf_ratios, quad_peak, quad_crossing,
                    lo_amplitude=LO_AMPLITUDE):
    """A noise run of a quad that steers as cos(theta), so the signal converts with 1/2 and
    the RF blocks' noise reaches the IF at rf_ratios times the source's in both sidebands."""
    shutil.copy(ROOT / "tests" / "cases" / "noise_cells.spice", folder / "cells.spice")
    write_wrdata(folder / "conversion.txt", time, {
        "ifout": 0.9 + 0.02 * 10 ** (NOISE_GAIN_DB / 20) * np.sin(TWO_PI * 1e8 * time),
        "rfdiff": 0.02 * np.cos(TWO_PI * 2.5e9 * time),
        "lodiff": lo_amplitude * np.cos(TWO_PI * 2.4e9 * time),
    })
    levels = [f"lo_gate_amplitude {LO_AMPLITUDE}", f"phase_steps {NOISE_STEPS}"]
    for index in range(NOISE_STEPS + 1):
        angle = np.pi * index / NOISE_STEPS
        steering = np.cos(angle)
        open_voltage = 1e-3 * steering * NOISE_PORT
        levels += [f"theta_{index} {angle:.6g}", f"temperature_{index} 27", f"gate_ratio_{index} {NOISE_GATE_RATIO}",
                   f"open_re_{index} {open_voltage.real}", f"open_im_{index} {open_voltage.imag}",
                   f"port_re_{index} {NOISE_PORT.real}", f"port_im_{index} {NOISE_PORT.imag}"]
        source = abs(steering) * 1e-9
        write_noise_raw(folder / f"noise_rf_{index}.raw", 2.5e9, {
            **{NOISE_NAMES[block]: source * np.sqrt(ratio) for block, ratio in {**rf_ratios, "source": 1.0}.items()},
            NOISE_NAMES["quad"]: QUAD_AT_PEAK if abs(steering) > 0.99 else 0.0})
        quad = quad_peak if abs(steering) > 0.99 else quad_crossing if abs(steering) < 0.01 else 0.0
        write_noise_raw(folder / f"noise_if_{index}.raw", 1e8, {
            NOISE_NAMES["quad"]: quad, NOISE_NAMES["rl"]: 8e-9, NOISE_NAMES["buffer"]: 12e-9,
            NOISE_NAMES["gm"]: 50e-9, NOISE_NAMES["source"]: 5e-9})
    (folder / "noise_levels.txt").write_text("\n".join(levels) + "\n")


def expected_noise_figure(rf_ratios, quad_peak, quad_crossing, bound=False):
    gain = 10 ** (NOISE_GAIN_DB / 20)
    source = measure.dsb_source_noise_at_if(NOISE_GATE_RATIO, gain, 27)
    # Trapezoid weights of five phases are 1/8 at the ends and 1/4 between. The quad's
    # element keeps its mean at the IF. Its current at the ports, 2 of the source's at the
    # peaks, averages 2/4 with a mean square of 4/4, and the steering's fundamental of 1/2
    # carries a current power P to the IF as 2 P times the source's noise. The bound takes
    # the mean square in place of the variance.
    at_if = (quad_peak / 4 + quad_crossing / 4) ** 2 + 8e-9 ** 2 + 12e-9 ** 2
    folded = 2 * (4 / 4 - (0 if bound else (2 / 4) ** 2))
    return 10 * math.log10(1 + sum(rf_ratios.values()) + folded + at_if / source)


@pytest.mark.parametrize("rf_ratios, quad_peak, quad_crossing", [
    ({"gm": 6.0, "rs": 1.5, "gate_feed": 0.2}, 3e-9, 40e-9),
    ({"gm": 1.5, "rs": 6.0, "gate_feed": 0.2}, 40e-9, 3e-9),
])
def test_noise(tmp_path, monkeypatch, capsys, write_wrdata, write_noise_raw, uneven_time,
               rf_ratios, quad_peak, quad_crossing):
    write_noise_run(tmp_path, write_wrdata, write_noise_raw, uneven_time(), rf_ratios, quad_peak, quad_crossing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}
    assert figures["nf_dsb_db"] == pytest.approx(expected_noise_figure(rf_ratios, quad_peak, quad_crossing),
                                                 abs=0.01)
    assert figures["nf_dsb_bound_db"] == pytest.approx(
        expected_noise_figure(rf_ratios, quad_peak, quad_crossing, bound=True), abs=0.01)
    assert figures["noise_share_quad_if"] + figures["noise_share_quad_folded"] == pytest.approx(
        figures["noise_share_quad"], abs=2e-6)
    assert figures["noise_harmonic_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["noise_share_gm"] / figures["noise_share_rs"] == pytest.approx(
        rf_ratios["gm"] / rf_ratios["rs"], rel=1e-3)
    assert figures["noise_conversion_gain_db"] == pytest.approx(NOISE_GAIN_DB, abs=0.01)
    assert figures["noise_lo_gate_mv"] == pytest.approx(LO_AMPLITUDE * 1e3, rel=1e-3)
    assert figures["noise_phase_steps"] == NOISE_STEPS
    assert figures["noise_temperature_c"] == 27
    assert any(line.startswith("note:") and "estimate from .noise" in line for line in lines)


@pytest.mark.parametrize("fault", ["missing_levels", "missing_name", "missing_run", "missing_raw", "garbled_raw",
                                   "swapped_bands", "missing_netlist", "odd_steps", "other_lo"])
def test_noise_bad_run(tmp_path, run_post, write_wrdata, write_noise_raw, uneven_time, fault):
    write_noise_run(tmp_path, write_wrdata, write_noise_raw, uneven_time(), {"gm": 2.0, "rs": 1.0, "gate_feed": 0.1},
                    3e-9, 40e-9, lo_amplitude=0.2 if fault == "other_lo" else LO_AMPLITUDE)
    levels = tmp_path / "noise_levels.txt"
    if fault == "missing_levels":
        levels.unlink()
    if fault == "missing_name":
        levels.write_text(levels.read_text().replace("port_im_3", "port_imag_3"))
    if fault == "odd_steps":
        levels.write_text(levels.read_text().replace("phase_steps 4", "phase_steps 3"))
    if fault == "missing_run":
        (tmp_path / "conversion.txt").unlink()
    if fault == "missing_raw":
        (tmp_path / "noise_if_2.raw").unlink()
    if fault == "garbled_raw":
        raw = tmp_path / "noise_rf_1.raw"
        raw.write_text(raw.read_text().replace("Values:", ""))
    if fault == "swapped_bands":
        (tmp_path / "noise_rf_0.raw").rename(tmp_path / "spare.raw")
        (tmp_path / "noise_if_0.raw").rename(tmp_path / "noise_rf_0.raw")
        (tmp_path / "spare.raw").rename(tmp_path / "noise_if_0.raw")
    if fault == "missing_netlist":
        (tmp_path / "cells.spice").unlink()
    status, figures = run_post("noise", tmp_path)
    assert status == 1
    assert figures == {}


# Weighting

WEIGHTING_GAINS = {(-40, 75): 6.0, (85, 75): 4.75, (27, 50): 4.9, (27, 75): 5.2, (27, 100): 5.3}


def write_weighting_runs(folder, write_wrdata, time, gains, offsets=None):
    """The same table on both loads, the AC-coupled one shifted by offsets[(temperature, current)]."""
    offsets = offsets or {}
    for load in post.LOADS:
        for key, gain in gains.items():
            shift = offsets.get(key, 0.0) if load == "ac" else 0.0
            temperature, current = key
            write_gain_run(write_wrdata, folder / f"weight_{load}_{temperature}_{current}u.txt", time,
                           gain + shift)


@pytest.mark.parametrize("offset, worse", [(-0.5, "ac"), (0.5, "grounded")])
def test_weighting(tmp_path, run_post, write_wrdata, uneven_time, offset, worse):
    """The AC-coupled load's gain falls 0.5 dB more, or less, from cold to hot, and is the lower
    or the higher at room temperature; the headline figures follow the load with the lower gain."""
    offsets = {(85, 75): offset, (27, 75): offset}
    write_weighting_runs(tmp_path, write_wrdata, uneven_time(), WEIGHTING_GAINS, offsets)
    status, figures = run_post("weighting", tmp_path)
    assert status == 0
    assert figures["slope_db_per_k_grounded"] == pytest.approx(-0.01, abs=2e-4)
    ac_slope = (4.75 + offsets[85, 75] - 6.0) / 125
    assert figures["slope_db_per_k_ac"] == pytest.approx(ac_slope, abs=2e-4)
    assert figures["slope_db_per_k"] == pytest.approx(figures[f"slope_db_per_k_{worse}"])
    assert figures["gain_grounded_at_m40_75ua_db"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("name", ["weight_grounded_cold_125u.txt", "weight_ac_27_125.txt"])
def test_weighting_bad_name(tmp_path, run_post, write_wrdata, uneven_time, name):
    write_weighting_runs(tmp_path, write_wrdata, uneven_time(), WEIGHTING_GAINS)
    write_gain_run(write_wrdata, tmp_path / name, uneven_time(), 5.0)
    assert run_post("weighting", tmp_path) == (1, {})


def test_weighting_one_load_missing(tmp_path, run_post, write_wrdata, uneven_time):
    write_weighting_runs(tmp_path, write_wrdata, uneven_time(), WEIGHTING_GAINS)
    for path in tmp_path.glob("weight_ac_*.txt"):
        path.unlink()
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

def write_buffer_run(path, write_wrdata, time, gain_grounded_db, gain_coupled_db, sink_dip,
                     drive_grounded=0.1, drive_coupled=0.1):
    tone = np.sin(TWO_PI * 1e8 * time)
    write_wrdata(path, time, {
        "ing": drive_grounded * tone,
        "ina": drive_coupled * tone,
        "outg": 0.8 + drive_grounded * 10 ** (gain_grounded_db / 20) * tone,
        "outa": 0.85 + drive_coupled * 10 ** (gain_coupled_db / 20) * tone,
        "xg": 1.0 - 0.25 * tone,
        "followerg": 1.2e-3 - 0.4e-3 * tone,
        "followera": 0.6e-3 - sink_dip * tone,
    })


# Each load has its own drive, so a gain taken against the other load's input is off by 4.4 dB.
@pytest.mark.parametrize("grounded, coupled, drives", [
    (0.5, -0.2, (0.1, 0.06)),
    (-0.2, 0.5, (0.06, 0.1)),
])
def test_buffer(tmp_path, run_post, write_wrdata, grounded, coupled, drives):
    time = np.linspace(0, 40e-9, 8001)
    write_buffer_run(tmp_path / "buffer_large.txt", write_wrdata, time, grounded, coupled, 0.3e-3, *drives)
    status, figures = run_post("if_buffer", tmp_path)
    assert status == 0
    assert figures["gain_large_grounded_db"] == pytest.approx(grounded, abs=0.01)
    assert figures["gain_large_coupled_db"] == pytest.approx(coupled, abs=0.01)
    assert figures["if_out_peak_grounded_v"] == pytest.approx(drives[0] * 10 ** (grounded / 20), rel=1e-3)
    assert figures["x_peak_v"] == pytest.approx(0.25, rel=1e-3)
    assert figures["follower_min_grounded_ma"] == pytest.approx(0.8, rel=1e-3)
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
    write_lo_levels(tmp_path, post.LO_LEVELS_DBM)
    status, figures = run_post("lo_level", tmp_path)
    assert status == 0
    assert len(figures) == 3 * len(post.LO_LEVELS_DBM)
    assert figures[f"gain_{steep}_lo_m6_db"] == pytest.approx(4.6, abs=0.01)
    assert figures[f"gain_{shallow}_lo_m4p5_db"] == pytest.approx(5.85, abs=0.01)
    assert figures["gain_lo_m6_db"] == pytest.approx(4.6, abs=0.01)
    assert figures["gain_lo_1p5_db"] == pytest.approx(7.6, abs=0.01)
    assert figures["gain_lo_3_db"] == pytest.approx(8.1, abs=0.01)


def write_lo_levels(folder, levels):
    (folder / "lo_levels.txt").write_text("* LO levels of this run, dBm\n" + "".join(f"{level:g}\n" for level in levels))


# the weak-LO row's run: -6 dBm alone, the AC-coupled load the worse
def test_lo_level_single(tmp_path, run_post, write_wrdata, uneven_time):
    gains = {("grounded", -6): 3.4, ("ac", -6): 2.9}
    write_sweep_runs(tmp_path, write_wrdata, uneven_time(), "lo", gains, fixed_tones)
    write_lo_levels(tmp_path, (-6,))
    status, figures = run_post("lo_level", tmp_path)
    assert status == 0
    assert figures == pytest.approx({"gain_lo_m6_db": 2.9, "gain_grounded_lo_m6_db": 3.4, "gain_ac_lo_m6_db": 2.9},
                                    abs=0.01)


@pytest.mark.parametrize("fault", ["missing", "garbled", "no_levels", "levels_garbled", "level_unrun", "repeated"])
def test_lo_level_bad_run(tmp_path, run_post, write_wrdata, uneven_time, fault):
    gains = {(load, level): 7.0 for load in post.LOADS for level in post.LO_LEVELS_DBM}
    write_sweep_runs(tmp_path, write_wrdata, uneven_time(), "lo", gains, fixed_tones)
    write_lo_levels(tmp_path, post.LO_LEVELS_DBM)
    path = tmp_path / "lo_-1.5_ac.txt"
    levels = tmp_path / "lo_levels.txt"
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        path.write_text(path.read_text().replace("e-", "x-", 1))
    elif fault == "no_levels":
        levels.unlink()
    elif fault == "levels_garbled":
        levels.write_text(levels.read_text().replace("-4.5", "-4,5"))
    elif fault == "level_unrun":
        write_lo_levels(tmp_path, (*post.LO_LEVELS_DBM, 4.5))
    else:
        write_lo_levels(tmp_path, (-6, -3, -6))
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
