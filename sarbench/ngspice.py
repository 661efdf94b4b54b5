"""Run ngspice decks for the command benches, inside the folder that signoff gives."""

import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|undefined parameter|no such vector|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def header():
    """Models, temperature, seed and corner parameters, then the cells under test."""
    try:
        head, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run the bench through signoff") from None
    return f'.include "{head}"\n.include "{cells}"\n'


def root():
    return Path(__file__).resolve().parent.parent


def run(name, body, minutes=30):
    """Write NAME.sp from the header and BODY, run it in batch mode and return the log text.

    Any ngspice error, a non-zero exit or a time-out raises SimulationError.
    """
    deck = folder() / f"{name}.sp"
    log = folder() / f"{name}.log"
    deck.write_text(f"* {name}\n{header()}{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                              timeout=minutes * 60, cwd=folder())
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice timed out after {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    if bad := ERROR.search(text):
        raise SimulationError(f"{name}: ngspice said '{bad.group(0).strip()}', see {log}")
    return text


def values(text, name):
    """Every value that ngspice printed as 'name = number', in order."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)(?:\s|$)", text)
    return [float(value) for value in found]
