"""Runs a plain bench deck inside a command bench, on the cells and corner that signoff hands it."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import parse_figures  # noqa: E402

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)

# ngspice keeps going after most of these, so the log is read as well as the exit code
ERRORS = re.compile(
    r"^\s*error|\berror:|timestep too small|simulation interrupted|no such vector|measure .* failed"
    r"|fatal|singular matrix|cannot (open|find)|unknown (subckt|model|parameter)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def environment():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    found = {key: os.environ.get(name) for key, name in names.items()}
    missing = [names[key] for key, value in found.items() if not value]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {key: Path(value) for key, value in found.items()}


SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def compose(deck, header, netlist):
    """The deck with the corner and the cells in front. A deck's include of a cell that the netlist carries is
    dropped, so the drawn array is simulated as extracted, and other includes become absolute."""
    deck = Path(deck).resolve()
    carried = set(SUBCIRCUIT.findall(Path(netlist).read_text()))
    lines = deck.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = (deck.parent / match.group(1)).resolve()
            if path.parent.name == "cells" and path.stem in carried:
                continue
            line = f".include {path}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def check_log(text, name):
    for line in text.splitlines():
        if ERRORS.search(line):
            raise SimulationError(f"{name}: {line.strip()}")


MISMATCH = re.compile(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", re.IGNORECASE | re.MULTILINE)


def nominal_header(header, folder):
    """A copy of the corner's header with the mismatch models off."""
    text = Path(header).read_text()
    if not MISMATCH.search(text):
        raise SimulationError(f"{header} sets no MC_MM_SWITCH, so mismatch cannot be turned off")
    path = Path(folder) / "header_nominal.spice"
    path.write_text(MISMATCH.sub(r"\g<1>0", text))
    return path


def run(deck, name, expected=(), timeout=1800, mismatch=True):
    """Runs the deck once in the bench's folder and returns its figures; every expected figure must be there
    and finite. mismatch=False runs it on the corner's nominal models."""
    where = environment()
    header = where["header"] if mismatch else nominal_header(where["header"], where["folder"])
    path = where["folder"] / f"{name}.sp"
    path.write_text(compose(deck, header, where["netlist"]))
    log = where["folder"] / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=where["folder"], capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice did not finish in {timeout} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    check_log(text, name)
    try:
        figures = parse_figures(result.stdout)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    absent = [figure for figure in expected if figure not in figures]
    if absent:
        raise SimulationError(f"{name}: no {', '.join(absent)} in {log}")
    return figures
