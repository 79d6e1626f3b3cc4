"""Conversion gain as the product of the mixer's stages, each stage simulated alone at the corner."""

import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from rhizo import compression, measure, netlist, noise_model
from rhizo.spice import ROOT, Session

IF_FREQUENCY = 100e6
RF_FREQUENCY = 2.5e9
LO_FREQUENCY = 2.4e9
LOADS = ("grounded", "ac")
TEMPERATURES = (-40, -15, 10, 35, 60, 85)
ROOM = 27

# open-circuit amplitudes a leg: -30 dBm RF and 0 dBm LO, as in the mixer bench
RF_LEG = 5e-3
LO_LEG = 0.158
# quad gates held one way for the static runs, as in the noise bench
LO_HOLD = 0.3
# into each IF port for its impedance, about the IF current of a -30 dBm RF
IF_CURRENT = 10e-6
# settling, then a window of whole periods of the IF, RF and LO
SETTLE = 3e-9
WINDOW = 10e-9

# The bias outputs are held at their receivers' input levels at tt. The references' output
# resistance is high enough that 0.1 V more on i_gm moves the gm current by 0.13 % at tt.
BIAS_OUTPUT_LEVELS = {"i_gm": 0.70, "i_buffer": 0.70, "i_lo": 1.30}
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


def bias_deck(session):
    lines = session.head("Model: bias references over temperature, outputs held")
    lines += ["vsup vdd 0 {vdd}"]
    for port, level in BIAS_OUTPUT_LEVELS.items():
        lines.append(f"v{port} {port} 0 {level}")
    lines += [
        "vfall fall_out i_gm 0",
        f"xrise vdd 0 i_gm i_buffer i_lo {RISING_CELL}",
        f"xfall vdd 0 fall_out {FALLING_CELL}",
        ".nodeset v(xrise.vn)=0.7 v(xrise.vp)={vdd-1} v(xfall.vr)=0.6 v(xfall.vp)={vdd-1}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc temp -40 85 1",
        # currents out of the references, into the held outputs
        "let fall = i(vfall)",
        "let rise = i(vi_gm) - i(vfall)",
        "let buffer = i(vi_buffer)",
        "let lo = i(vi_lo)",
        "wrdata bias.txt rise fall buffer lo",
        ".endc",
    ]
    return lines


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


def core_lines(copy, lo_inputs):
    """gm_bias, lo_bias and the core, with their bias currents from sources igm_COPY and ilo_COPY."""
    return [
        f"igm_{copy} vdd ibias_gm_{copy} 70u",
        f"ilo_{copy} vdd ibias_lo_{copy} 50u",
        f"xgb_{copy} vdd 0 ibias_gm_{copy} lo_cm_{copy} rf_p_{copy} rf_n_{copy} gate_p_{copy} gate_n_{copy} gm_bias",
        f"xlb_{copy} vdd 0 ibias_lo_{copy} lo_cm_{copy} {lo_inputs} lo_p_{copy} lo_n_{copy} lo_bias",
        f"xcore_{copy} gate_p_{copy} gate_n_{copy} lo_p_{copy} lo_n_{copy} if_p_{copy} if_n_{copy} vdd 0 mixer_core",
        f"rrfp_{copy} rf_sp_{copy} rf_p_{copy} 25",
        f"rrfn_{copy} rf_sn_{copy} rf_n_{copy} 25",
    ]


def static_deck(session, points):
    """Gm into the IF ports, with the quad held and the ports held by capacitors open at DC."""
    lines = session.head("Model: Gm with the quad held")
    lines += ["vsup vdd 0 {vdd}", *core_lines("held", "0 0")]
    lines += [
        "vlop_held lo_p_held lo_cm_held {0}".format(LO_HOLD),
        "vlon_held lo_n_held lo_cm_held {0}".format(-LO_HOLD),
        "vrfp_held rf_sp_held 0 dc 0 ac 0.5",
        "vrfn_held rf_sn_held 0 dc 0 ac -0.5",
        "choldp if_p_held hold_p 1",
        "choldn if_n_held hold_n 1",
        "vholdp hold_p 0 0",
        "vholdn hold_n 0 0",
        ".control",
    ]
    for index, point in enumerate(points):
        lines += [
            f"option temp={point.temperature}",
            f"alter igm_held dc={point.gm_bias:.6e}",
            f"alter ilo_held dc={point.lo_bias:.6e}",
            "op",
            "let cm = v(if_p_held)",
            f"echo \"p{index}_if_cm $&cm\" >> static.txt",
            f"ac lin 1 {RF_FREQUENCY:g} {RF_FREQUENCY:g}",
            "let gm = mag((i(vholdp) - i(vholdn)) / (v(gate_p_held) - v(gate_n_held)))",
            f"echo \"p{index}_gm $&gm\" >> static.txt",
            "destroy all",
        ]
    lines.append(".endc")
    return lines


def buffer_lines(copy, load):
    lines = [
        f"ibuf_{copy} vdd ibias_{copy} 25u",
        f"xbuf_{copy} vdd 0 ibias_{copy} in_p_{copy} in_n_{copy} out_{copy} if_buffer",
        f"cload_{copy} out_{copy} 0 2p",
    ]
    if load == "grounded":
        return lines + [f"rload_{copy} out_{copy} 0 1k"]
    return lines + [f"rload_{copy} out_{copy} return_{copy} 1k", f"ccouple_{copy} return_{copy} 0 10n"]


def buffer_deck(session, points, common_modes):
    """The IF buffer alone on each load, driven with 1 V differential at the IF."""
    lines = session.head("Model: IF buffer and follower on their loads")
    lines.append("vsup vdd 0 {vdd}")
    for load in LOADS:
        lines += buffer_lines(load, load)
        lines += [f"vinp_{load} in_p_{load} 0 dc 1.3 ac 0.5", f"vinn_{load} in_n_{load} 0 dc 1.3 ac -0.5"]
    lines.append(".control")
    for index, point in enumerate(points):
        lines.append(f"option temp={point.temperature}")
        for load in LOADS:
            lines += [
                f"alter ibuf_{load} dc={point.buffer_bias:.6e}",
                f"alter vinp_{load} dc={common_modes[index]:.6f}",
                f"alter vinn_{load} dc={common_modes[index]:.6f}",
            ]
        lines.append(f"ac lin 1 {IF_FREQUENCY:g} {IF_FREQUENCY:g}")
        for load in LOADS:
            lines += [
                f"let buffer = mag(v(xbuf_{load}.x))",
                f"let chain = mag(v(out_{load}))",
                f"echo \"p{index}_buffer_{load} $&buffer\" >> buffer.txt",
                f"echo \"p{index}_chain_{load} $&chain\" >> buffer.txt",
            ]
        lines.append("destroy all")
    lines.append(".endc")
    return lines


def running_deck(session, points, common_modes):
    """Two copies of the core with the LO running. In one, RF drives the gates and sources
    hold the IF ports at their DC, for the switching factor. In the other, the buffer loads
    the IF ports and a differential current at the IF drives them, for their impedance.
    The LO mixes the IF nodes with its harmonics, so that impedance is lower than the held
    quad's and depends on what loads the nodes at the harmonics too."""
    lines = session.head("Model: core with the LO running")
    lines.append("vsup vdd 0 {vdd}")
    for copy in ("switch", "port"):
        lines += core_lines(copy, f"lo_in_p_{copy} lo_in_n_{copy}")
        lines += [
            f"vlop_{copy} lo_sp_{copy} 0 sin(0 {LO_LEG} {LO_FREQUENCY:g})",
            f"vlon_{copy} lo_sn_{copy} 0 sin(0 {-LO_LEG} {LO_FREQUENCY:g})",
            f"rlop_{copy} lo_sp_{copy} lo_in_p_{copy} 25",
            f"rlon_{copy} lo_sn_{copy} lo_in_n_{copy} 25",
        ]
    lines += [
        f"vrfp_switch rf_sp_switch 0 sin(0 {RF_LEG} {RF_FREQUENCY:g})",
        f"vrfn_switch rf_sn_switch 0 sin(0 {-RF_LEG} {RF_FREQUENCY:g})",
        "vholdp if_p_switch 0 1.3",
        "vholdn if_n_switch 0 1.3",
        "vrfp_port rf_sp_port 0 0",
        "vrfn_port rf_sn_port 0 0",
        f"iifp_port 0 if_p_port sin(0 {IF_CURRENT} {IF_FREQUENCY:g})",
        f"iifn_port 0 if_n_port sin(0 {-IF_CURRENT} {IF_FREQUENCY:g})",
        "xbuf_port vdd 0 ibias_port if_p_port if_n_port out_port if_buffer",
        "ibuf_port vdd ibias_port 25u",
        "rload_port out_port 0 1k",
        "cload_port out_port 0 2p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save i(vholdp) i(vholdn) v(gate_p_switch) v(gate_n_switch) v(if_p_port) v(if_n_port)",
    ]
    for index, point in enumerate(points):
        lines.append(f"option temp={point.temperature}")
        for copy in ("switch", "port"):
            lines += [f"alter igm_{copy} dc={point.gm_bias:.6e}", f"alter ilo_{copy} dc={point.lo_bias:.6e}"]
        lines += [
            f"alter ibuf_port dc={point.buffer_bias:.6e}",
            f"alter vholdp dc={common_modes[index]:.6f}",
            f"alter vholdn dc={common_modes[index]:.6f}",
            f"tran 2p {(SETTLE + WINDOW) * 1e9:g}n 0 5p",
            "let idiff = i(vholdp) - i(vholdn)",
            "let gdiff = v(gate_p_switch) - v(gate_n_switch)",
            "let ifdiff = v(if_p_port) - v(if_n_port)",
            f"wrdata running_{index}.txt idiff gdiff ifdiff",
            "destroy all",
        ]
    lines.append(".endc")
    return lines


def running_stages(path, transconductance):
    """Switching factor, and the IF port impedance against the differential signal."""
    data = measure.read_wrdata(path, ("idiff", "gdiff", "ifdiff"))

    def tone(column, frequency):
        return measure.tone_amplitude(data["time"], data[column], frequency, SETTLE, WINDOW)

    factor = switching_factor(abs(tone("idiff", IF_FREQUENCY)), abs(tone("gdiff", RF_FREQUENCY)), transconductance)
    # IF_CURRENT*sin into each port, opposite in sign, gives 2*Z*IF_CURRENT*sin across them
    impedance = tone("ifdiff", IF_FREQUENCY) / (2 * IF_CURRENT * -1j)
    return factor, impedance


def simulate_stages(session, points):
    """One stage-table row for each point."""
    session.run("model_static", static_deck(session, points), ["static.txt"])
    static = measure.read_levels(session.folder / "static.txt")

    def level(levels, index, name):
        key = f"p{index}_{name}"
        if key not in levels:
            raise measure.MeasurementError(f"no {key} in the block runs")
        return levels[key]

    common_modes = [level(static, index, "if_cm") for index in range(len(points))]
    session.run("model_buffer", buffer_deck(session, points, common_modes), ["buffer.txt"])
    buffer = measure.read_levels(session.folder / "buffer.txt")
    running = [f"running_{index}.txt" for index in range(len(points))]
    session.run("model_running", running_deck(session, points, common_modes), running)

    rows = []
    for index, point in enumerate(points):
        transconductance = level(static, index, "gm")
        factor, impedance = running_stages(session.folder / running[index], transconductance)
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
            **{f"buffer_{load}": level(buffer, index, f"buffer_{load}") for load in LOADS},
            **{f"chain_{load}": level(buffer, index, f"chain_{load}") for load in LOADS},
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


def transistor_gain_db(session):
    outputs = [f"gain_{level}_{load}.txt" for level in ("small", "large") for load in LOADS]
    session.run("mixer", mixer_deck(session), outputs)
    return worst({load: measure.load_gain_db(session.folder, "small", load) for load in LOADS})[1]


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


def run(session, temperature):
    netlist_text = session.netlist.read_text()
    design = Weighting(output_fingers(netlist_text, RISING_CELL), output_fingers(netlist_text, FALLING_CELL))

    session.run("model_bias", bias_deck(session), ["bias.txt"])
    bias = read_bias(session.folder / "bias.txt")
    for needed in (*TEMPERATURES, ROOM, round(temperature)):
        if needed not in bias:
            raise measure.MeasurementError(f"bias sweep has no point at {needed} C")

    def finger(kind, at):
        fingers = design.rising if kind == "rise" else design.falling
        return bias[round(at)][kind] / fingers

    weightings = {
        "design": design,
        "rising_only": rising_only(design, finger("rise", ROOM), finger("fall", ROOM)),
    }
    points = []
    for name, weighting in weightings.items():
        temperatures = sorted(set(TEMPERATURES) | ({temperature} if name == "design" else set()))
        for at in temperatures:
            points.append(Point(name, at, weighting.current(finger("rise", at), finger("fall", at)),
                                bias[round(at)]["lo"], bias[round(at)]["buffer"]))
    rows = simulate_stages(session, points)
    write_stage_table(session.folder / "stage_table.csv", rows)
    table = read_stage_table(session.folder / "stage_table.csv")

    corner_row = table["design", temperature]
    corner_gains = stage_gains_db(corner_row)
    worse_load, model_gain = worst(corner_gains)
    transistor = transistor_gain_db(session)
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

    for name in weightings:
        curve = gain_curve({key: row for key, row in table.items() if key[1] in TEMPERATURES}, name)
        suffix = "" if name == "design" else f"_{name}"
        for at, gain in curve.items():
            figures[f"model_gain{suffix}_at_{temperature_name(at)}_db"] = gain
        figures[f"model_spread{suffix}_db"] = max(curve.values()) - min(curve.values())
    # large signal and noise at the corner, on the design's bias
    currents = {"gm": corner_row["gm_bias_ua"] * 1e-6, "lo": corner_row["lo_bias_ua"] * 1e-6,
                "buffer": corner_row["buffer_bias_ua"] * 1e-6}
    large = compression.large_signal_figures(session, currents)
    figures.update(large.figures)
    # the noise runs on the grounded load
    figures.update(noise_model.noise_figures(session, currents, 10 ** (corner_gains["grounded"] / 20)))

    for at in TEMPERATURES:
        figures[f"rising_ua_at_{temperature_name(at)}"] = bias[at]["rise"] * 1e6
        figures[f"falling_ua_at_{temperature_name(at)}"] = bias[at]["fall"] * 1e6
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
