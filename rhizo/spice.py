"""Decks that a command bench writes and runs itself, on the netlist that signoff hands it."""

import os
import re
import subprocess
from pathlib import Path

from rhizo.measure import MeasurementError

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
ROOT = Path(__file__).resolve().parent.parent


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    path = Path(value)
    if not path.exists():
        raise MeasurementError(f"{name} {path} does not exist")
    return path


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
