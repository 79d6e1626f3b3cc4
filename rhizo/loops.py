"""Loop gain of the bias feedback loops, broken with a Tian probe."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rhizo import measure
from rhizo.spice import Session

NEVER_REACHES_ONE_DEG = 180.0
MOS_PINS = ("d", "g", "s", "b")
AC_SWEEP = "dec 50 1 10g"


@dataclass(frozen=True)
class Loop:
    """A loop broken at one terminal of one device inside a cell.

    The probe sits between that terminal and the net that it was on. terminal_drives says
    whether the terminal is the driving side (a drain) or the receiving side (a gate).
    Ports other than vdd and vss are held at the given voltages, fed with the given currents
    from vdd, or loaded with the given capacitances to ground. The named core device must
    carry at least minimum_current at the operating point, which shows that the block runs.
    """
    name: str
    cell: str
    device: str
    terminal: str
    terminal_drives: bool
    kind: str
    port_voltages: dict = field(default_factory=dict)
    port_currents: dict = field(default_factory=dict)
    port_capacitances: dict = field(default_factory=dict)
    nodeset: dict = field(default_factory=dict)
    core_device: str = ""
    minimum_current: float = 1e-6


# Every loop of the threshold reference passes through M2's drain, the positive one through
# M1's PMOS load too, so the circuit with that break is stable and the margin is the usual one.
LOOPS = (
    Loop(name="threshold_reference", cell="threshold_reference", device="xm2", terminal="d",
         terminal_drives=True, kind="negative", port_voltages={"i_gm": 0.9},
         nodeset={"vr": "0.8", "vp": "{vdd-1.1}"}, core_device="xmpr", minimum_current=5e-6),
    Loop(name="beta_multiplier", cell="beta_multiplier", device="xmn2", terminal="g",
         terminal_drives=False, kind="positive", port_voltages={"i_gm": 0.9, "i_buffer": 1.0, "i_lo": 0.9},
         nodeset={"vn": "0.8", "vp": "{vdd-1.1}"}, core_device="xmp2", minimum_current=5e-6),
    # The replica's diode is taken from the top of the stack, through the quad device. The
    # gm gates and the core's two bleed PMOS load the outputs.
    Loop(name="gm_bias_replica", cell="gm_bias", device="xmg", terminal="g",
         terminal_drives=False, kind="negative", port_voltages={"lo_cm": 1.2, "rf_p": 0, "rf_n": 0},
         port_currents={"ibias": 70e-6},
         port_capacitances={"gate_p": 0.3e-12, "gate_n": 0.3e-12, "bleed_gate": 0.1e-12},
         core_device="xmg", minimum_current=20e-6),
)


# Netlist surgery

def find_subcircuit(text, cell):
    """Lines of `.subckt cell ... .ends`, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            start = index
        elif start is not None and fields and fields[0].lower() == ".ends":
            return lines[start:index + 1]
    raise measure.MeasurementError(f"no subcircuit {cell!r} in the netlist")


def probed_subcircuit(text, loop, name):
    """A copy of loop.cell named name, with the device's terminal moved to an extra port
    probe_terminal and the net that it was on joined to an extra port probe_net. Returns the
    lines, the cell's ports and the core device's model name."""
    if loop.terminal not in MOS_PINS:
        raise measure.MeasurementError(f"{loop.name}: unknown terminal {loop.terminal!r}")
    lines = find_subcircuit(text, loop.cell)
    header = lines[0].split()
    ports = header[2:]

    matches = [index for index, line in enumerate(lines) if line.split()[:1] == [loop.device]]
    if len(matches) != 1:
        raise measure.MeasurementError(
            f"{loop.name}: {len(matches)} instances named {loop.device!r} in {loop.cell}")
    index = matches[0]
    fields = lines[index].split()
    position = 1 + MOS_PINS.index(loop.terminal)
    if len(fields) < 6:
        raise measure.MeasurementError(f"{loop.name}: {loop.device} is not a MOS instance")
    net = fields[position]
    fields[position] = "probe_terminal"

    core = [line.split() for line in lines if line.split()[:1] == [loop.core_device]]
    if len(core) != 1 or len(core[0]) < 6:
        raise measure.MeasurementError(f"{loop.name}: no MOS instance {loop.core_device!r} in {loop.cell}")
    model = core[0][5]

    copy = list(lines)
    copy[0] = " ".join([".subckt", name, *ports, "probe_net", "probe_terminal"])
    copy[index] = " ".join(fields)
    # The net keeps its name inside and joins the new port through a 0 V source.
    copy.insert(index + 1, f"vprobe_join {net} probe_net 0")
    return copy, ports, model


def port_feed(loop, copy, port, node):
    """The element that holds, feeds or loads one port of a probed copy."""
    if port in loop.port_voltages:
        return f"v{copy}_{port} {node} 0 {loop.port_voltages[port]}"
    if port in loop.port_currents:
        return f"i{copy}_{port} vdd {node} {loop.port_currents[port]}"
    if port in loop.port_capacitances:
        return f"c{copy}_{port} {node} 0 {loop.port_capacitances[port]}"
    raise measure.MeasurementError(f"{loop.name}: no voltage for port {port!r}")


def probe_deck(header, netlist_text, loop):
    """The deck, less its .end: one copy with voltage injection, one with current injection."""
    lines = [f"Loop gain of {loop.name}", f".include {header}"]
    subcircuit, ports, model = probed_subcircuit(netlist_text, loop, f"{loop.cell}_probed")
    lines += subcircuit
    lines.append("vsupply vdd 0 {vdd}")

    for copy in ("xv", "xi"):
        nodes = []
        for port in ports:
            if port == "vdd":
                nodes.append("vdd")
            elif port == "vss":
                nodes.append("0")
            else:
                node = f"{copy}_{port}"
                nodes.append(node)
                lines.append(port_feed(loop, copy, port, node))
        if loop.terminal_drives:
            probe_nodes = [f"{copy}_receive", f"{copy}_drive"]
        else:
            probe_nodes = [f"{copy}_drive", f"{copy}_receive"]
        lines.append(" ".join([copy, *nodes, *probe_nodes, f"{loop.cell}_probed"]))
        for node, value in loop.nodeset.items():
            lines.append(f".nodeset v({copy}.{node})={value}")

    # voltage injection; current injection into the driving side
    lines.append("vinject xv_receive xv_drive dc 0 ac 1")
    lines.append("vshort xi_receive xi_drive dc 0")
    lines.append("iinject 0 xi_drive dc 0 ac 1")

    core = f"{loop.core_device}.m{model}[id]"
    lines += [
        ".control",
        "op",
        f"let core_v = @m.xv.{core}",
        f"let core_i = @m.xi.{core}",
        f"echo \"core_v $&core_v\" > {loop.name}_op.txt",
        f"echo \"core_i $&core_i\" >> {loop.name}_op.txt",
        f"ac {AC_SWEEP}",
        "let drive_re = real(v(xv_drive))",
        "let drive_im = imag(v(xv_drive))",
        "let receive_re = real(v(xv_receive))",
        "let receive_im = imag(v(xv_receive))",
        # current from the driving side into the receiving side under current injection
        "let into_receive_re = -real(i(vshort))",
        "let into_receive_im = -imag(i(vshort))",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {loop.name}_ac.txt drive_re drive_im receive_re receive_im into_receive_re into_receive_im",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


# Loop-gain arithmetic

def read_table(path, columns):
    """Columns of a wrdata file (vector names in the first line) as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise measure.MeasurementError(f"{path}: too few lines")
    names = rows[0]
    for column in columns:
        if column not in names:
            raise measure.MeasurementError(f"{path}: no column {column!r} in {names}")
    table = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(names):
            raise measure.MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            table.append([float(value) for value in fields])
        except ValueError:
            raise measure.MeasurementError(f"{path}:{number}: non-numeric field in {fields}") from None
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path}: non-finite value")
    return {name: table[:, names.index(name)] for name in columns}


def tian_loop_gain(drive_v, receive_v, into_receive_i, injected_i=1.0):
    """Return ratio from a voltage and a current injection at the same break (Middlebrook's
    double-injection result). Positive at low frequency for a negative-feedback loop."""
    voltage_ratio = -drive_v / receive_v
    current_ratio = (injected_i - into_receive_i) / into_receive_i
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin_deg(frequency, gain):
    """Least phase margin over every fall of |gain| through one, or 180 where it never falls
    through one. The phase is unwrapped from the lowest frequency, where a negative loop is near 0."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(gain):
        raise measure.MeasurementError("loop gain needs two or more points with a frequency each")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise measure.MeasurementError("frequencies must be positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise measure.MeasurementError("loop gain has a zero or non-finite point")
    if gain[0].real <= 0:
        raise measure.MeasurementError(
            f"loop gain {gain[0]:.3g} at {frequency[0]:.3g} Hz is not that of a negative loop")

    level_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for i in range(len(frequency) - 1):
        if level_db[i] >= 0 > level_db[i + 1]:
            share = level_db[i] / (level_db[i] - level_db[i + 1])
            crossing_phase = phase[i] + share * (phase[i + 1] - phase[i])
            margins.append(180.0 + crossing_phase)
    return min(margins) if margins else NEVER_REACHES_ONE_DEG


def positive_peak_gain(gain):
    """Largest |gain| of a positive loop; its low-frequency gain must be negative."""
    gain = np.asarray(gain, dtype=complex)
    if len(gain) < 2 or not np.all(np.isfinite(gain)):
        raise measure.MeasurementError("loop gain needs two or more finite points")
    if gain[0].real >= 0:
        raise measure.MeasurementError(f"loop gain {gain[0]:.3g} at the lowest frequency is not that of a positive loop")
    return float(np.max(np.abs(gain)))


def loop_figures(folder, loop, prefix=""):
    levels = measure.read_levels(Path(folder) / f"{prefix}{loop.name}_op.txt")
    for key in ("core_v", "core_i"):
        if key not in levels:
            raise measure.MeasurementError(f"{loop.name}: no {key} at the operating point")
        if abs(levels[key]) < loop.minimum_current:
            raise measure.MeasurementError(
                f"{loop.name}: {loop.core_device} carries {levels[key]:.3g} A, so the block is not running")

    columns = ("frequency", "drive_re", "drive_im", "receive_re", "receive_im", "into_receive_re", "into_receive_im")
    table = read_table(Path(folder) / f"{prefix}{loop.name}_ac.txt", columns)
    gain = tian_loop_gain(table["drive_re"] + 1j * table["drive_im"],
                          table["receive_re"] + 1j * table["receive_im"],
                          table["into_receive_re"] + 1j * table["into_receive_im"])
    if loop.kind == "negative":
        return {"phase_margin_deg": phase_margin_deg(table["frequency"], gain),
                "dc_gain_db": 20 * math.log10(abs(gain[0]))}
    if loop.kind == "positive":
        return {"positive_gain": positive_peak_gain(gain)}
    raise measure.MeasurementError(f"{loop.name}: unknown kind {loop.kind!r}")


# Runs

def simulate(session, netlist_text, loop):
    outputs = [f"{loop.name}_op.txt", f"{loop.name}_ac.txt"]
    session.run(loop.name, probe_deck(session.header, netlist_text, loop).splitlines(), outputs)


def main():
    try:
        session = Session.from_environment()
        netlist_text = session.netlist.read_text()

        results = []
        for loop in LOOPS:
            simulate(session, netlist_text, loop)
            results.append((loop, loop_figures(session.folder, loop)))
    except measure.MeasurementError as error:
        print(f"rhizo.loops: {error}", file=sys.stderr)
        return 1

    for loop, values in results:
        for name, value in values.items():
            print(f"{loop.name}_{name} = {value:.4f}")
            if name in ("phase_margin_deg", "positive_gain"):
                print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
