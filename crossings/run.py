"""Run each block's shortest bench at the crossings of the specified ranges and write doc/crossings.rst."""

import io
import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.runs import ROW_LINE, sim, view  # noqa: E402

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

SECTION = ".. section written by {}"
SECTION_END = ".. end of the section written by {}"
TITLE = ("Crossings\n=========\n\n"
         "Each section of this file is written by the script that it names, from runs outside CI. A script "
         "rewrites its own section and leaves the others as they are.\n\n")


def stretch_rows():
    names = set()
    for path in ("signoff/otter_column.limits.toml", "signoff/otter_column.toml"):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row.get("stretch"):
                    names.add(row["name"])
    return names


def write_section(script, text, report=REPORT):
    """Replace the script's own section of the report, or add it at the end."""
    begin, end = SECTION.format(script), SECTION_END.format(script)
    old = TITLE
    if os.path.isfile(report):
        with open(report) as handle:
            old = handle.read()
    text = "\n".join(line.rstrip() for line in text.strip().splitlines())
    block = f"{begin}\n\n{text}\n\n{end}\n"
    if begin in old and end in old:
        old = old[:old.index(begin)] + block + old[old.index(end) + len(end) + 1:]
    else:
        old = old.rstrip("\n") + "\n\n" + block
    with open(report, "w") as handle:
        handle.write(old)


def run(name, corner, supply, cores):
    code, output = sim(CONFIG, [bench for _, bench in BENCHES], f"build/crossings/{name}", corner,
                       [f"vdd={supply}"] if supply else [], 0, cores, log=f"build/crossings/{name}.log")
    lines = output.splitlines()
    figures = {}
    rows = []
    for line in lines:
        match = ROW_LINE.match(line)
        if match:
            rows.append(match.groups())
            continue
        for _, bench in BENCHES:
            if line.startswith(bench + " "):
                figures[bench] = line.split(":", 1)[1].strip() if ":" in line else line
    return code, figures, rows, lines


def main():
    cores = int(os.environ.get("CROSSING_CORES", "2"))
    sections = []
    failures = 0
    broken = 0
    stretch = stretch_rows()
    for name, corner, supply, crossing in CROSSINGS:
        code, figures, rows, lines = run(name, corner, supply, cores)
        missed = [row for row in rows if row[1].startswith("missed") and row[0] not in stretch]
        broken += (code != 0 and not missed) + sum(bench not in figures for _, bench in BENCHES)
        failures += len(missed)
        sections.append((name, crossing, code, figures, rows, missed, lines))
        print(f"{name}: exit {code}, {len(missed)} rows missed", flush=True)

    out = io.StringIO()
    out.write("Block benches at the crossings\n------------------------------\n\n")
    out.write("crossings/run.py (``make crossings``) made one ``signoff sim`` run of crossings/crossings.toml at "
              "each crossing, with mismatch samples left out. The figures are schematic simulations unless a "
              "block is drawn, in which case its extracted netlist is simulated. Rows are judged at the crossing "
              "against the specification's limits.\n\n")
    for name, crossing, code, figures, rows, missed, lines in sections:
        title = f"{name}: {crossing}"
        out.write(f"{title}\n{'~' * len(title)}\n\n")
        out.write(f"signoff sim exit status {code}.\n\n")
        for block, bench in BENCHES:
            out.write(f"* {bench} ({block}, {view(bench)}): "
                      f"{figures.get(bench, 'no figures printed, the run failed')}\n")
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
    write_section("crossings/run.py", out.getvalue())
    print(f"{REPORT}: {failures} rows missed, {broken} failed runs")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
