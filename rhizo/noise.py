"""Double-sideband noise estimate from .noise runs with the quad held at phases of the LO."""

import math
from dataclasses import dataclass, replace
from pathlib import Path

from rhizo import measure, netlist
from rhizo.measure import MeasurementError

# Noise that enters ahead of the quad is taken at the RF, the quad's own at both, and the rest at the IF.
RF_BLOCKS = ("gm", "rs", "bleed", "gate_feed")
QUAD = "quad"
IF_BLOCKS = ("rl", "buffer", "bias", "other")
BLOCKS = (*RF_BLOCKS, QUAD, *IF_BLOCKS)
SOURCE = "source"

# instance names that the noise bench and the model's noise decks share
CORE_CELL = "mixer_core"
CORE_PATH = "xcore"
GM_BIAS_CELL = "gm_bias"
GM_BIAS_PATH = "xgb"
TOP_LEVEL_BLOCKS = {"xib": "buffer", "xbm": "bias", "xtr": "bias", "xlb": "bias", "rsrcp": SOURCE, "rsrcn": SOURCE}

# port names of mixer_core and gm_bias
GM_GATES = {"gate_p", "gate_n"}
LO_GATES = {"lo_p", "lo_n"}
BLEED_GATE = "bleed_gate"
IF_PORTS = {"if_p", "if_n"}
SUPPLY = "vdd"
GROUND = "vss"

SPECTRUM_PLOT = "Noise Spectral Density Curves"
OUTPUT_PREFIX = "onoise"
OUTPUT_TOTAL = "onoise_spectrum"
# Every element's share, squared and summed, must give the total to this fraction.
SUM_TOLERANCE = 1e-4
# ngspice echoes the held angles to six digits
ANGLE_TOLERANCE = 1e-4
NANOVOLT = 1e-9


# Raw files

def read_spectrum(path, frequency):
    """Vectors of an ngspice ASCII raw file that holds one point of a .noise spectrum at
    frequency, as {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    for section in ("Variables:", "Values:"):
        if section not in lines:
            raise MeasurementError(f"{path}: no {section} section")
    variables_at = lines.index("Variables:")
    values_at = lines.index("Values:")

    header = {}
    for line in lines[:variables_at]:
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if header.get("Plotname") != SPECTRUM_PLOT:
        raise MeasurementError(f"{path}: plot {header.get('Plotname')!r}, not {SPECTRUM_PLOT!r}")
    if header.get("No. Points") != "1":
        raise MeasurementError(f"{path}: {header.get('No. Points')} points, expected 1")
    try:
        count = int(header["No. Variables"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no count of variables") from None

    names = []
    for number, line in enumerate(lines[variables_at + 1:values_at], start=variables_at + 2):
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise MeasurementError(f"{path}:{number}: garbled variable line {line.strip()!r}")
        names.append(fields[1])

    fields = " ".join(lines[values_at + 1:]).split()
    if not fields or fields[0] != "0":
        raise MeasurementError(f"{path}: values do not start with point 0")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise MeasurementError(f"{path}: non-numeric value") from None
    if not (len(names) == count == len(values)):
        raise MeasurementError(f"{path}: {len(names)} names and {len(values)} values for {count} variables")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}: non-finite value")

    spectrum = dict(zip(names, values))
    if len(spectrum) != count:
        raise MeasurementError(f"{path}: repeated variable name")
    if "frequency" not in spectrum or not math.isclose(spectrum["frequency"], frequency, rel_tol=1e-6):
        raise MeasurementError(f"{path}: at {spectrum.get('frequency')} Hz, expected {frequency:g} Hz")
    return spectrum


def element_totals(spectrum):
    """{element path: output noise in V/rtHz} of every noisy element of a spectrum.

    ngspice lists an element's total and its parts (a MOS's id and 1overf, a resistor's
    thermal and 1overf), each part named as its total with a suffix, so an entry whose name
    extends another one's is a part and is left out. The totals must add up, in power, to
    the output noise."""
    if OUTPUT_TOTAL not in spectrum:
        raise MeasurementError(f"no {OUTPUT_TOTAL} in the spectrum")
    names = {name for name in spectrum if name.startswith(OUTPUT_PREFIX) and name != OUTPUT_TOTAL}

    totals = {}
    for name in names:
        if any(character in "._" and name[:index] in names for index, character in enumerate(name)):
            continue
        element = name[len(OUTPUT_PREFIX) + 1:]
        # a flattened element's name starts with its letter, as m.xcore.x0.m...
        if len(element) > 2 and element[1] == ".":
            element = element[2:]
        value = spectrum[name]
        if value < 0:
            raise MeasurementError(f"{name} is negative ({value})")
        if element in totals:
            raise MeasurementError(f"element {element} listed twice")
        totals[element] = value

    total = spectrum[OUTPUT_TOTAL]
    summed = math.sqrt(sum(value ** 2 for value in totals.values()))
    if not total > 0 or abs(summed ** 2 / total ** 2 - 1) > SUM_TOLERANCE:
        raise MeasurementError(f"elements add up to {summed:.6g} V/rtHz against a total of {total:.6g}")
    return totals


# Blocks

def device_blocks(subcircuits):
    """{device path: block} for the core's and gm_bias's devices, found by their nets."""
    core = netlist.kit_devices(subcircuits, CORE_CELL, CORE_PATH)
    gm = [device for device in netlist.transistors(subcircuits, CORE_CELL, CORE_PATH) if device["g"] in GM_GATES]
    quad = [device for device in netlist.transistors(subcircuits, CORE_CELL, CORE_PATH)
            if device["g"] in LO_GATES]
    if len(gm) < 2 or len(quad) < 4:
        raise MeasurementError(f"{len(gm)} gm and {len(quad)} quad devices in {CORE_CELL}")
    quad_nets = {net for device in quad for net in (device["d"], device["s"])}
    gm_sources = {net for device in gm for net in (device["d"], device["s"])} - quad_nets
    # the bleed: PMOS gated by bleed_gate into the quad's sources, each on R_B from vdd
    bleed = [device for device in netlist.transistors(subcircuits, CORE_CELL, CORE_PATH)
             if device["g"] == BLEED_GATE]
    bleed_sources = {net for device in bleed for net in (device["d"], device["s"])} - quad_nets - {SUPPLY}

    blocks = {device["path"]: "gm" for device in gm}
    blocks.update({device["path"]: "quad" for device in quad})
    blocks.update({device["path"]: "bleed" for device in bleed})
    for device in core:
        if device["path"] in blocks:
            continue
        ends = set(device["nets"][:2])
        if netlist.is_resistor(device) and SUPPLY in ends and ends & IF_PORTS:
            blocks[device["path"]] = "rl"
        elif netlist.is_resistor(device) and GROUND in ends and ends & gm_sources:
            blocks[device["path"]] = "rs"
        elif netlist.is_resistor(device) and SUPPLY in ends and ends & bleed_sources:
            blocks[device["path"]] = "bleed"
        else:
            blocks[device["path"]] = "other"

    for device in netlist.kit_devices(subcircuits, GM_BIAS_CELL, GM_BIAS_PATH):
        blocks[device["path"]] = "gate_feed" if set(device["nets"]) & GM_GATES else "bias"

    found = set(blocks.values())
    # a core with a bleed_gate port must have its bleed found: devices and their R_B
    if BLEED_GATE in subcircuits[CORE_CELL][0]:
        resistors = sum(block == "bleed" for block in blocks.values()) - len(bleed)
        if len(bleed) < 2 or resistors < 2:
            raise MeasurementError(f"{len(bleed)} bleed devices gated by {BLEED_GATE} and {resistors}"
                                   f" bleed resistors from {SUPPLY} in {CORE_CELL}")
    missing = [block for block in ("rs", "rl", "gate_feed") if block not in found]
    if missing:
        raise MeasurementError(f"no device of block {', '.join(missing)} found by its nets")
    return blocks


def block_of(element, blocks):
    """The block of a noisy element, given by its instance path."""
    parts = element.split(".")
    if parts[0] in (CORE_PATH, GM_BIAS_PATH):
        for cut in range(len(parts), 1, -1):
            owner = ".".join(parts[:cut])
            if owner in blocks:
                return blocks[owner]
        raise MeasurementError(f"noise source {element} belongs to no device of the netlist")
    return TOP_LEVEL_BLOCKS.get(parts[0], "other")


def block_densities(totals, blocks):
    """{block: V/rtHz} for every block and the source, elements added in power."""
    power = dict.fromkeys((*BLOCKS, SOURCE), 0.0)
    for element, value in totals.items():
        power[block_of(element, blocks)] += value ** 2
    return {block: math.sqrt(value) for block, value in power.items()}


def split_quad(totals, blocks):
    """The densities of every block but the quad, and the quad's elements on their own."""
    quad = {element: value for element, value in totals.items() if block_of(element, blocks) == QUAD}
    densities = block_densities({element: value for element, value in totals.items() if element not in quad},
                                blocks)
    del densities[QUAD]
    return densities, quad


# Held phases

@dataclass(frozen=True)
class HeldPhase:
    """One held state of the quad.

    angle is the LO phase in radians from the gates' positive peak. gate_ratio and
    source_open are the differential gate voltage and the IF ports' open voltage at the RF
    for 1 V across the source, and port_impedance the IF ports' impedance at the RF. at_rf
    holds the RF blocks' and the source's noise across the IF ports at the RF, at_if the
    other blocks' noise at the output at the IF. quad_at_rf and quad_at_if hold the same
    for each of the quad's noise elements, by element. Every density is in V/rtHz."""
    angle: float
    gate_ratio: float
    source_open: complex
    port_impedance: complex
    at_rf: dict
    at_if: dict
    quad_at_rf: dict
    quad_at_if: dict


def phase_weights(steps):
    """Trapezoid weights of steps + 1 equally spaced phases from 0 to pi, summing to 1."""
    if steps < 1:
        raise MeasurementError(f"{steps} phase steps")
    return [(0.5 if index in (0, steps) else 1.0) / steps for index in range(steps + 1)]


def checked_phases(phases):
    """The phases, which must run from 0 to pi in equal steps and carry every block and the
    same quad elements, with their angles set to the exact steps."""
    phases = list(phases)
    steps = len(phases) - 1
    if steps < 2:
        raise MeasurementError(f"{len(phases)} held phases, expected at least 3")
    quad = set(phases[0].quad_at_if)
    if not quad:
        raise MeasurementError("phase 0: no quad elements at the IF")
    exact = []
    for index, phase in enumerate(phases):
        expected = math.pi * index / steps
        if abs(phase.angle - expected) > ANGLE_TOLERANCE:
            raise MeasurementError(f"phase {index} is at {phase.angle} rad, expected {expected:.6f}")
        if not (math.isfinite(phase.gate_ratio) and phase.gate_ratio > 0):
            raise MeasurementError(f"phase {index}: gate ratio {phase.gate_ratio}")
        if not (math.isfinite(abs(phase.port_impedance)) and abs(phase.port_impedance) > 0):
            raise MeasurementError(f"phase {index}: IF port impedance {phase.port_impedance}")
        if not math.isfinite(abs(phase.source_open)):
            raise MeasurementError(f"phase {index}: IF port voltage {phase.source_open}")
        for name, densities, needed in (("RF", phase.at_rf, (*RF_BLOCKS, SOURCE)), ("IF", phase.at_if, IF_BLOCKS)):
            missing = [block for block in needed if block not in densities]
            if missing:
                raise MeasurementError(f"phase {index}: no {', '.join(missing)} at the {name}")
            for block in needed:
                if not (math.isfinite(densities[block]) and densities[block] >= 0):
                    raise MeasurementError(f"phase {index}: {block} at the {name} is {densities[block]}")
        for name, densities in (("RF", phase.quad_at_rf), ("IF", phase.quad_at_if)):
            if set(densities) != quad:
                differing = sorted(set(densities) ^ quad)
                raise MeasurementError(f"phase {index}: the quad elements of the {name} run differ from those of"
                                       f" phase 0's IF run in {', '.join(differing[:4])}")
            for element, value in densities.items():
                if not (math.isfinite(value) and value >= 0):
                    raise MeasurementError(f"phase {index}: quad element {element} at the {name} is {value}")
        exact.append(replace(phase, angle=expected))
    return exact


def switching_moments(phases):
    """Mean square of the quad's steering over the LO period, and its fundamental.

    The steering at a phase is the IF ports' short-circuit current for the source, the open
    voltage over the port impedance, so its scale is arbitrary. Each phase from 0 to pi
    stands for its mirror image too, as the LO is even about its peak."""
    phases = checked_phases(phases)
    weights = phase_weights(len(phases) - 1)
    steering = [phase.source_open / phase.port_impedance for phase in phases]
    mean_square = sum(weight * abs(value) ** 2 for weight, value in zip(weights, steering))
    fundamental = abs(sum(weight * value * math.cos(phase.angle)
                          for weight, value, phase in zip(weights, steering, phases)))
    return mean_square, fundamental


def dsb_noise_estimate(phases, conversion_gain, temperature_c):
    """Double-sideband noise figure from .noise at held phases, an upper bound on it under
    the same assumptions, and the split by block.

    The source's noise in both sidebands reaches the IF through the gate ratio and the
    running mixer's conversion gain (linear, single-ended IF over differential gate
    voltage). The gm devices', R_S's and the gate feed's noise is taken at the RF as a
    short-circuit current at the IF ports, relative to the source's there, and carried to
    the IF by the switching: white noise at the gm drains reaches the IF as the mean square
    of the steering, while each sideband of a signal converts with its fundamental. R_L's,
    the IF buffer's and the bias blocks' noise stays at the IF, averaged in power over the
    phases. The source's noise in the sidebands of the LO's higher harmonics is counted as
    added noise, so an ideal square switch on a noiseless circuit gives pi^2/8 (0.91 dB).

    Each of the quad's noise elements is a white source of its own whose transfer the LO
    modulates. The part that stays at the IF is the square of its mean density at the
    output over the period, as a quad device's transfer at the IF keeps one sign. The parts
    folded down from the LO's harmonics are its current at the IF ports at the RF, which
    stands for every harmonic: their sum is the variance of that current over the period,
    carried to the IF as the RF blocks' is. The bound takes the whole mean square of the
    current in place of the variance.

    What the estimate leaves out:
    - correlation between phases, between sidebands and between the quad's IF and folded
      parts, as every part is added in power;
    - the spectral shape of the gm stage's, the quad's and the source's noise around the
      LO's harmonics, taken as white at its RF level;
    - the quad's transfer at the LO's harmonics, taken as its transfer at the RF, and any
      change of sign in its transfer at the IF over the period;
    - the time-varying small signal itself: each phase is a quasi-static held state, with
      the quad's gates on ideal sources in place of the LO source and its feed, whose noise
      is not counted;
    - the IF buffer's nonlinearity and its response to the LO feedthrough.
    """
    phases = checked_phases(phases)
    if not (math.isfinite(conversion_gain) and conversion_gain > 0):
        raise MeasurementError(f"conversion gain {conversion_gain} must be positive and finite")
    weights = phase_weights(len(phases) - 1)

    def mean(values):
        return sum(weight * value for weight, value in zip(weights, values))

    mean_square, fundamental = switching_moments(phases)
    if not fundamental > 0:
        raise MeasurementError("the held quad does not convert: no fundamental in its steering")
    harmonic_ratio = mean_square / (2 * fundamental ** 2)

    gate_ratio = math.sqrt(mean(phase.gate_ratio ** 2 for phase in phases))
    source = measure.dsb_source_noise_at_if(gate_ratio, conversion_gain, temperature_c)

    def currents(densities):
        return [density / abs(phase.port_impedance) for density, phase in zip(densities, phases)]

    def current_power(block):
        return mean(current ** 2 for current in currents(phase.at_rf[block] for phase in phases))

    source_current = current_power(SOURCE)
    if not source_current > 0:
        raise MeasurementError("the source makes no noise at the IF ports")
    carried = harmonic_ratio * source / source_current
    own = {block: carried * current_power(block) for block in RF_BLOCKS}
    own.update({block: mean(phase.at_if[block] ** 2 for phase in phases) for block in IF_BLOCKS})

    # quad, element by element
    quad_if = quad_folded = quad_square = 0.0
    for element in phases[0].quad_at_if:
        quad_if += mean(phase.quad_at_if[element] for phase in phases) ** 2
        at_ports = currents(phase.quad_at_rf[element] for phase in phases)
        average = mean(at_ports)
        quad_folded += carried * mean((current - average) ** 2 for current in at_ports)
        quad_square += carried * mean(current ** 2 for current in at_ports)
    own[QUAD] = quad_if + quad_folded

    circuit = sum(own.values())
    if not circuit > 0:
        raise MeasurementError("the circuit makes no noise of its own")
    bound = circuit - quad_folded + quad_square

    return {
        "nf_dsb_db": 10 * math.log10(harmonic_ratio + circuit / source),
        "nf_dsb_bound_db": 10 * math.log10(harmonic_ratio + bound / source),
        "noise_harmonic_ratio": harmonic_ratio,
        "noise_own_at_if_nv": math.sqrt(circuit) / NANOVOLT,
        "noise_source_at_if_nv": math.sqrt(source) / NANOVOLT,
        "noise_gate_ratio": gate_ratio,
        **{f"noise_share_{block}": own[block] / circuit for block in BLOCKS},
        "noise_share_quad_if": quad_if / circuit,
        "noise_share_quad_folded": quad_folded / circuit,
    }


def converged_estimate(phases, conversion_gain, temperature_c):
    """The estimate on every phase, with nf_dsb_half_steps_db from every other phase."""
    phases = list(phases)
    if (len(phases) - 1) % 2:
        raise MeasurementError(f"{len(phases) - 1} phase steps, expected an even number")
    figures = dsb_noise_estimate(phases, conversion_gain, temperature_c)
    figures["nf_dsb_half_steps_db"] = dsb_noise_estimate(phases[::2], conversion_gain, temperature_c)["nf_dsb_db"]
    return figures


def through_buffer(phases, buffer_gain, buffer_own):
    """Held phases of the core alone carried to the buffer's output: the core's IF noise,
    the quad's elements too, times the buffer's gain, with the buffer's own noise added to
    its block."""
    if not (math.isfinite(buffer_gain) and buffer_gain > 0 and math.isfinite(buffer_own) and buffer_own >= 0):
        raise MeasurementError(f"buffer gain {buffer_gain} and own noise {buffer_own} must be positive and finite")
    carried = []
    for phase in checked_phases(phases):
        at_if = {block: phase.at_if[block] * buffer_gain for block in IF_BLOCKS}
        at_if["buffer"] = math.hypot(at_if["buffer"], buffer_own)
        quad_at_if = {element: value * buffer_gain for element, value in phase.quad_at_if.items()}
        carried.append(replace(phase, at_if=at_if, quad_at_if=quad_at_if))
    return carried


# Run folders

def phase_steps(levels):
    """The whole, even number of phase steps that a level file gives."""
    steps = levels["phase_steps"]
    if steps != round(steps) or steps < 2 or round(steps) % 2:
        raise MeasurementError(f"phase_steps is {steps}, expected an even whole number")
    return round(steps)


def common_temperature(levels, steps):
    """The simulator's temperature, which every phase must share."""
    temperatures = {levels[f"temperature_{index}"] for index in range(steps + 1)}
    if len(temperatures) != 1:
        raise MeasurementError(f"the phases ran at {sorted(temperatures)} C")
    return temperatures.pop()


def read_phases(folder, levels, blocks, rf_frequency, if_frequency):
    """Held phases from a run folder: the levels of each phase and its raw files
    noise_rf_INDEX.raw and noise_if_INDEX.raw."""
    folder = Path(folder)
    steps = phase_steps(levels)
    names = [f"{name}_{index}" for index in range(steps + 1)
             for name in ("theta", "temperature", "gate_ratio", "open_re", "open_im", "port_re", "port_im")]
    missing = [name for name in names if name not in levels]
    if missing:
        raise MeasurementError(f"no {', '.join(missing[:4])} in the levels of {folder}")

    phases = []
    for index in range(steps + 1):
        def level(name):
            return levels[f"{name}_{index}"]

        rf_totals = element_totals(read_spectrum(folder / f"noise_rf_{index}.raw", rf_frequency))
        if_totals = element_totals(read_spectrum(folder / f"noise_if_{index}.raw", if_frequency))
        at_rf, quad_at_rf = split_quad(rf_totals, blocks)
        at_if, quad_at_if = split_quad(if_totals, blocks)
        phases.append(HeldPhase(level("theta"), level("gate_ratio"), complex(level("open_re"), level("open_im")),
                                complex(level("port_re"), level("port_im")), at_rf, at_if, quad_at_rf, quad_at_if))
    return checked_phases(phases)
