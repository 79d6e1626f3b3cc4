"""Figures from a bench's run folder, printed as name = number lines."""

import math
import os
import re
import sys
from pathlib import Path

from rhizo import measure

WINDOW_START = 10e-9
WINDOW_DURATION = 10e-9
LOADS = ("grounded", "ac")
SPREAD_LOWEST_TEMPERATURE = -40
SPREAD_HIGHEST_TEMPERATURE = 85
CORE_PREFIXES = ("m.xdut.xgm.", "m.xdut.xsq.")
BIAS_PREFIXES = ("m.xdut.xbm.", "m.xdut.xtr.")
MINIMUM_MARGIN = 0.050
IF_OUT_RANGE = (0.6, 1.2)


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
    reference = runs["small", "grounded"]
    supply = measure.window_mean(reference["time"], reference["isupply"], WINDOW_START, WINDOW_DURATION)

    deltas = {load: gains["large", load] - gains["small", load] for load in LOADS}
    figures = {
        "gain_db": measure.worst_gain(gains["small", load] for load in LOADS),
        "gain_delta_db": measure.worst_delta(deltas.values()),
        "supply_ma": supply * 1e3,
    }
    for load in LOADS:
        figures[f"gain_{load}_db"] = gains["small", load]
        figures[f"gain_large_{load}_db"] = gains["large", load]
        figures[f"delta_{load}_db"] = deltas[load]
    return figures


# Spread

def spread_figures(folder):
    gains = {}
    for path in folder.glob("spread_*.txt"):
        match = re.fullmatch(r"spread_(-?\d+)\.txt", path.name)
        if not match:
            raise measure.MeasurementError(f"{path}: no integer temperature in the name")
        temperature = int(match.group(1))
        data = measure.read_wrdata(path, ("ifout", "rfdiff"))
        gains[temperature] = measure.conversion_gain_db(data, start=WINDOW_START,
                                                        duration=WINDOW_DURATION)

    temperatures = sorted(gains)
    if len(temperatures) < 2:
        raise measure.MeasurementError(f"{folder}: spread needs two temperatures, found {temperatures}")
    if temperatures[0] > SPREAD_LOWEST_TEMPERATURE or temperatures[-1] < SPREAD_HIGHEST_TEMPERATURE:
        raise measure.MeasurementError(
            f"{folder}: temperatures {temperatures} do not reach "
            f"{SPREAD_LOWEST_TEMPERATURE} and {SPREAD_HIGHEST_TEMPERATURE} C")

    spread, worst, worst_temperature = measure.gain_spread({t: gains[t] for t in temperatures})
    print(f"lowest gain {worst:.3f} dB at {worst_temperature} C", file=sys.stderr)
    figures = {"spread_db": spread}
    for temperature in temperatures:
        label = f"m{-temperature}" if temperature < 0 else str(temperature)
        figures[f"gain_at_{label}_db"] = gains[temperature]
    return figures


# Headroom

def headroom_figures(folder):
    devices = measure.read_show(folder / "devices.txt")
    levels = measure.read_levels(folder / "levels.txt")
    if "if_out" not in levels:
        raise measure.MeasurementError(f"{folder / 'levels.txt'}: no if_out level")
    if_out = levels["if_out"]

    core_margin, core_device = min(measure.worst_margin(devices, prefix) for prefix in CORE_PREFIXES)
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


# Noise

def noise_figures(folder):
    levels = measure.read_levels(folder / "noise_levels.txt")
    missing = [name for name in ("gate_ratio", "onoise_total", "onoise_source", "temperature")
               if name not in levels]
    if missing:
        raise measure.MeasurementError(f"{folder / 'noise_levels.txt'}: no {', '.join(missing)}")
    running = measure.read_wrdata(folder / "conversion.txt", ("ifout", "rfdiff"))
    gain_db = measure.conversion_gain_db(running, start=WINDOW_START, duration=WINDOW_DURATION)

    figure = measure.dsb_noise_figure_db(levels["onoise_total"], levels["onoise_source"],
                                         levels["gate_ratio"], 10 ** (gain_db / 20), levels["temperature"])
    return {"nf_dsb_db": figure, "noise_conversion_gain_db": gain_db}


BENCHES = {
    "mixer": mixer_figures,
    "spread": spread_figures,
    "headroom": headroom_figures,
    "noise": noise_figures,
}

NOTES = {
    "noise": "nf_dsb_db is an estimate from .noise with the quad held in one state,"
             " scaled by the running mixer's conversion gain",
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
