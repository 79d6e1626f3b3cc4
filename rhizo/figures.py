"""Figures that a bench's post step printed, read back from a signoff sim run folder."""

import re
from pathlib import Path

from rhizo.measure import MeasurementError, named_values

FIGURE_LINE = re.compile(r"(\w+) = (\S+)")


def parse_figures(text, source="post.log"):
    """Lines of `name = number` into a dict; any other line is an error."""
    def entries():
        for number, line in enumerate(text.splitlines(), start=1):
            if not line.strip():
                continue
            match = FIGURE_LINE.fullmatch(line.strip())
            if not match:
                raise MeasurementError(f"{source}:{number}: not a figure line: {line.strip()!r}")
            yield number, *match.groups()

    return named_values(entries(), source, noun="figure", plural="figures")


def post_log(folder, bench, corner, log="post.log"):
    """Where `signoff sim ... --out FOLDER` leaves a bench's post output at one corner. A
    command bench names its own file."""
    return Path(folder) / "spec" / bench / corner / log


def read_figures(folder, bench, corner, names=(), log="post.log"):
    """A run's figures, which must include each of names."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no run folder")
    path = post_log(folder, bench, corner, log)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = parse_figures(path.read_text(), str(path))
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return figures
