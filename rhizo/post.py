"""Figures from a bench's run folder, printed as name = number lines."""

import math
import os
import re
import sys
from pathlib import Path

from rhizo import measure, netlist, noise
from rhizo.measure import WINDOW_DURATION, WINDOW_START

LOADS = ("grounded", "ac")
SPREAD_LOWEST_TEMPERATURE = -40
SPREAD_HIGHEST_TEMPERATURE = 85
# The core is drawn and extracted, so its devices are found by the nets on their gates.
CORE_CELL = "mixer_core"
CORE_PATH = "xdut.xcore"
GM_GATES = {"gate_p", "gate_n"}
QUAD_GATES = {"lo_p", "lo_n"}
BLEED_GATE = "bleed_gate"
MINIMUM_GM_DEVICES = 2
MINIMUM_QUAD_DEVICES = 4
BUFFER_PREFIX = "m.xdut.xib."
X_NODE_PREFIXES = ("m.xdut.xib.xm2.", "m.xdut.xib.xmpx.")
TAIL_PREFIXES = ("m.xdut.xib.xmt1.", "m.xdut.xib.xmt2.")
# gm device width over the gm_bias replica's (150 um against 37.5 um)
REPLICA_RATIO = 4
# 200 mVpp across the gates, 50 mV peak on each
LARGE_GATE_PEAK = 0.05
BIAS_PREFIXES = ("m.xdut.xbm.", "m.xdut.xtr.", "m.xdut.xgb.")
MINIMUM_MARGIN = 0.050
IF_OUT_RANGE = (0.6, 1.2)


def gains_by_name(folder, glob, pattern, what):
    """Gain of each run in folder named as glob, keyed by the integer groups of pattern
    (one group gives a plain integer key)."""
    gains = {}
    for path in folder.glob(glob):
        match = re.fullmatch(pattern, path.name)
        if not match:
            raise measure.MeasurementError(f"{path}: no {what} in the name")
        data = measure.read_wrdata(path, ("ifout", "rfdiff"))
        key = tuple(int(group) for group in match.groups())
        gains[key if len(key) > 1 else key[0]] = measure.conversion_gain_db(
            data, start=WINDOW_START, duration=WINDOW_DURATION)
    return gains


def tone_magnitudes(data, tones, start=WINDOW_START, duration=WINDOW_DURATION):
    """|amplitude| of each column at its frequency, given as {column: frequency}; none may be zero."""
    magnitudes = {column: abs(measure.tone_amplitude(data["time"], data[column], frequency, start, duration))
                  for column, frequency in tones.items()}
    silent = [column for column, value in magnitudes.items() if value == 0]
    if silent:
        raise measure.MeasurementError(f"no tone in {', '.join(silent)}")
    return magnitudes


def run_folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise measure.MeasurementError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise measure.MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


# Mixer

def mixer_figures(folder):
    runs = {(level, load): measure.read_wrdata(folder / f"gain_{level}_{load}.txt",
                                               ("ifout", "rfdiff", "isupply"))
            for load in LOADS for level in ("small", "large")}
    gains = {key: measure.conversion_gain_db(data, start=WINDOW_START, duration=WINDOW_DURATION)
             for key, data in runs.items()}
    supplies = {load: measure.window_mean(runs["small", load]["time"], runs["small", load]["isupply"],
                                          WINDOW_START, WINDOW_DURATION)
                for load in LOADS}

    deltas = {load: gains["large", load] - gains["small", load] for load in LOADS}
    figures = {
        "gain_db": measure.worst_gain(gains["small", load] for load in LOADS),
        "gain_delta_db": measure.worst_delta(deltas.values()),
        "supply_ma": supplies["grounded"] * 1e3,
        # the IP's own current: the AC-coupled load draws no DC
        "supply_ip_ma": supplies["ac"] * 1e3,
    }
    for load in LOADS:
        figures[f"gain_{load}_db"] = gains["small", load]
        figures[f"gain_large_{load}_db"] = gains["large", load]
        figures[f"delta_{load}_db"] = deltas[load]
    figures.update(operating_figures(folder))
    return figures


def core_listing(folder, devices):
    """The show entries of the core's gm and quad devices, found in the run's netlist."""
    transistors = netlist.core_transistors(folder, CORE_CELL, CORE_PATH)
    listed = []
    for gates, least in ((GM_GATES, MINIMUM_GM_DEVICES), (QUAD_GATES, MINIMUM_QUAD_DEVICES)):
        found = netlist.gated_by(transistors, gates)
        if len(found) < least:
            raise measure.MeasurementError(
                f"{len(found)} devices gated by {sorted(gates)}, expected {least} or more")
        listed.append(netlist.match_show(found, devices))
    return listed


def operating_figures(folder):
    """gm current against the replica's, and the buffer's worst saturation margin."""
    devices = measure.read_show(folder / "op_devices.txt")
    levels = measure.read_levels(folder / "op_levels.txt",
                                 ("id_replica", "gm_replica", "gmbs_replica", "vs_replica"))

    gm_devices, quad_devices = core_listing(folder, devices)
    gm_current = sum(abs(device["id"]) for device in gm_devices) / 2
    weighted = REPLICA_RATIO * levels["id_replica"]

    # the replica stands for a quarter of one gm side, on four times R_S
    side_gm = REPLICA_RATIO * measure.degenerated_gm(levels["gm_replica"], levels["gmbs_replica"],
                                                     levels["vs_replica"], levels["id_replica"])
    quad_current = sum(abs(device["id"]) for device in quad_devices) / 2
    signal_ratio = measure.signal_current_ratio(side_gm, LARGE_GATE_PEAK, quad_current)

    buffer_margin, buffer_device = measure.worst_margin(devices, BUFFER_PREFIX)
    x_margin, _ = min(measure.worst_margin(devices, prefix) for prefix in X_NODE_PREFIXES)
    tail_margin, _ = min(measure.worst_margin(devices, prefix) for prefix in TAIL_PREFIXES)
    print(f"worst buffer device {buffer_device}", file=sys.stderr)
    return {
        "id_gm_ua": gm_current * 1e6,
        "id_weighted_ua": weighted * 1e6,
        "id_ratio": gm_current / weighted,
        "id_quad_ua": quad_current * 1e6,
        "gm_side_ms": side_gm * 1e3,
        "signal_ratio": signal_ratio,
        "buffer_margin_mv": buffer_margin * 1e3,
        "x_margin_mv": x_margin * 1e3,
        "tail_margin_mv": tail_margin * 1e3,
    }


# Spread

def spread_figures(folder):
    """Spread on each load, and the worse of the two as spread_db."""
    figures = {}
    spreads = {}
    for load in LOADS:
        gains = gains_by_name(folder, f"spread_{load}_*.txt", rf"spread_{load}_(-?\d+)\.txt",
                              "integer temperature")
        temperatures = sorted(gains)
        if len(temperatures) < 2:
            raise measure.MeasurementError(f"{folder}: {load} spread needs two temperatures, found {temperatures}")
        if temperatures[0] > SPREAD_LOWEST_TEMPERATURE or temperatures[-1] < SPREAD_HIGHEST_TEMPERATURE:
            raise measure.MeasurementError(
                f"{folder}: {load} temperatures {temperatures} do not reach "
                f"{SPREAD_LOWEST_TEMPERATURE} and {SPREAD_HIGHEST_TEMPERATURE} C")

        spreads[load], _, worst_temperature = measure.gain_spread({t: gains[t] for t in temperatures})
        figures[f"spread_{load}_db"] = spreads[load]
        figures[f"lowest_gain_{load}_at_c"] = worst_temperature
        for temperature in temperatures:
            figures[f"gain_{load}_at_{measure.temperature_label(temperature)}_db"] = gains[temperature]
    return {"spread_db": max(spreads.values()), **figures}


# Headroom

def headroom_figures(folder):
    devices = measure.read_show(folder / "devices.txt")
    if_out = measure.read_levels(folder / "levels.txt", ("if_out",))["if_out"]

    gm_devices, quad_devices = core_listing(folder, devices)
    core_margin, core_device = measure.worst_margin(gm_devices + quad_devices, "")
    bias_margin, bias_device = min(
        measure.worst_margin(measure.bias_core_devices(devices, prefix), prefix)
        for prefix in BIAS_PREFIXES)
    print(f"worst gm/quad device {core_device}, worst bias device {bias_device}", file=sys.stderr)

    low, high = IF_OUT_RANGE
    passed = core_margin >= MINIMUM_MARGIN and low <= if_out <= high
    return {
        "pass": int(passed),
        "margin_mv": core_margin * 1e3,
        "if_out_v": if_out,
        "bias_margin_mv": bias_margin * 1e3,
    }


# Bias matching

BIAS_LEVELS = ("rise", "fall", "replica", "buffer", "lo")
# below these a reference or the gm pair has not started
RUNNING_RISE = 20e-6
RUNNING_FALL = 2e-6
RUNNING_GM = 150e-6


def gm_side_currents(transistors, devices):
    """Drain current of each gm side, summed over the fingers that its gate net drives."""
    sides = {}
    for gate in sorted(GM_GATES):
        found = netlist.gated_by(transistors, {gate})
        if not found:
            raise measure.MeasurementError(f"no device gated by {gate}")
        sides[gate] = sum(abs(entry["id"]) for entry in netlist.match_show(found, devices))
    return sides


def bleed_side_currents(transistors, devices):
    """Drain current of the bleed into each quad source node, summed over the fingers gated by
    bleed_gate and keyed by the gm gate whose drain shares that node."""
    quad_nets = {net for device in netlist.gated_by(transistors, QUAD_GATES) for net in (device["d"], device["s"])}
    side_of = {}
    for gate in sorted(GM_GATES):
        for device in netlist.gated_by(transistors, {gate}):
            for net in {device["d"], device["s"]} & quad_nets:
                if side_of.setdefault(net, gate) != gate:
                    raise measure.MeasurementError(f"quad source node {net} is on both gm sides")
    sides = dict.fromkeys(sorted(GM_GATES), 0.0)
    for device in netlist.gated_by(transistors, {BLEED_GATE}):
        nodes = {device["d"], device["s"]} & set(side_of)
        if len(nodes) != 1:
            raise measure.MeasurementError(f"bleed device {device['path']} reaches {len(nodes)} quad source nodes")
        (entry,) = netlist.match_show([device], devices)
        sides[side_of[nodes.pop()]] += abs(entry["id"])
    empty = [gate for gate, current in sides.items() if current == 0]
    if empty:
        raise measure.MeasurementError(f"no bleed current on the {', '.join(empty)} side")
    return sides


def bias_match_figures(folder):
    """Every bias current in uA, and whether every core runs. A sample whose references
    did not start is printed with running = 0, never dropped."""
    levels = measure.read_levels(folder / "bias_levels.txt", BIAS_LEVELS)
    devices = measure.read_show(folder / "bias_devices.txt")
    transistors = netlist.core_transistors(folder, CORE_CELL, CORE_PATH)
    sides = gm_side_currents(transistors, devices)
    bleed = bleed_side_currents(transistors, devices)
    currents = {name: abs(levels[name]) for name in BIAS_LEVELS}
    running = (currents["rise"] > RUNNING_RISE and currents["fall"] > RUNNING_FALL
               and min(sides.values()) > RUNNING_GM)
    return {
        "running": int(running),
        "rise_ua": currents["rise"] * 1e6,
        "fall_ua": currents["fall"] * 1e6,
        "sum_ua": (currents["rise"] + currents["fall"]) * 1e6,
        "replica_ua": currents["replica"] * 1e6,
        "gm_ua": sides["gate_p"] * 1e6,
        "gm_n_ua": sides["gate_n"] * 1e6,
        "bleed_ua": bleed["gate_p"] * 1e6,
        "bleed_n_ua": bleed["gate_n"] * 1e6,
        "buffer_ua": currents["buffer"] * 1e6,
        "lo_ua": currents["lo"] * 1e6,
    }


# Chain

def chain_figures(folder):
    data = measure.read_wrdata(folder / "chain.txt", ("ifout", "rfdiff", "ifd", "xnode"))
    magnitudes = tone_magnitudes(data, {"rfdiff": 2.5e9, "ifd": 100e6, "xnode": 100e6, "ifout": 100e6})

    def ratio_db(numerator, denominator):
        return 20 * math.log10(magnitudes[numerator] / magnitudes[denominator])

    return {
        "core_db": ratio_db("ifd", "rfdiff"),
        "buffer_db": ratio_db("xnode", "ifd"),
        "follower_db": ratio_db("ifout", "xnode"),
        "total_db": ratio_db("ifout", "rfdiff"),
    }


# Buffer block

BUFFER_WINDOW = (20e-9, 20e-9)


def buffer_figures(folder):
    data = measure.read_wrdata(folder / "buffer_large.txt",
                               ("ing", "ina", "outg", "outa", "xg", "followerg", "followera"))
    start, duration = BUFFER_WINDOW
    amplitude = tone_magnitudes(data, dict.fromkeys(("ing", "ina", "outg", "outa", "xg"), 100e6), start, duration)

    inside = (data["time"] >= start) & (data["time"] <= start + duration)
    return {
        "gain_large_grounded_db": 20 * math.log10(amplitude["outg"] / amplitude["ing"]),
        "gain_large_coupled_db": 20 * math.log10(amplitude["outa"] / amplitude["ina"]),
        "x_peak_v": amplitude["xg"],
        "if_out_peak_grounded_v": amplitude["outg"],
        "follower_min_grounded_ma": float(data["followerg"][inside].min()) * 1e3,
        "follower_min_coupled_ma": float(data["followera"][inside].min()) * 1e3,
    }


# Weighting

WEIGHTING_NOMINAL_UA = 75
WEIGHTING_TEMPERATURES = (-40, 27, 85)


def weighting_figures(folder):
    """Slope, sensitivity and the bias slope that cancels them on each load. The unsuffixed
    figures are the load with the lower gain at the nominal current and room temperature."""
    cold, room, hot = WEIGHTING_TEMPERATURES
    figures, gains = {}, {}
    for load in LOADS:
        gains[load] = gains_by_name(folder, f"weight_{load}_*.txt", rf"weight_{load}_(-?\d+)_(\d+)u\.txt",
                                    "temperature and current")
        for name, value in measure.weighting_figures(gains[load], WEIGHTING_NOMINAL_UA, cold, hot, room).items():
            figures[f"{name}_{load}"] = value
        for (temperature, current), gain in sorted(gains[load].items()):
            figures[f"gain_{load}_at_{measure.temperature_label(temperature)}_{current}ua_db"] = gain
    worse = min(LOADS, key=lambda load: gains[load][room, WEIGHTING_NOMINAL_UA])
    headline = {name[:-len(worse) - 1]: value for name, value in figures.items()
                if name.endswith(f"_{worse}") and not name.startswith("gain_")}
    return {**headline, **figures}


# Noise

NOISE_RF_FREQUENCY = 2.5e9
NOISE_IF_FREQUENCY = 100e6
NOISE_LO_FREQUENCY = 2.4e9
# the deck's own DFT of the LO at the quad gates against this one's
LO_AMPLITUDE_TOLERANCE = 0.01


def noise_figures(folder):
    levels = measure.read_levels(folder / "noise_levels.txt", ("lo_gate_amplitude", "phase_steps"))
    running = measure.read_wrdata(folder / "conversion.txt", ("ifout", "rfdiff", "lodiff"))
    gain_db = measure.conversion_gain_db(running, start=WINDOW_START, duration=WINDOW_DURATION)
    lo_amplitude = abs(measure.tone_amplitude(running["time"], running["lodiff"], NOISE_LO_FREQUENCY,
                                              WINDOW_START, WINDOW_DURATION))
    if abs(levels["lo_gate_amplitude"] / lo_amplitude - 1) > LO_AMPLITUDE_TOLERANCE:
        raise measure.MeasurementError(f"the deck held the quad for an LO of {levels['lo_gate_amplitude']} V, "
                                       f"but the running LO is {lo_amplitude:.6g} V at the gates")

    blocks = noise.device_blocks(netlist.read_netlist(folder / "cells.spice"))
    phases = noise.read_phases(folder, levels, blocks, NOISE_RF_FREQUENCY, NOISE_IF_FREQUENCY)
    temperature = noise.common_temperature(levels, len(phases) - 1)
    figures = noise.converged_estimate(phases, 10 ** (gain_db / 20), temperature)
    figures.update({
        "noise_conversion_gain_db": gain_db,
        "noise_lo_gate_mv": lo_amplitude * 1e3,
        "noise_phase_steps": len(phases) - 1,
        "noise_temperature_c": temperature,
    })
    return figures


# Settling

SETTLING_PERIOD = 40e-9
SETTLING_LEVELS = ("gate_cm", "if_diff", "if_cm", "lo_diff", "lo_gate_cm", "input_diff", "input_cm",
                   "x", "y", "fg", "cm", "fgr", "ibias_gm", "ibias_buf", "ibias_lo", "lo_cm")


def settling_windows(end, start=WINDOW_START, duration=WINDOW_DURATION, period=SETTLING_PERIOD):
    """Window starts from start, every period, that end out; the first is the rows' window."""
    count = int((end - start - duration) / period + 1e-6) + 1
    if count < 2:
        raise measure.MeasurementError(f"a run to {end:.4g} s holds fewer than two windows")
    return [start + index * period for index in range(count)]


def settling_figures(folder):
    """Gain in successive windows, and each level's move from the rows' window to the last one."""
    data = measure.read_wrdata(folder / "settling.txt", ("ifout", "rfdiff", *SETTLING_LEVELS))
    starts = settling_windows(data["time"][-1])
    gains = [measure.conversion_gain_db(data, start=start, duration=WINDOW_DURATION) for start in starts]
    settled = gains[-1]

    figures = {
        "window_gain_db": gains[0],
        "settled_gain_db": settled,
        "window_error_db": gains[0] - settled,
        "largest_error_db": max((gain - settled for gain in gains), key=abs),
    }
    for start, gain in zip(starts, gains):
        figures[f"gain_at_{round(start * 1e9)}ns_db"] = gain
    for name in SETTLING_LEVELS:
        first, last = (measure.window_mean(data["time"], data[name], start, WINDOW_DURATION)
                       for start in (starts[0], starts[-1]))
        figures[f"{name}_move_mv"] = (first - last) * 1e3
    return figures


# Datasheet curves

LO_LEVELS_DBM = (-6, -4.5, -3, -1.5, 0, 1.5, 3)
IF_FREQUENCIES_MHZ = (50, 75, 100, 125, 150, 175, 200)
RF_LEVELS_DBM = (-30, -24, -18, -15, *range(-12, 7))
CURVE_IF_FREQUENCY = 100e6
CURVE_RF_FREQUENCY = 2.5e9
CURVE_LO_FREQUENCY = 2.4e9
# Every tone of the IF sweep is a multiple of 25 MHz, so 40 ns holds whole periods of each.
IF_SWEEP_WINDOW = (10e-9, 40e-9)


def level_label(level):
    """-4.5 as m4p5 and 1.5 as 1p5, for figure names."""
    text = f"{abs(level):g}".replace(".", "p")
    return f"m{text}" if level < 0 else text


def sweep_gains(folder, prefix, points, tones, window=(WINDOW_START, WINDOW_DURATION)):
    """Gain and gate amplitude at each point on each load, keyed by (load, point).

    The runs are named prefix_POINT_LOAD.txt, with POINT as the deck's loop wrote it, and
    tones(point) gives their IF and RF frequencies.
    """
    gains, gates = {}, {}
    start, duration = window
    for load in LOADS:
        for point in points:
            data = measure.read_wrdata(folder / f"{prefix}_{point:g}_{load}.txt", ("ifout", "rfdiff"))
            if_frequency, rf_frequency = tones(point)
            gains[load, point] = measure.conversion_gain_db(data, if_frequency, rf_frequency, start, duration)
            gates[load, point] = abs(measure.tone_amplitude(data["time"], data["rfdiff"], rf_frequency,
                                                            start, duration))
    return gains, gates


def sweep_figures(gains, points, name):
    """Each point's gain on each load and the worse of the two."""
    figures = {}
    for point in points:
        label = name(point)
        figures[f"gain_{label}_db"] = measure.worst_gain(gains[load, point] for load in LOADS)
        for load in LOADS:
            figures[f"gain_{load}_{label}_db"] = gains[load, point]
    return figures


def read_run_levels(path):
    """The levels that a sweep deck lists, one a line after its comment lines, in order."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    levels = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        try:
            level = float(text)
        except ValueError:
            raise measure.MeasurementError(f"{path}:{number}: {text!r} is not a level") from None
        if not math.isfinite(level) or level in levels:
            raise measure.MeasurementError(f"{path}:{number}: level {text} is not finite or repeats")
        levels.append(level)
    if not levels:
        raise measure.MeasurementError(f"{path}: no levels")
    return levels


def lo_level_figures(folder):
    levels = read_run_levels(folder / "lo_levels.txt")
    gains, _ = sweep_gains(folder, "lo", levels, lambda level: (CURVE_IF_FREQUENCY, CURVE_RF_FREQUENCY))
    return sweep_figures(gains, levels, lambda level: f"lo_{level_label(level)}")


def if_frequency_figures(folder):
    gains, _ = sweep_gains(folder, "if", IF_FREQUENCIES_MHZ,
                           lambda mhz: (mhz * 1e6, CURVE_LO_FREQUENCY + mhz * 1e6), IF_SWEEP_WINDOW)
    return sweep_figures(gains, IF_FREQUENCIES_MHZ, lambda mhz: f"if_{mhz}mhz")


def compression_figures(folder):
    """Gain at each RF level, and the input 1 dB compression point at the source and at the gates.

    The lower of the two loads' points is p1db_dbm, and p1db_gate_mvpp is that load's.
    """
    gains, gates = sweep_gains(folder, "rf", RF_LEVELS_DBM, lambda level: (CURVE_IF_FREQUENCY, CURVE_RF_FREQUENCY))

    points = {}
    figures = {}
    for load in LOADS:
        curve = [gains[load, level] for level in RF_LEVELS_DBM]
        p1db = measure.compression_point(RF_LEVELS_DBM, curve)
        gate = measure.interpolate_db(RF_LEVELS_DBM, [gates[load, level] for level in RF_LEVELS_DBM], p1db)
        points[load] = p1db, 2 * gate * 1e3
        figures[f"small_signal_gain_{load}_db"] = curve[0]
        figures[f"p1db_{load}_dbm"] = p1db
        figures[f"p1db_gate_{load}_mvpp"] = points[load][1]

    worse = min(LOADS, key=lambda load: points[load][0])
    return {
        "p1db_dbm": points[worse][0],
        "p1db_gate_mvpp": points[worse][1],
        "small_signal_gain_db": measure.worst_gain(gains[load, RF_LEVELS_DBM[0]] for load in LOADS),
        **figures,
        **sweep_figures(gains, RF_LEVELS_DBM, lambda level: f"rf_{level_label(level)}"),
    }


BENCHES = {
    "mixer": mixer_figures,
    "spread": spread_figures,
    "headroom": headroom_figures,
    "bias_match": bias_match_figures,
    "noise": noise_figures,
    "weighting": weighting_figures,
    "chain": chain_figures,
    "if_buffer": buffer_figures,
    "lo_level": lo_level_figures,
    "if_frequency": if_frequency_figures,
    "compression": compression_figures,
    "settling": settling_figures,
}

NOTES = {
    "noise": "nf_dsb_db is an estimate from .noise with the quad held at phases of the running LO,"
             " the gm stage and gate feed taken at the RF, the quad's own noise taken at the IF and, for"
             " what the LO's harmonics fold down, at the RF, set against the source through the running"
             " mixer's conversion gain. nf_dsb_bound_db is an upper bound on it under the same"
             " quasi-static, white-noise assumptions",
}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    names = sorted([*BENCHES, "startup"])
    if len(arguments) != 1 or arguments[0] not in names:
        print(f"usage: python3 -m rhizo.post {'|'.join(names)}", file=sys.stderr)
        return 2
    bench = arguments[0]

    try:
        folder = run_folder()
        if bench == "startup":
            # Imported here so that a fault in it stops only this bench.
            from rhizo import startup
            return startup.main()
        figures = BENCHES[bench](folder)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise measure.MeasurementError(f"{name} is {value}")
    except measure.MeasurementError as error:
        print(f"rhizo.post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")
    if bench in NOTES:
        print(f"note: {NOTES[bench]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
