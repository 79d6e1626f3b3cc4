"""Double-sideband noise figure of the mixer, an estimate from the blocks' .noise runs."""

import math

from rhizo import measure
from rhizo.compression import checked_bias
from rhizo.measure import MeasurementError

NOTE = ("nf_dsb_estimate_db is an estimate from .noise of the core with its quad held in one state and of"
        " the buffer alone, set against the source's noise through the conversion gain it is given")
NOISE_FREQUENCY = 100e6
RF_FREQUENCY = 2.5e9
HOLD_V = 0.3
# if_buffer's input as seen from the IF nodes, the figure benches/blocks/core.sp uses
BUFFER_INPUT_C = "0.37p"
NANOVOLT = 1e-9


def dsb_noise_estimate(core_total, core_source, buffer_own, buffer_gain, gate_ratio, conversion_gain,
                       temperature_c):
    """DSB noise figure estimate from .noise, and its parts.

    ngspice has no periodic noise analysis, so the core's figures come from a run with its
    quad held in one state. core_total and core_source are its output noise across if_p, if_n
    and the 50 ohm source's share of it, buffer_own the buffer's own noise at if_out, all in
    V/rtHz. We carry the core's own noise through buffer_gain (if_out over the differential
    input), add the buffer's own, and set the sum against the source's noise in both
    sidebands, which reaches if_out through gate_ratio and conversion_gain (single-ended IF
    over differential gate voltage of the running mixer).
    """
    values = (core_total, core_source, buffer_own, buffer_gain)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasurementError(f"noise densities and buffer gain must be positive and finite, got {values}")
    if core_source >= core_total:
        raise MeasurementError(f"source noise {core_source} is not below the core's total {core_total}")

    core_own = math.sqrt(core_total ** 2 - core_source ** 2)
    circuit = (core_own * buffer_gain) ** 2 + buffer_own ** 2
    source = measure.dsb_source_noise_at_if(gate_ratio, conversion_gain, temperature_c)
    return {
        "nf_dsb_estimate_db": measure.dsb_noise_figure_from_circuit_db(circuit, gate_ratio, conversion_gain,
                                                                        temperature_c),
        "noise_core_own_nv": core_own / NANOVOLT,
        "noise_core_source_nv": core_source / NANOVOLT,
        "noise_buffer_own_nv": buffer_own / NANOVOLT,
        "noise_buffer_gain_db": 20 * math.log10(buffer_gain),
        "noise_circuit_at_if_nv": math.sqrt(circuit) / NANOVOLT,
        "noise_source_at_if_nv": math.sqrt(source) / NANOVOLT,
        "noise_buffer_share": buffer_own ** 2 / circuit,
    }


def run_core(session, bias):
    """Held core: own and source noise across if_p, if_n, gate ratio, IF common mode, temperature."""
    lines = session.head("rhizo-mixer core with its quad held in one state, .noise for the DSB estimate")
    lines += [
        "vsup vdd 0 {vdd}",
        f"ibg vdd ibias_gm {bias['gm']:.6g}",
        f"ibl vdd ibias_lo {bias['lo']:.6g}",
        "xgb vdd 0 ibias_gm lo_cm rf_p rf_n gate_p gate_n gm_bias",
        "xlb vdd 0 ibias_lo lo_cm 0 0 lo_idle_p lo_idle_n lo_bias",
        "",
        "* quad held one way, as ngspice has no periodic noise analysis",
        f"vholdp lo_gate_p lo_cm {HOLD_V}",
        f"vholdn lo_gate_n lo_cm {-HOLD_V}",
        "xcore gate_p gate_n lo_gate_p lo_gate_n if_p if_n vdd 0 mixer_core",
        f"cbp if_p 0 {BUFFER_INPUT_C}",
        f"cbn if_n 0 {BUFFER_INPUT_C}",
        "",
        "* 50 ohm differential source",
        "vinp src_p 0 dc 0 ac 0.5",
        "vinn src_n 0 dc 0 ac -0.5",
        "rsrcp src_p rf_p 25",
        "rsrcn src_n rf_n 25",
        "",
        ".control",
        "op",
        "let if_cm = (v(if_p) + v(if_n)) / 2",
        "let temperature = @rsrcp[temp]",
        'echo "if_cm $&if_cm" > core_noise.txt',
        'echo "temperature $&temperature" >> core_noise.txt',
        f"ac lin 1 {RF_FREQUENCY:g} {RF_FREQUENCY:g}",
        "let gate_ratio = mag(v(gate_p) - v(gate_n))",
        'echo "gate_ratio $&gate_ratio" >> core_noise.txt',
        f"noise v(if_p, if_n) vinp lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
        "setplot noise1",
        "let total = onoise_spectrum",
        "let source = sqrt(onoise_rsrcp^2 + onoise_rsrcn^2)",
        'echo "onoise_total $&total" >> core_noise.txt',
        'echo "onoise_source $&source" >> core_noise.txt',
        ".endc",
    ]
    session.run("noise_core", lines, ["core_noise.txt"])
    return measure.read_levels(session.folder / "core_noise.txt",
                  ("if_cm", "temperature", "gate_ratio", "onoise_total", "onoise_source"))


def run_buffer(session, bias, input_cm):
    """Buffer alone on its grounded load: own noise at if_out and gain at the IF."""
    # Ideal sources drive the inputs because the core's noise is already taken at the IF
    # nodes with R_L in it, and a source resistor here would count R_L twice.
    lines = session.head("if_buffer alone on its grounded load, .noise for the DSB estimate")
    lines += [
        "vsup vdd 0 {vdd}",
        f"ibb vdd ibias_buffer {bias['buffer']:.6g}",
        f"vinp in_p 0 dc {input_cm:.6g} ac 0.5",
        f"vinn in_n 0 dc {input_cm:.6g} ac -0.5",
        "xib vdd 0 ibias_buffer in_p in_n if_out if_buffer",
        "rload if_out 0 1k",
        "cload if_out 0 2p",
        "",
        ".control",
        "op",
        f"ac lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
        "let gain = mag(v(if_out) / (v(in_p) - v(in_n)))",
        'echo "gain $&gain" > buffer_noise.txt',
        f"noise v(if_out) vinp lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
        "setplot noise1",
        "let own = onoise_spectrum",
        'echo "onoise_own $&own" >> buffer_noise.txt',
        ".endc",
    ]
    session.run("noise_buffer", lines, ["buffer_noise.txt"])
    return measure.read_levels(session.folder / "buffer_noise.txt", ("gain", "onoise_own"))


def noise_figures(session, bias, conversion_gain):
    """DSB noise figure estimate from .noise and its parts. bias holds the gm, lo and buffer
    currents in amperes; conversion_gain is linear, single-ended IF over differential gate voltage."""
    bias = checked_bias(bias)
    if not (math.isfinite(conversion_gain) and conversion_gain > 0):
        raise MeasurementError(f"conversion gain {conversion_gain} must be positive and finite")
    core = run_core(session, bias)
    buffer = run_buffer(session, bias, core["if_cm"])
    figures = dsb_noise_estimate(core["onoise_total"], core["onoise_source"], buffer["onoise_own"],
                                 buffer["gain"], core["gate_ratio"], conversion_gain, core["temperature"])
    figures.update({
        "noise_gate_ratio": core["gate_ratio"],
        "noise_conversion_gain_db": 20 * math.log10(conversion_gain),
        "noise_temperature_c": core["temperature"],
    })
    return figures
