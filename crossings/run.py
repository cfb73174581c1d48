"""Run each block's shortest bench at the crossings of the specified ranges and write doc/crossings.rst."""

import os
import re
import subprocess
import sys
import tomllib

CONFIG = "crossings/crossings.toml"
REPORT = "doc/crossings.rst"

# block, bench
BENCHES = [
    ("otter_pixel", "reset_noise"),
    ("otter_rst_ota, otter_bias", "reset_loop"),
    ("otter_colsrc", "readout_noise"),
    ("otter_dsamp", "ds_amp_loop"),
    ("otter_hold, otter_lvlshift", "gain"),
]

# name, corner, supply override, what it crosses
CROSSINGS = [
    ("ss_cold_3v6", "ss_cold", "3.6", "ss transistors, wcs passives, -40 C, 3.6 V"),
    ("ff_hot_3v0", "ff_hot", "3.0", "ff transistors, bcs passives, 85 C, 3.0 V"),
    ("tt_3v0", "tt", "3.0", "tt, 27 C, 3.0 V"),
    ("tt_3v6", "tt", "3.6", "tt, 27 C, 3.6 V"),
    ("ss_bcs", "ss_bcs", None, "ss transistors, bcs passives, -40 C, 3.0 V"),
    ("ff_wcs", "ff_wcs", None, "ff transistors, wcs passives, 85 C, 3.6 V"),
]

ROW = re.compile(r"^row (\S+), (.+?): (.*)$")


def stretch_rows():
    names = set()
    for path in ("signoff/otter_column.limits.toml", "signoff/otter_column.toml"):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row.get("stretch"):
                    names.add(row["name"])
    return names


def run(name, corner, supply, cores):
    command = ["signoff", "sim", CONFIG, *[bench for _, bench in BENCHES], "--corner", corner,
               "--samples", "0", "-j", str(cores), "--out", f"build/crossings/{name}"]
    if supply:
        command += ["--at", f"vdd={supply}"]
    result = subprocess.run(command, capture_output=True, text=True)
    os.makedirs("build/crossings", exist_ok=True)
    with open(f"build/crossings/{name}.log", "w") as log:
        log.write(result.stdout + result.stderr)
    lines = (result.stdout + result.stderr).splitlines()
    figures = {}
    rows = []
    for line in lines:
        match = ROW.match(line)
        if match:
            rows.append(match.groups())
            continue
        for _, bench in BENCHES:
            if line.startswith(bench + " "):
                figures[bench] = line.split(":", 1)[1].strip() if ":" in line else line
    return result.returncode, figures, rows, lines


def main():
    cores = int(os.environ.get("CROSSING_CORES", "2"))
    sections = []
    failures = 0
    stretch = stretch_rows()
    for name, corner, supply, crossing in CROSSINGS:
        code, figures, rows, lines = run(name, corner, supply, cores)
        missed = [row for row in rows if row[1].startswith("missed") and row[0] not in stretch]
        failures += len(missed) + (code != 0) + sum(bench not in figures for _, bench in BENCHES)
        sections.append((name, crossing, code, figures, rows, missed, lines))
        print(f"{name}: exit {code}, {len(missed)} rows missed", flush=True)

    with open(REPORT, "w") as out:
        out.write("Crossings\n=========\n\n")
        out.write("This file is written by crossings/run.py (``make crossings``) from one ``signoff sim`` run of "
                  "crossings/crossings.toml at each crossing, with mismatch samples left out. "
                  "The figures are schematic simulations unless a block is drawn, in which case its extracted "
                  "netlist is simulated. Rows are judged at the crossing against the specification's limits.\n\n")
        for name, crossing, code, figures, rows, missed, lines in sections:
            title = f"{name}: {crossing}"
            out.write(f"{title}\n{'-' * len(title)}\n\n")
            out.write(f"signoff sim exit status {code}.\n\n")
            for block, bench in BENCHES:
                out.write(f"* {bench} ({block}): {figures.get(bench, 'no figures printed, the run failed')}\n")
            out.write("\n")
            if missed:
                out.write("Rows missed:\n\n")
                for row in missed:
                    out.write(f"* {row[0]}: {row[2]}\n")
                out.write("\n")
            else:
                out.write("No row was missed.\n\n")
            figure_lines = tuple(bench + " " for _, bench in BENCHES) + ("row ",)
            errors = [line for line in lines if not line.startswith(figure_lines)
                      and ("error" in line.lower() or "failed" in line.lower())]
            if errors:
                out.write("Errors printed:\n\n")
                for line in errors[:10]:
                    out.write(f"* ``{line.strip()}``\n")
                out.write("\n")
    print(f"{REPORT}: {failures} misses or failed runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
