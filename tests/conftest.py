from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


def _uneven_time(stop=20e-9, seed=1):
    """Steps of 2 to 10 ps in random order, ending exactly at stop."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 10e-12, int(stop / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def _write_wrdata(path, time, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def uneven_time():
    return _uneven_time


@pytest.fixture
def write_wrdata():
    return _write_wrdata


def _write_noise_raw(path, frequency, elements, plot="Noise Spectral Density Curves"):
    """Write one .noise point the way ngspice's ASCII `write` does. elements maps each
    noise vector's name to its density; onoise_spectrum is added as their sum in power
    over the names that carry no part suffix."""
    names = ["frequency", "inoise_spectrum", *elements, "onoise_spectrum"]
    totals = [value for name, value in elements.items()
              if not any(name.startswith(other) and name != other for other in elements)]
    values = [frequency, 1e-9, *elements.values(), float(np.sqrt(np.sum(np.square(totals))))]
    lines = ["Title: * noise test", "Date: Mon Dec 21 00:57:35  2026", "Command: ngspice-45",
             f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    kinds = ["frequency", *["voltage-density"] * (len(names) - 1)]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines += ["Values:", f" 0\t{values[0]:.15e}", *(f"\t{value:.15e}" for value in values[1:]), ""]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def write_noise_raw():
    return _write_noise_raw
