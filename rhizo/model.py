"""Conversion gain as the product of the mixer's stages, each stage simulated alone at the corner."""

import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from rhizo import compression, measure, netlist, noise_model
from rhizo.spice import MODEL_DECKS, ROOT, Session

IF_FREQUENCY = 100e6
RF_FREQUENCY = 2.5e9
LO_FREQUENCY = 2.4e9
LOADS = ("grounded", "ac")
TEMPERATURES = (-40, -15, 10, 35, 60, 85)
ROOM = 27

# into each IF port of the running deck for its impedance
IF_CURRENT = 1e-5
# the running deck's settling, then a window of whole periods of the IF, RF and LO
SETTLE = 3e-9
WINDOW = 10e-9

RISING_CELL = "beta_multiplier"
FALLING_CELL = "threshold_reference"
GM_OUTPUT = "i_gm"

STAGE_COLUMNS = (
    "weighting", "temperature", "gm_bias_ua", "lo_bias_ua", "buffer_bias_ua",
    "gm_ms", "switching_factor", "if_z_re", "if_z_im",
    "buffer_grounded", "buffer_ac", "chain_grounded", "chain_ac",
)


@dataclass(frozen=True)
class Weighting:
    """Output fingers of the rising and falling references that feed gm_bias."""
    rising: float
    falling: float

    def current(self, rising_finger, falling_finger):
        return self.rising * rising_finger + self.falling * falling_finger


# Stage equations

def ideal_core_gain(transconductance, load_resistance):
    """Differential IF over differential RF of a quad that commutates instantly."""
    return 2 / math.pi * transconductance * load_resistance


def switching_factor(if_current, gate_voltage, transconductance):
    """IF current over what an instantly switched quad would give from the same Gm."""
    if transconductance <= 0 or gate_voltage <= 0:
        raise measure.MeasurementError(f"Gm {transconductance} and gate amplitude {gate_voltage} must be positive")
    return if_current / (ideal_core_gain(transconductance, 1.0) * gate_voltage)


def stage_gains_db(row):
    """Gain on each load, in dB, from one row of the stage table."""
    impedance = abs(complex(row["if_z_re"], row["if_z_im"]))
    core = row["switching_factor"] * ideal_core_gain(row["gm_ms"] * 1e-3, impedance)
    return {load: 20 * math.log10(core * row[f"chain_{load}"]) for load in LOADS}


def worst(values):
    """The key and value of the lowest entry."""
    if not values:
        raise measure.MeasurementError("no values to choose from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{key}: non-finite value {value}")
    key = min(values, key=values.get)
    return key, values[key]


def rising_only(design, rising_finger, falling_finger):
    """The design's current at room temperature, from rising fingers alone."""
    return Weighting(design.rising + design.falling * falling_finger / rising_finger, 0.0)


# Stage table

def write_stage_table(path, rows):
    with Path(path).open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=STAGE_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({column: row[column] for column in STAGE_COLUMNS})


def read_stage_table(path):
    """{(weighting, temperature): row} from a stage table. Every column must be there and
    numeric, and a weighting must not give one temperature twice."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no stage table")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [column for column in STAGE_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise measure.MeasurementError(f"{path}: no column {', '.join(missing)}")
        table = {}
        for number, record in enumerate(reader, start=2):
            if None in record or any(record[column] in (None, "") for column in STAGE_COLUMNS):
                raise measure.MeasurementError(f"{path}:{number}: wrong number of fields")
            row = {"weighting": record["weighting"]}
            for column in STAGE_COLUMNS[1:]:
                try:
                    row[column] = float(record[column])
                except ValueError:
                    raise measure.MeasurementError(
                        f"{path}:{number}: {column} is {record[column]!r}, not a number") from None
                if not math.isfinite(row[column]):
                    raise measure.MeasurementError(f"{path}:{number}: {column} is not finite")
            key = (row["weighting"], row["temperature"])
            if key in table:
                raise measure.MeasurementError(f"{path}:{number}: {key[0]} at {key[1]} C given twice")
            table[key] = row
    if not table:
        raise measure.MeasurementError(f"{path}: no rows")
    return table


def gain_curve(table, weighting):
    """{temperature: worse-load gain} of one weighting."""
    curve = {}
    for (name, temperature), row in sorted(table.items()):
        if name == weighting:
            curve[temperature] = worst(stage_gains_db(row))[1]
    if len(curve) < 2:
        raise measure.MeasurementError(f"weighting {weighting!r} has {len(curve)} temperatures in the table")
    return curve


# Bias references

def output_fingers(text, cell, port=GM_OUTPUT):
    """Fingers of the MOS devices of cell whose drain is port."""
    subcircuits = netlist.read_subcircuits(text)
    if cell not in subcircuits:
        raise measure.MeasurementError(f"no .subckt {cell} in the netlist")
    fingers = 0.0
    for fields in subcircuits[cell][1]:
        connections = [field for field in fields[1:] if "=" not in field]
        if len(connections) == 5 and connections[-1] in netlist.MOS_MODELS and connections[0] == port:
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            try:
                fingers += float(parameters.get("m", "1"))
            except ValueError:
                raise measure.MeasurementError(f"{cell}: {fields[0]} has m={parameters['m']!r}") from None
    if fingers <= 0:
        raise measure.MeasurementError(f"{cell}: no device drives {port}")
    return fingers


def run_bias(session):
    session.run_deck("model_bias", MODEL_DECKS / "bias.sp", "Model: bias references over temperature, outputs held",
                     ["bias.txt"])
    return read_bias(session.folder / "bias.txt")


def read_bias(path):
    """{temperature: {rise, fall, buffer, lo}} in amperes, from the bias sweep."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no bias sweep")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    columns = ("temp-sweep", "rise", "fall", "buffer", "lo")
    if not rows or tuple(rows[0]) != columns:
        raise measure.MeasurementError(f"{path}: columns {rows[:1]}, expected {columns}")
    bias = {}
    for number, fields in enumerate(rows[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise measure.MeasurementError(f"{path}:{number}: non-numeric field in {fields}") from None
        if len(values) != len(columns):
            raise measure.MeasurementError(f"{path}:{number}: {len(values)} fields")
        temperature = round(values[0])
        bias[temperature] = dict(zip(columns[1:], values[1:]))
        for name, value in bias[temperature].items():
            if not value > measure.MINIMUM_BIAS_CURRENT:
                raise measure.MeasurementError(f"{path}:{number}: {name} current {value} at {temperature} C")
    return bias


# Block runs

@dataclass(frozen=True)
class Point:
    weighting: str
    temperature: float
    gm_bias: float
    lo_bias: float
    buffer_bias: float


def point_vectors(points, common_modes=None):
    """The points as the decks' vectors, the currents to 7 digits and the IF common modes to 1 uV."""
    vectors = {
        "point_temperature": [f"{point.temperature:g}" for point in points],
        "point_gm_bias": [f"{point.gm_bias:.6e}" for point in points],
        "point_lo_bias": [f"{point.lo_bias:.6e}" for point in points],
        "point_buffer_bias": [f"{point.buffer_bias:.6e}" for point in points],
    }
    if common_modes is not None:
        if len(common_modes) != len(points):
            raise measure.MeasurementError(f"{len(common_modes)} common modes for {len(points)} points")
        vectors["point_if_cm"] = [f"{value:.6f}" for value in common_modes]
    return vectors


def running_stages(path, transconductance):
    """Switching factor, and the IF port impedance against the differential signal."""
    data = measure.read_wrdata(path, ("idiff", "gdiff", "ifdiff"))

    def tone(column, frequency):
        return measure.tone_amplitude(data["time"], data[column], frequency, SETTLE, WINDOW)

    factor = switching_factor(abs(tone("idiff", IF_FREQUENCY)), abs(tone("gdiff", RF_FREQUENCY)), transconductance)
    # IF_CURRENT*sin into each port, opposite in sign, gives 2*Z*IF_CURRENT*sin across them
    impedance = tone("ifdiff", IF_FREQUENCY) / (2 * IF_CURRENT * -1j)
    return factor, impedance


def point_level(levels, index, name):
    key = f"p{index}_{name}"
    if key not in levels:
        raise measure.MeasurementError(f"no {key} in the block runs")
    return levels[key]


def simulate_stages(session, points):
    """One stage-table row for each point."""
    session.run_deck("model_static", MODEL_DECKS / "static.sp", "Model: Gm with the quad held", ["static.txt"],
                     points=point_vectors(points))
    static = measure.read_levels(session.folder / "static.txt")

    common_modes = [point_level(static, index, "if_cm") for index in range(len(points))]
    vectors = point_vectors(points, common_modes)
    session.run_deck("model_buffer", MODEL_DECKS / "buffer.sp", "Model: IF buffer and follower on their loads",
                     ["buffer.txt"], points=vectors)
    buffer = measure.read_levels(session.folder / "buffer.txt")
    running = [f"running_{index}.txt" for index in range(len(points))]
    session.run_deck("model_running", MODEL_DECKS / "running.sp", "Model: core with the LO running", running,
                     points=vectors)

    stages = [running_stages(session.folder / name, point_level(static, index, "gm"))
              for index, name in enumerate(running)]
    return stage_rows(points, static, buffer, stages)


def stage_rows(points, static, buffer, stages):
    """Stage-table rows from the static and buffer levels and each point's switching factor
    and IF port impedance."""
    if len(stages) != len(points):
        raise measure.MeasurementError(f"{len(stages)} running results for {len(points)} points")
    rows = []
    for index, (point, (factor, impedance)) in enumerate(zip(points, stages)):
        transconductance = point_level(static, index, "gm")
        rows.append({
            "weighting": point.weighting,
            "temperature": point.temperature,
            "gm_bias_ua": point.gm_bias * 1e6,
            "lo_bias_ua": point.lo_bias * 1e6,
            "buffer_bias_ua": point.buffer_bias * 1e6,
            "gm_ms": transconductance * 1e3,
            "switching_factor": factor,
            "if_z_re": impedance.real,
            "if_z_im": impedance.imag,
            **{f"buffer_{load}": point_level(buffer, index, f"buffer_{load}") for load in LOADS},
            **{f"chain_{load}": point_level(buffer, index, f"chain_{load}") for load in LOADS},
        })
    return rows


# Transistor gain

def mixer_deck(session):
    """The mixer bench's own deck on this run's netlist, its includes taken from the project."""
    lines = (ROOT / "benches" / "mixer.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".end":
            continue
        if fields and fields[0].lower() == ".include":
            if len(fields) != 2:
                raise measure.MeasurementError(f"benches/mixer.sp: unexpected include {line!r}")
            line = f".include {ROOT / fields[1]}"
        body.append(line)
    return session.head("Model: the mixer bench, for the transistor gain") + body


def transistor_gains_db(session):
    """Small-signal gain of the mixer deck on each load."""
    outputs = [f"gain_{level}_{load}.txt" for level in ("small", "large") for load in LOADS]
    session.run("mixer", mixer_deck(session), outputs)
    return {load: measure.load_gain_db(session.folder, "small", load) for load in LOADS}


# Bench

def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise measure.MeasurementError("SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        raise measure.MeasurementError(f"SIGNOFF_TEMP is {text!r}") from None


def temperature_name(temperature):
    return measure.temperature_label(int(round(temperature)))


def bias_finger(design, bias, kind, temperature):
    """Current of one output finger of the rising or the falling reference."""
    fingers = design.rising if kind == "rise" else design.falling
    return bias[round(temperature)][kind] / fingers


def corner_points(design, bias, temperature):
    """Points of the design and of its rising-only twin at the table's temperatures, and of
    the design at the corner's."""
    for needed in (*TEMPERATURES, ROOM, round(temperature)):
        if needed not in bias:
            raise measure.MeasurementError(f"bias sweep has no point at {needed} C")
    weightings = {
        "design": design,
        "rising_only": rising_only(design, bias_finger(design, bias, "rise", ROOM),
                                   bias_finger(design, bias, "fall", ROOM)),
    }
    points = []
    for name, weighting in weightings.items():
        temperatures = sorted(set(TEMPERATURES) | ({temperature} if name == "design" else set()))
        for at in temperatures:
            current = weighting.current(bias_finger(design, bias, "rise", at), bias_finger(design, bias, "fall", at))
            points.append(Point(name, at, current, bias[round(at)]["lo"], bias[round(at)]["buffer"]))
    return points


def corner_currents(row):
    """The gm, LO and buffer currents of a stage-table row, in amperes."""
    return {"gm": row["gm_bias_ua"] * 1e-6, "lo": row["lo_bias_ua"] * 1e-6, "buffer": row["buffer_bias_ua"] * 1e-6}


@dataclass(frozen=True)
class CornerRuns:
    """What the runs at one corner give: the design's fingers, the bias sweep, the stage
    table, the mixer deck's gain on each load, and the large-signal and noise figures."""
    design: Weighting
    bias: dict
    table: dict
    transistor_gains: dict
    large: compression.LargeSignal
    noise: dict


def corner_figures(runs, temperature):
    """The model's figures at the corner's temperature, and the worse load of its gain."""
    design, bias, table = runs.design, runs.bias, runs.table
    if ("design", temperature) not in table:
        raise measure.MeasurementError(f"the stage table has no design row at {temperature} C")
    corner_row = table["design", temperature]
    corner_gains = stage_gains_db(corner_row)
    worse_load, model_gain = worst(corner_gains)
    transistor = worst(runs.transistor_gains)[1]
    admittance = 1 / complex(corner_row["if_z_re"], corner_row["if_z_im"])
    figures = {
        "weighting_rising_fingers": design.rising,
        "weighting_falling_fingers": design.falling,
        "rising_ua": bias[round(temperature)]["rise"] * 1e6,
        "falling_ua": bias[round(temperature)]["fall"] * 1e6,
        "gm_bias_ua": corner_row["gm_bias_ua"],
        "gm_ms": corner_row["gm_ms"],
        "switching_factor": corner_row["switching_factor"],
        "if_resistance_ohm": 1 / admittance.real,
        "if_pole_mhz": IF_FREQUENCY * admittance.real / admittance.imag / 1e6,
        "if_impedance_ohm": abs(1 / admittance),
    }
    for load in LOADS:
        figures[f"buffer_{load}_db"] = 20 * math.log10(corner_row[f"buffer_{load}"])
        figures[f"follower_{load}_db"] = 20 * math.log10(corner_row[f"chain_{load}"] / corner_row[f"buffer_{load}"])
        figures[f"model_gain_{load}_db"] = corner_gains[load]
    figures["model_gain_db"] = model_gain
    figures["transistor_gain_db"] = transistor
    figures["gain_error_db"] = abs(model_gain - transistor)

    for name in ("design", "rising_only"):
        curve = gain_curve({key: row for key, row in table.items() if key[1] in TEMPERATURES}, name)
        suffix = "" if name == "design" else f"_{name}"
        for at, gain in curve.items():
            figures[f"model_gain{suffix}_at_{temperature_name(at)}_db"] = gain
        figures[f"model_spread{suffix}_db"] = max(curve.values()) - min(curve.values())
    figures.update(runs.large.figures)
    figures.update(runs.noise)

    for at in TEMPERATURES:
        figures[f"rising_ua_at_{temperature_name(at)}"] = bias[at]["rise"] * 1e6
        figures[f"falling_ua_at_{temperature_name(at)}"] = bias[at]["fall"] * 1e6
    return figures, worse_load


def run(session, temperature):
    netlist_text = session.netlist.read_text()
    design = Weighting(output_fingers(netlist_text, RISING_CELL), output_fingers(netlist_text, FALLING_CELL))
    bias = run_bias(session)
    points = corner_points(design, bias, temperature)
    rows = simulate_stages(session, points)
    write_stage_table(session.folder / "stage_table.csv", rows)
    table = read_stage_table(session.folder / "stage_table.csv")
    transistor_gains = transistor_gains_db(session)

    # large signal and noise at the corner, on the design's bias
    corner_row = table["design", temperature]
    corner_gains = stage_gains_db(corner_row)
    currents = corner_currents(corner_row)
    large = compression.large_signal_figures(session, currents)
    noise = noise_model.noise_figures(session, currents, corner_gains)

    figures, worse_load = corner_figures(CornerRuns(design, bias, table, transistor_gains, large, noise), temperature)
    print(f"model: worse load {worse_load}, input P1dB on the {large.worse_load} load", file=sys.stderr)
    return figures


def main():
    try:
        session = Session.from_environment()
        figures = run(session, corner_temperature())
        unfinished = [name for name, value in figures.items() if not math.isfinite(value)]
        if unfinished:
            raise measure.MeasurementError(f"no finite value for {', '.join(unfinished)}")
    except measure.MeasurementError as error:
        print(f"rhizo.model: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.6f}" for name, value in figures.items()]
    # kept beside the run's other outputs for the datasheet's plots
    (session.folder / "model_figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print("note: the model's gains are formed from block simulations at this corner, and "
          "transistor_gain_db is the mixer bench's deck run here")
    print(f"note: {noise_model.NOTE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
