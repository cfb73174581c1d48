"""Helpers that the command benches share to write and run their ngspice decks."""

import os
import re
import subprocess

from model.measure import MeasureError


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def subcircuit(text, name):
    """Lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", joined, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    return match.group(0).splitlines()


def simulate(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see ngspice.log")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower():
            raise MeasureError(f"ngspice: {line.strip()}")
