"""Icarus Verilog testbenches: compile, run and read the counts they print."""

import os
import re
import subprocess

from model.measure import MeasureError


def compile_bench(folder, sources, image):
    for source in sources:
        if not os.path.isfile(source):
            raise MeasureError(f"{source}: no such file")
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + list(sources), cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "iverilog.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"iverilog exited with {result.returncode}: {(result.stdout + result.stderr).strip()}")


def run_bench(folder, image):
    """Run a compiled testbench; the testbench bounds its own length in cycles."""
    result = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, "vvp.log"), "w") as handle:
        handle.write(text)
    errors = re.findall(r"^(?:ERROR|FATAL|VVP error)\b.*", text, re.M)
    if result.returncode != 0 or errors:
        raise MeasureError(f"vvp exited with {result.returncode}: {errors[0] if errors else 'see vvp.log'}")
    return text


def read_count(text, name):
    """The one count printed as 'name = N'."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} lines of {name}, expected one")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise MeasureError(f"not a count: {lines[0].strip()!r}")
    return int(match.group(1))


def simulate(folder, sources, name):
    folder = os.path.abspath(folder)
    image = os.path.join(folder, f"{name}.vvp")
    compile_bench(folder, sources, image)
    return run_bench(folder, image)
