"""signoff sim runs that print a line as each simulation starts, and a results table labelled by point and view."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# benches whose netlist holds no amplifier, and benches that are not transistor simulations
SOURCE = {
    "reset_noise": "schematic",
    "reset_loop": "schematic",
    "model": "model, against the schematic with the extracted amplifier",
    "sequencer_bench": "RTL in Icarus",
    "sequencer_reset": "RTL in Icarus",
    "sequencer_flow": "routed layout (OpenROAD, slow and fast Liberty)",
}
SOURCE_WITH_AMPLIFIER = "schematic with the extracted amplifier"

STARTED = ("run.log", "command.log")
ROW_LINE = re.compile(r"^row (\S+), (.+?): (.*)$")


class RunError(Exception):
    pass


def view(bench, schematic=False):
    """What a bench simulates: with --schematic the drawn amplifier is a schematic too."""
    source = SOURCE.get(bench, SOURCE_WITH_AMPLIFIER)
    if schematic and source == SOURCE_WITH_AMPLIFIER:
        return "schematic"
    return source


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts) if parts else "reported"
    unit = spec.get("unit", "")
    return f"{text} {unit}".strip() if parts else text


def load_config(path):
    """Corners, rows and benches of a configuration with the files that it includes."""
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        raise RunError(f"{path}: no such file")
    with open(full, "rb") as handle:
        config = tomllib.load(handle)
    found = {"corner": [], "spec": [], "bench": []}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, entries in load_config(name).items():
            found[key] += entries
    for key in found:
        found[key] += config.get(key, [])
    return found


def parse_point(name, corners):
    """Corner, changed conditions and sample of a run folder (ss_cold_vdd_3.6_sample_8) or place (ss_cold vdd=3.6)."""
    text = re.sub(r"[ =]", "_", name.strip())
    for corner in sorted(corners, key=len, reverse=True):
        if text == corner or text.startswith(corner + "_"):
            rest = text[len(corner):]
            break
    else:
        raise RunError(f"{name}: no corner of the configuration")
    changes = {}
    for key, value in re.findall(r"_([A-Za-z]\w*?)_([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?=_|$)", rest):
        changes[key] = float(value)
    if re.sub(r"_([A-Za-z]\w*?)_([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?=_|$)", "", rest):
        raise RunError(f"{name}: cannot read the conditions {rest!r}")
    sample = changes.pop("sample", None)
    return corner, changes, None if sample is None else int(sample)


def volts(value):
    return f"{value:.1f} V" if abs(value * 10 - round(value * 10)) < 1e-9 else f"{value:g} V"


def describe(bench, name, corners, schematic=False):
    """One line that names a run's bench, corner, supply, temperature, sample and view."""
    corner, changes, sample = parse_point(name, corners)
    nominal = corners[corner]
    vdd = changes.get("vdd", nominal["vdd"])
    temp = changes.get("temp", nominal["temp"])
    text = f"{bench} at {corner}, {volts(vdd)}, {temp:g} C"
    if sample is not None:
        text += f", mismatch sample {sample}"
    return f"{text} ({view(bench, schematic)})"


def announce(out, benches, corners, seen, schematic=False, stream=sys.stdout):
    """Print a start line for each run folder of these benches whose simulator log has appeared."""
    for bench in benches:
        folder = os.path.join(out, "spec", bench)
        if not os.path.isdir(folder):
            continue
        for name in sorted(os.listdir(folder)):
            if (bench, name) in seen or not any(os.path.exists(os.path.join(folder, name, log)) for log in STARTED):
                continue
            seen.add((bench, name))
            print(f"start {describe(bench, name, corners, schematic)} in {bench}/{name}", file=stream, flush=True)


def sim(config, benches, out, corner=None, at=(), samples=0, jobs=2, defines=(), schematic=False, seed=None,
        log=None, stream=sys.stdout):
    """Run signoff sim with a start line for each simulation, and return its exit status and output."""
    corners = {entry["name"]: entry for entry in load_config(config)["corner"]}
    command = ["signoff", "sim", config, *benches, "--samples", str(samples), "-j", str(jobs), "--out", out]
    if corner:
        command += ["--corner", corner]
    for condition in at:
        command += ["--at", condition]
    for define in defines:
        command += ["-D", define]
    if schematic:
        command.append("--schematic")
    if seed is not None:
        command += ["--seed", str(seed)]

    # the folder is emptied here as well, so that no earlier run's logs are announced
    shutil.rmtree(out, ignore_errors=True)
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = []
    reader = threading.Thread(target=lambda: output.append(process.stdout.read()))
    reader.start()
    seen = set()
    while process.poll() is None:
        announce(out, benches, corners, seen, schematic, stream)
        time.sleep(1)
    reader.join()
    announce(out, benches, corners, seen, schematic, stream)
    text = "".join(output)
    if log:
        os.makedirs(os.path.dirname(log) or ".", exist_ok=True)
        with open(log, "w") as handle:
            handle.write(f"$ {' '.join(command)}\n{text}")
    return process.returncode, text


def own_point(spec, corner, changes, corners):
    """Whether a row asks for this corner and these conditions."""
    if corner not in spec.get("corners", list(corners)):
        return False
    at = spec.get("at", {})
    for key in set(at) | set(changes):
        nominal = corners[corner]["vdd"] if key == "vdd" else corners[corner]["temp"] if key == "temp" else None
        if key not in ("vdd", "temp"):
            nominal = dict(corners[corner].get("params", {})).get(key)
        wanted = at.get(key, nominal)
        wanted = wanted if isinstance(wanted, list) else [wanted]
        value = changes.get(key, nominal)
        if not any(isinstance(one, (int, float)) and value is not None and abs(one - value) < 1e-9 for one in wanted):
            return False
    return True


def row_statuses(stdout):
    """signoff's verdict on each row, without its words on the netlist."""
    statuses = {}
    for line in stdout.splitlines():
        match = ROW_LINE.match(line)
        if match:
            statuses[match.group(1)] = re.sub(r" on the \w+$", "", match.group(2))
    return statuses


def results(config, out, stdout, schematic=False):
    """Rows of a run from its values.csv, each with its point and view, and the rows left out."""
    setup = load_config(config)
    corners = {entry["name"]: entry for entry in setup["corner"]}
    specs = {spec["name"]: spec for spec in setup["spec"]}
    path = os.path.join(out, "spec", "values.csv")
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such file")
    statuses = row_statuses(stdout)
    rows, left_out = [], []
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records or set(records[0]) < {"row", "where", "value", "unit"}:
        raise RunError(f"{path}: no rows")
    for record in records:
        name = record["row"]
        if name not in specs:
            raise RunError(f"{path}: row {name} is not in {config}")
        if name not in statuses:
            raise RunError(f"signoff sim printed no verdict for row {name}")
        spec = specs[name]
        where = record["where"]
        if spec.get("statistic"):
            # a statistic over samples is placed at its corner, the rest of the text names the statistic
            where, detail = where.split(" ", 1)[0].rstrip(","), where.split(" ", 1)[1:]
        corner, changes, sample = parse_point(where, corners)
        try:
            value = float(record["value"])
        except ValueError:
            raise RunError(f"{path}: row {name} has the value {record['value']!r}") from None
        bench = spec["figure"].split(".")[0]
        point = {"corner": corner, "vdd": changes.get("vdd", corners[corner]["vdd"]),
                 "temp": changes.get("temp", corners[corner]["temp"]), "sample": sample,
                 "detail": " ".join(detail) if spec.get("statistic") else ""}
        if not own_point(spec, corner, changes, corners):
            left_out.append((name, point))
            continue
        rows.append({"name": name, "limit": limit_text(spec), "value": value, "unit": record["unit"], **point,
                     "view": view(bench, schematic), "status": statuses[name] + " (stretch)" * bool(spec.get("stretch"))})
    return rows, left_out


def table(rows, left_out):
    header = ["row", "limit", "value", "corner", "supply", "temp", "view", "status"]
    body = []
    for row in rows:
        where = row["corner"] + ("" if row["sample"] is None else f" sample {row['sample']}")
        where += f" ({row['detail']})" if row["detail"] else ""
        body.append([row["name"], row["limit"], f"{row['value']:.5g} {row['unit']}".strip(), where, volts(row["vdd"]),
                     f"{row['temp']:g} C", row["view"], row["status"]])
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in [header] + body]
    lines.insert(1, "  ".join("-" * width for width in widths))
    for name, point in left_out:
        lines.append(f"left out: {name} ran at {point['corner']}, {volts(point['vdd'])}, {point['temp']:g} C, "
                     "which is not a point of its own")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+", metavar="BENCH")
    parser.add_argument("--corner")
    parser.add_argument("--at", action="append", default=[])
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("-j", dest="jobs", type=int, default=2)
    parser.add_argument("-D", dest="defines", action="append", default=[])
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    code, stdout = sim(args.config, args.benches, args.out, args.corner, args.at, args.samples, args.jobs,
                       args.defines, args.schematic, log=os.path.join(args.out, "sim.log"))
    for line in stdout.splitlines():
        if not ROW_LINE.match(line):
            print(line)
    print()
    print(table(*results(args.config, args.out, stdout, args.schematic)))
    return code


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        sys.exit(f"runs: {error}")
