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
