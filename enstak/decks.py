"""Running the command benches' own decks in the folder that signoff gives each run."""

import math
import os
import subprocess
import sys
from pathlib import Path

from enstak import MeasurementError


def prepare():
    """The run's folder, with the header and cells that signoff wrote for this corner or sample."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise MeasurementError("SIGNOFF_DIR is not a folder")
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        given = os.environ.get(variable)
        if not given or not Path(given).is_file():
            raise MeasurementError(f"{variable} does not name a file")
        if Path(given).resolve() != (folder / name).resolve():
            (folder / name).write_text(Path(given).read_text())
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise MeasurementError("SPICE_USERINIT_DIR is not set, so the decks cannot find the project's files")
    return folder


def run(deck, folder, operating_point=False):
    """Run one deck in the bench's folder; a failed or erroring run raises.

    Set operating_point for decks whose .op, .ac or .noise must converge,
    because ngspice falls back to a transient operating point without failing.
    """
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise MeasurementError(f"ngspice ended with {result.returncode} on {deck.name}; see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation(s) aborted" in lowered:
            raise MeasurementError(f"{deck.name}: {line.strip()}; see {log}")
    if operating_point and "transient op started" in text.lower():
        raise MeasurementError(f"{deck.name}: the operating point did not converge; see {log}")


def write_parameters(path, values, keyword=".param"):
    path.write_text("".join(f"{keyword} {name}={value:.12g}\n" for name, value in values.items()))


def show(figures):
    """Print each figure as signoff reads it; a figure that is not finite stops the run."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


def command(main):
    """Run a command bench's main, ending it non-zero on a measurement error."""
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
