"""Start-up error of the bias currents, from the files that benches/startup.sp writes."""

import os
import sys
from pathlib import Path

from rhizo import measure

REFERENCE_FILE = "startup_reference.txt"
SAMPLE_FILE = "startup_sample.txt"

# Design values at tt, in amperes. A reference below half of its design value means that the
# operating point did not find the running state, so that current counts as 100 % off.
DESIGN_CURRENTS = {
    "rise": 65e-6,
    "fall": 5e-6,
    "sum": 70e-6,
    "buffer": 25e-6,
    "lo": 50e-6,
    "replica": 210e-6,
}
MINIMUM_SHARE = 0.5
MISSING_REFERENCE_ERROR_PCT = 100.0


def current_errors(reference, sample, design=DESIGN_CURRENTS, minimum_share=MINIMUM_SHARE):
    """Error in percent of each current against its reference, and the names of references too low."""
    errors = {}
    too_low = []
    for name, design_value in design.items():
        if name not in sample:
            raise measure.MeasurementError(f"no sample of {name!r}")
        if name not in reference:
            raise measure.MeasurementError(f"no reference of {name!r}")

        settled = reference[name]
        if settled < minimum_share * design_value:
            too_low.append(name)
            errors[name] = MISSING_REFERENCE_ERROR_PCT
            continue
        errors[name] = 100.0 * abs(sample[name] - settled) / settled
    return errors, too_low


def worst_error(errors):
    """Largest error and its current's name."""
    if not errors:
        raise measure.MeasurementError("no currents")
    name = max(errors, key=lambda key: errors[key])
    return errors[name], name


def figures(folder):
    reference = measure.read_levels(Path(folder) / REFERENCE_FILE)
    sample = measure.read_levels(Path(folder) / SAMPLE_FILE)
    errors, too_low = current_errors(reference, sample)
    worst, worst_name = worst_error(errors)

    for name in too_low:
        print(f"reference of {name} is {reference[name]:.4g} A, below {MINIMUM_SHARE:g} of "
              f"{DESIGN_CURRENTS[name]:.4g} A", file=sys.stderr)
    print(f"worst current {worst_name}", file=sys.stderr)

    result = {"error_pct": worst}
    for name in DESIGN_CURRENTS:
        result[f"{name}_error_pct"] = errors[name]
        result[f"{name}_reference_ua"] = reference[name] * 1e6
        result[f"{name}_sample_ua"] = sample[name] * 1e6
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
    except measure.MeasurementError as error:
        print(f"rhizo.startup: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
