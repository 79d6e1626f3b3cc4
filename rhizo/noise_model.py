"""Double-sideband noise figure of the mixer, an estimate from the blocks' .noise runs."""

import math

from rhizo import measure, netlist, noise
from rhizo.compression import checked_bias
from rhizo.measure import MeasurementError
from rhizo.spice import MODEL_DECKS

NOTE = ("nf_dsb_estimate_db is an estimate from .noise of the core with its quad held at phases of the"
        " running LO and of the buffer alone, the gm stage and gate feed taken at the RF, the quad's own noise"
        " taken at the IF and, for what the LO's harmonics fold down, at the RF, set against the source through"
        " the model's conversion gain on the grounded load. nf_dsb_estimate_bound_db is an upper bound on it"
        " under the same quasi-static, white-noise assumptions")
RF_FREQUENCY = 2.5e9
IF_FREQUENCY = 100e6
LO_FREQUENCY = 2.4e9
# open-circuit LO amplitude a leg, 0 dBm as in the mixer bench
LO_LEG = 0.158
PHASE_STEPS = 16
# if_buffer's input as seen from the IF nodes, the figure benches/blocks/core.sp uses. The
# first buffer's 0.37 pF came from the IF pole; the common-tail buffer's input is 0.30 pF
# larger at 250 MHz (0.51 pF against 0.21 pF, an AC drive of the buffer alone at tt).
BUFFER_INPUT_C = 0.67e-12
# the LO's window, whole periods after the coupling has settled
WINDOW = (10e-9, 10e-9)
# the noise runs on the grounded load, as the buffer's own noise run does
NOISE_LOAD = "grounded"


def run_deck(session, name, title, parameters, outputs):
    """benches/model/NAME.sp on the corner's header and netlist, with its parameters."""
    return session.run_deck(name, MODEL_DECKS / f"{name}.sp", title, outputs,
                            {key: f"{value:.9g}" for key, value in parameters.items()})


def conversion_gain(gains_db, load=NOISE_LOAD):
    """The linear gain on the noise runs' load, from the model's gains in dB by load."""
    if load not in gains_db:
        raise MeasurementError(f"no gain on the {load} load among {sorted(gains_db)}")
    gain_db = gains_db[load]
    if not math.isfinite(gain_db):
        raise MeasurementError(f"gain on the {load} load is {gain_db} dB")
    return 10 ** (gain_db / 20)


def model_estimate(core_phases, buffer_gain, buffer_own, gains_db, temperature_c):
    """The estimate from the core's held phases, taken across its IF ports, and the buffer's
    gain and own noise at if_out, against the model's gain on the noise runs' load."""
    phases = noise.through_buffer(core_phases, buffer_gain, buffer_own)
    figures = noise.converged_estimate(phases, conversion_gain(gains_db), temperature_c)
    estimate = {"nf_dsb_estimate_db": figures.pop("nf_dsb_db"),
                "nf_dsb_estimate_bound_db": figures.pop("nf_dsb_bound_db"),
                "nf_dsb_estimate_half_steps_db": figures.pop("nf_dsb_half_steps_db")}
    return {**estimate, **figures, "noise_buffer_gain_db": 20 * math.log10(buffer_gain)}


def run_lo(session, bias):
    """Differential LO amplitude at the quad gates of a running core."""
    parameters = {"gm_current": bias["gm"], "lo_current": bias["lo"], "lo_leg": LO_LEG,
                  "buffer_input_c": BUFFER_INPUT_C}
    run_deck(session, "noise_lo", "rhizo-mixer model: LO at the quad gates", parameters, ["noise_lo.txt"])
    data = measure.read_wrdata(session.folder / "noise_lo.txt", ("lodiff",))
    start, duration = WINDOW
    return abs(measure.tone_amplitude(data["time"], data["lodiff"], LO_FREQUENCY, start, duration))


def run_core(session, bias, lo_amplitude):
    """Held phases of the core, its IF common mode at the LO's peak and the temperature."""
    parameters = {"gm_current": bias["gm"], "lo_current": bias["lo"], "lo_amplitude": lo_amplitude,
                  "buffer_input_c": BUFFER_INPUT_C, "phase_steps": PHASE_STEPS}
    outputs = ["noise_levels.txt", *(f"noise_{band}_{index}.raw" for index in range(PHASE_STEPS + 1)
                                     for band in ("rf", "if"))]
    run_deck(session, "noise_core", "rhizo-mixer model: core held at LO phases", parameters, outputs)
    levels = measure.read_levels(session.folder / "noise_levels.txt", ("phase_steps", "if_cm_0"))
    if noise.phase_steps(levels) != PHASE_STEPS:
        raise MeasurementError(f"the core deck ran {levels['phase_steps']} phase steps, not {PHASE_STEPS}")
    blocks = noise.device_blocks(netlist.read_netlist(session.netlist))
    phases = noise.read_phases(session.folder, levels, blocks, RF_FREQUENCY, IF_FREQUENCY)
    return phases, levels["if_cm_0"], noise.common_temperature(levels, PHASE_STEPS)


def run_buffer(session, bias, input_cm):
    """Buffer alone on its grounded load: gain at the IF and own noise at if_out."""
    parameters = {"buffer_current": bias["buffer"], "input_cm": input_cm}
    run_deck(session, "noise_buffer", "rhizo-mixer model: IF buffer noise", parameters, ["buffer_noise.txt"])
    return measure.read_levels(session.folder / "buffer_noise.txt", ("gain", "onoise_own"))


def noise_figures(session, bias, gains_db):
    """DSB noise figure estimate from .noise and its parts. bias holds the gm, lo and buffer
    currents in amperes; gains_db the model's conversion gain by load, in dB, single-ended
    IF over differential gate voltage."""
    bias = checked_bias(bias)
    conversion_gain(gains_db)
    lo_amplitude = run_lo(session, bias)
    phases, if_cm, temperature = run_core(session, bias, lo_amplitude)
    buffer = run_buffer(session, bias, if_cm)
    figures = model_estimate(phases, buffer["gain"], buffer["onoise_own"], gains_db, temperature)
    figures.update({
        "noise_lo_gate_mv": lo_amplitude * 1e3,
        "noise_conversion_gain_db": gains_db[NOISE_LOAD],
        "noise_temperature_c": temperature,
    })
    return figures
