"""Decks that a command bench writes and runs itself, on the netlist that signoff hands it."""

import math
import os
import re
import subprocess
from pathlib import Path

from rhizo.measure import MeasurementError

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
ROOT = Path(__file__).resolve().parent.parent
# the model's stage, large-signal and noise decks
MODEL_DECKS = Path("benches") / "model"


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    path = Path(value)
    if not path.exists():
        raise MeasurementError(f"{name} {path} does not exist")
    return path


def point_lines(points):
    """compose lines for {name: [text, ...]}. Each value is bracketed, as compose would take
    '-40 -15' for one difference."""
    lines = []
    for name, values in points.items():
        if not values:
            raise MeasurementError(f"no points for {name}")
        for value in values:
            try:
                number = float(value)
            except (TypeError, ValueError):
                raise MeasurementError(f"{name}: {value!r} is not a number") from None
            if not math.isfinite(number):
                raise MeasurementError(f"{name}: {value!r} is not finite")
        lines.append(f"compose {name} values " + " ".join(f"({value})" for value in values))
    return lines


class Session:
    """The run folder, the corner's header and the cells' netlist of one command bench run."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    @classmethod
    def from_environment(cls):
        return cls(environment_path("SIGNOFF_DIR"), environment_path("SIGNOFF_HEADER"),
                   environment_path("SIGNOFF_NETLIST"))

    def head(self, title):
        """Title and includes."""
        return [title, f".include {self.header}", f".include {self.netlist}"]

    def run_deck(self, name, deck, title, outputs=(), parameters=None, points=None):
        """Run one of the project's plain decks on this run's header and netlist. parameters
        follow the deck as .param lines, so they take the place of its own values. points, each
        a list of numbers, are composed as vectors in a .control block of their own ahead of the
        deck's, for its loops over points."""
        path = ROOT / deck
        if not path.is_file():
            raise MeasurementError(f"{name}: no deck {path}")
        lines = self.head(title)
        if points:
            data = self.folder / f"{name}_points.inc"
            data.write_text("\n".join([".control", *point_lines(points), ".endc"]) + "\n")
            lines.append(f".include {data.name}")
        lines.append(f".include {path}")
        lines += [f".param {key}={value}" for key, value in (parameters or {}).items()]
        return self.run(name, lines, outputs)

    def run(self, name, lines, outputs=()):
        """Run name.sp in the folder. Old outputs are removed first, so a file that the run
        did not write cannot be read as its result."""
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n.end\n")
        log = self.folder / f"{name}.log"
        with log.open("w") as stream:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                    stderr=subprocess.STDOUT).returncode
        text = log.read_text()
        if status != 0:
            raise MeasurementError(f"{name}: ngspice exited with {status}, see {log}")
        errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
        if errors:
            raise MeasurementError(f"{name}: {errors[0].strip()} (see {log})")
        missing = [output for output in outputs if not (self.folder / output).is_file()]
        if missing:
            raise MeasurementError(f"{name}: wrote no {', '.join(missing)} (see {log})")
        return text
