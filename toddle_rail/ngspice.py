import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from toddle_rail.checks import MeasurementError

# a transient operating point is refused too, because a point that ngspice reaches only by its
# transient fallback can differ from the same point solved alone
ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"transient op started|"
    r"no such command|unable to open|undefined parameter|too (few|many) parameters",
    re.I | re.M,
)


class SimulationError(MeasurementError):
    """An ngspice run failed or left an error in its log."""


@dataclass(frozen=True)
class Corner:
    """What signoff tells a command bench about the corner and sample it runs."""

    name: str
    process: str
    vdd: float
    temp: float
    trim_set: int
    header: Path
    netlist: Path
    folder: Path
    seed: str

    @classmethod
    def from_environment(cls):
        try:
            environment = {key: os.environ["SIGNOFF_" + key.upper()] for key in
                           ("corner", "process", "vdd", "temp", "trim_set", "header", "netlist", "dir")}
        except KeyError as missing:
            raise SimulationError(f"SIGNOFF_{missing.args[0].upper()} is not set: run this bench through signoff") from None
        return cls(environment["corner"], environment["process"], float(environment["vdd"]),
                   float(environment["temp"]), int(environment["trim_set"]), Path(environment["header"]),
                   Path(environment["netlist"]), Path(environment["dir"]), os.environ.get("SIGNOFF_SEED", ""))


def header_at(corner, vdd=None, temp=None):
    """The corner's header, with supply and temperature replaced where a search runs elsewhere."""
    text = corner.header.read_text()
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError(f"{corner.header} holds {count} supply lines, not one")
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp \S+", f".temp {temp}", text)
        if count != 1:
            raise SimulationError(f"{corner.header} holds {count} temperature lines, not one")
    return text


def run(folder, name, text):
    """Run one deck in folder and return its log, raising on any error that voids the run."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)

    found = ERROR.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: {reason} (see {log})")
    return output
