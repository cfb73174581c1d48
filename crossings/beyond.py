"""Row time on the mismatch sample with the lowest end-of-taper conductance at ss_cold, shown converged, and start-up
at the supply ends, written to doc/crossings.rst."""

import concurrent.futures
import datetime
import io
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)

from convergence import RunError, replayed, simulate  # noqa: E402
from model.runs import describe, load_config, sim, view  # noqa: E402
from run import write_section  # noqa: E402

CONFIG = "signoff/otter_column.toml"
WORK = "build/beyond"
CORNER = "ss_cold"
SAMPLES = 10
STARTUP = [("ss_cold", "3.6"), ("ff_hot", "3.0")]

# instance names of the column's blocks, the same in benches/reset_loop.sp and in otter_column
BLOCKS = ("xpixel", "xcolsrc", "xota", "xbias")
COLUMN = "xcol"

# parameters that the kit's mismatch models draw, by device model
DRAWN = {"mos": ("w", "l", "delvto", "factuo"), "resistor": ("sw_mman", "nsmm_rsh", "nsmm_w", "nsmm_l"),
         "mim": ("scale",)}

LISTED = re.compile(r"^\s*\d+\s*:\s*([a-z])\.(\S+)\s+(.*)$")
PRINTED = re.compile(r"^@(\S+)\[(\w+)\]\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
CONDUCTANCE = re.compile(r"^\s*g_end_ns\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
FIGURES = re.compile(r"(\w+)=([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")


class BeyondError(Exception):
    pass


CORNERS = {entry["name"]: entry for entry in load_config(CONFIG)["corner"]}
SPECS = {spec["name"]: spec for spec in load_config(CONFIG)["spec"]}


def sample_conductances(folder, count):
    """g_end_ns that the reset_loop post script printed for each mismatch sample at the corner."""
    found = {}
    for sample in range(1, count + 1):
        path = os.path.join(folder, f"{CORNER}_sample_{sample}", "post.log")
        if not os.path.isfile(path):
            raise BeyondError(f"{path}: no such file")
        with open(path) as handle:
            values = CONDUCTANCE.findall(handle.read())
        if len(values) != 1:
            raise BeyondError(f"{path}: {len(values)} g_end_ns lines")
        found[sample] = float(values[0])
    return found


def lowest(conductances):
    return min(conductances, key=conductances.get)


def drawn_devices(listing, blocks):
    """Devices of the blocks in an expanded netlist listing, with the kind of their model."""
    devices = {}
    for line in listing.splitlines():
        match = LISTED.match(line)
        if not match or not match.group(2).startswith(tuple(f"{block}." for block in blocks)):
            continue
        letter, path, rest = match.groups()
        name = f"{letter}.{path}"
        words = rest.split()
        if letter == "n" and any(word.endswith(("_psp", "_psp_rf")) for word in words):
            devices[name] = "mos"
        elif letter == "n" and any(re.search(r":res_(rppd|rsil|rhigh)$", word) for word in words):
            devices[name] = "resistor"
        elif letter == "c" and "cmim_core" in words:
            devices[name] = "mim"
        elif letter in "cr" and not any(":" in word or word.endswith("_core") for word in words):
            continue  # an estimated wire load or a plate resistance, which has no mismatch
        else:
            raise BeyondError(f"{name}: a device whose mismatch parameters are not known ({' '.join(words[:8])})")
    if not devices:
        raise BeyondError(f"no device of {', '.join(blocks)} in the listing")
    return devices


def parse_prints(text):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1), match.group(2)] = float(match.group(3))
    return values


def netlist_only(deck):
    """The deck without its control section."""
    if "\n.control" not in deck:
        raise BeyondError("the deck has no .control section")
    return deck[:deck.index("\n.control")] + "\n"


def ngspice(deck, source, folder, name):
    """Read a deck without simulating it, in a copy of a signoff sim run folder."""
    os.makedirs(folder, exist_ok=True)
    for file in ["cells.spice", *[entry for entry in os.listdir(source) if entry.startswith("cosim")]]:
        shutil.copy(os.path.join(source, file), folder)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    spice_init = os.path.abspath(os.path.join(source, "..", "..", "..", "spice"))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": spice_init})
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    # batch mode complains of a deck with no analysis and exits with 1, so the callers check what was printed
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.startswith("Error") and "incomplete or empty netlist" not in line]
    if errors or result.returncode not in (0, 1):
        raise BeyondError(f"ngspice failed in {folder}: {errors[0] if errors else result.returncode}")
    return result.stdout


def drawn_parameters(source, folder, blocks=BLOCKS):
    """Values that the mismatch models drew for every device of the blocks in a sample's deck."""
    with open(os.path.join(source, "run.sp")) as handle:
        deck = netlist_only(handle.read())
    listing = ngspice(deck + ".control\nlisting expand\n.endc\n.end\n", source, folder, "listing")
    devices = drawn_devices(listing, blocks)
    prints = [f"print @{device}[{parameter}]" for device, kind in devices.items() for parameter in DRAWN[kind]]
    values = parse_prints(ngspice(deck + ".control\n" + "\n".join(prints) + "\n.endc\n.end\n", source, folder, "drawn"))
    missing = [f"{device}[{parameter}]" for device, kind in devices.items() for parameter in DRAWN[kind]
               if (device, parameter) not in values]
    if missing:
        raise BeyondError(f"ngspice printed no {', '.join(missing[:3])}")
    return values


def alter_lines(values, prefix=""):
    """alter commands that set the drawn values on the same devices one instance level down."""
    lines = []
    for (device, parameter), value in sorted(values.items()):
        letter, path = device.split(".", 1)
        target = f"{letter}.{prefix}.{path}" if prefix else device
        lines.append(f"alter @{target}[{parameter}] = {value:.10e}")
    return lines


def with_alters(deck, lines):
    """The deck with the alter commands at the head of its control section, before any analysis."""
    match = re.search(r"^\.control[ \t]*$", deck, re.MULTILINE)
    if not match:
        raise BeyondError("the deck has no .control line")
    return deck[:match.end()] + "\n" + "\n".join(lines) + deck[match.end():]


def figures_line(output, bench, point):
    label = f"{bench} {point}:"
    for line in output.splitlines():
        if line.startswith(label):
            return {name: float(value) for name, value in FIGURES.findall(line[len(label):])}
    raise BeyondError(f"signoff sim printed no figures for {label}")


def row_line(output, name):
    for line in output.splitlines():
        if line.startswith(f"row {name}, "):
            return line[len(f"row {name}, "):]
    raise BeyondError(f"signoff sim printed no verdict for row {name}")


def samples_step():
    out = f"{WORK}/reset_loop"
    code, output = sim(CONFIG, ["reset_loop"], out, CORNER, [], SAMPLES, 2, log=f"{WORK}/reset_loop.log")
    folder = f"{out}/spec/reset_loop"
    conductances = sample_conductances(folder, SAMPLES)
    sample = lowest(conductances)
    print(f"lowest end-of-taper conductance at {CORNER}: sample {sample}, {conductances[sample]:.4g} nS", flush=True)
    drawn = drawn_parameters(f"{folder}/{CORNER}_sample_{sample}", f"{WORK}/drawn")
    return {"exit": code, "conductances": {str(key): value for key, value in conductances.items()}, "sample": sample,
            "parameters": len(drawn),
            "nominal_conductance": figures_line(output, "reset_loop", CORNER)["g_end_ns"]}, drawn


def check_step(drawn, post):
    """The drawn values set on the nominal reset_loop deck must give the sample's own figures."""
    source = f"{WORK}/reset_loop/spec/reset_loop/{CORNER}"
    with open(f"{source}/run.sp") as handle:
        deck = with_alters(handle.read(), alter_lines(drawn))
    print(f"start {describe('reset_loop', CORNER, CORNERS)}, with the drawn values of the sample set by alter",
          flush=True)
    return simulate(deck, source, f"{WORK}/check", post)


def row_time_step(drawn, sample):
    out = f"{WORK}/row_time"
    code, output = sim(CONFIG, ["row_time"], out, CORNER, [], 0, 1, log=f"{WORK}/row_time.log")
    nominal = figures_line(output, "row_time", CORNER)
    source = f"{out}/spec/row_time/{CORNER}"
    with open(f"{source}/run.sp") as handle:
        deck = with_alters(handle.read(), alter_lines(drawn, COLUMN))
    label = f"{describe('row_time', CORNER, CORNERS)}, sample {sample} of reset_loop"
    return {"exit": code, "nominal": nominal, **replayed(deck, source, f"{WORK}/row_time_sample", None, label)}


def startup_step(corner, supply):
    out = f"{WORK}/startup_{corner}_{supply}"
    code, output = sim(CONFIG, ["startup"], out, corner, [f"vdd={supply}"], 0, 1, log=f"{out}.log")
    return {"exit": code, "figures": figures_line(output, "startup", f"{corner} vdd={supply}"),
            "row": row_line(output, "startup_second_row")}


def run_all():
    with open(CONFIG, "rb") as handle:
        posts = {bench["name"]: bench.get("post") for bench in tomllib.load(handle)["bench"]}
    results = {"commit": git_commit(), "date": datetime.date.today().isoformat(), "errors": []}
    results["samples"], drawn = samples_step()

    # two workers: the row time chain on one, the check and the start-up runs on the other
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        row_time = pool.submit(row_time_step, drawn, results["samples"]["sample"])

        def others():
            try:
                found = {"check": check_step(drawn, posts["reset_loop"])}
                own = results["samples"]["conductances"][str(results["samples"]["sample"])]
                if abs(found["check"]["g_end_ns"] - own) > 1e-3 * own:
                    results["errors"].append(f"the drawn values give g_end {found['check']['g_end_ns']:.4g} nS on "
                                             f"the nominal deck, sample {results['samples']['sample']} {own:.4g} nS")
            except (BeyondError, RunError, OSError, KeyError) as error:
                found = {"check": {}}
                results["errors"].append(f"check of the transfer: {error}")
            for corner, supply in STARTUP:
                try:
                    found[f"startup {corner} {supply}"] = startup_step(corner, supply)
                except (BeyondError, RunError, OSError) as error:
                    found[f"startup {corner} {supply}"] = {"error": str(error)}
            return found

        side = pool.submit(others)
        for key, job in (("row_time", row_time), ("side", side)):
            try:
                value = job.result()
            except (BeyondError, RunError, OSError) as error:
                results["errors"].append(f"{key}: {error}")
                continue
            if key == "side":
                results.update(value)
            else:
                results[key] = value
    return results


# the files that make the figures, so that a commit of documents alone does not change the name of the circuit
CIRCUIT = ["cells", "top", "benches", "rtl", "layout", "signoff", "crossings", "model"]


def git_commit():
    last = subprocess.run(["git", "log", "-1", "--format=%h", "--", *CIRCUIT], capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *CIRCUIT], capture_output=True, text=True)
    if last.returncode or not last.stdout.strip():
        raise BeyondError("git names no commit of the circuit")
    return last.stdout.strip() + (" with uncommitted changes" * bool(changed.stdout.strip()))


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def report(results):
    limit = SPECS["row_time"]["max"]
    startup_limit = SPECS["startup_second_row"]["max"]
    samples = results["samples"]
    sample = samples["sample"]
    amplifier = view("row_time")
    out = io.StringIO()
    out.write("Row time on the lowest-conductance sample, and start-up at the supply ends\n"
              "---------------------------------------------------------------------------\n\n")
    out.write(f"crossings/beyond.py (``make corners-beyond``) made these runs on commit {results['commit']} "
              f"({results['date']}). The reset_loop bench is a schematic. row_time and startup simulate the {amplifier}, "
              "and the other analog blocks are schematics.\n\n")

    out.write("Lowest end-of-taper conductance\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n")
    out.write(f"``signoff sim`` ran reset_loop at {CORNER} with {SAMPLES} mismatch samples. Sample n is drawn "
              "with ``.option seed=n``. The kit's models draw each device's deviations with agauss as the netlist "
              "is expanded, so one seed gives other values in a deck that holds other devices or holds them in "
              "another order. A row_time run of the same seed is therefore not the same column. The values that "
              f"sample {sample} drew for every device of otter_pixel, otter_colsrc, otter_rst_ota and otter_bias "
              "were read from its expanded netlist and set by ``alter`` on the same devices of otter_column in "
              "the nominal row_time deck, before the transient. The drawn otter_dsamp, the hold stage, the level "
              "shifters and the bench devices stay nominal.\n\n")
    check = results.get("check", {})
    out.write(".. list-table::\n   :header-rows: 1\n\n   * - sample\n     - g_end (nS)\n")
    for key, value in sorted(samples["conductances"].items(), key=lambda item: int(item[0])):
        out.write(f"   * - {key}{' (lowest)' if int(key) == sample else ''}\n     - {number(value)}\n")
    out.write(f"   * - nominal\n     - {number(samples['nominal_conductance'])}\n\n")
    own = samples["conductances"][str(sample)]
    if "g_end_ns" in check:
        out.write(f"The transfer was checked on reset_loop itself. Its nominal {CORNER} deck with the "
                  f"{samples['parameters']} drawn values set by ``alter`` read g_end {number(check['g_end_ns'])} nS "
                  f"and pd {number(check.get('pd_v'), 5)} V, against {number(own)} nS from sample {sample} "
                  "itself.\n\n")
    else:
        out.write("The transfer was not checked, because its run failed.\n\n")

    out.write("Row time\n~~~~~~~~\n\n")
    row_time = results.get("row_time")
    if row_time:
        figure = row_time["recorded"]["dark_shift_mv"]
        change = row_time["1e-5"]["dark_shift_mv"] - row_time["1e-4"]["dark_shift_mv"]
        margin = limit - figure
        converged = abs(change) < abs(margin) / 10
        out.write(f"The limit is {limit:g} mV. The co-simulated figure is the deck run with the sequencer in Icarus "
                  "at the sign-off reltol of 1e-4, and the replayed figures come from the same deck with the "
                  "sequencer's recorded edges as PWL sources (doc/convergence.rst gives the method).\n\n")
        out.write(".. list-table::\n   :header-rows: 1\n\n")
        rows = [("nominal, co-simulated, 1e-4 (signoff sim)", row_time["nominal"]["dark_shift_mv"]),
                (f"sample {sample}, co-simulated, 1e-4", figure),
                (f"sample {sample}, replayed, 1e-4", row_time["1e-4"]["dark_shift_mv"]),
                (f"sample {sample}, replayed, 1e-5", row_time["1e-5"]["dark_shift_mv"])]
        out.write("   * - run\n     - dark_shift_mv\n     - drift_mv\n")
        drifts = [row_time["nominal"].get("drift_mv"), row_time["recorded"].get("drift_mv"),
                  row_time["1e-4"].get("drift_mv"), row_time["1e-5"].get("drift_mv")]
        for (label, value), drift in zip(rows, drifts):
            out.write(f"   * - {label}\n     - {number(value)}\n     - {number(drift, 3)}\n")
        out.write(f"\nOn sample {sample} the row time reads {number(figure)} mV, so its margin is "
                  f"{number(margin)} mV. Tightening reltol from 1e-4 to 1e-5 moved it by {number(change, 3)} mV, "
                  f"where {number(abs(margin) / 10, 3)} mV is allowed, so the figure is "
                  f"{'converged' if converged else 'not shown converged'} and "
                  f"{'meets' if figure <= limit else 'misses'} its limit.\n\n")
    else:
        out.write("The row time runs failed, and there is no figure.\n\n")

    out.write("Start-up at the supply ends\n~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n")
    out.write(f"``signoff sim`` ran startup with ``--corner`` and ``--at vdd``. The limit of startup_second_row is "
              f"{startup_limit:g} mV.\n\n")
    out.write(".. list-table::\n   :header-rows: 1\n\n   * - point\n     - second_row_mv\n     - first_row_mv\n"
              "     - third_row_mv\n     - rdref_first_row_mv\n     - verdict\n")
    for corner, supply in STARTUP:
        found = results.get(f"startup {corner} {supply}", {"error": "not run"})
        point = describe("startup", f"{corner}_vdd_{supply}", CORNERS).split(" at ", 1)[1].rsplit(" (", 1)[0]
        if "second_row_mv" in found.get("figures", {}):
            figures = found["figures"]
            verdict = found["row"].split(":", 1)[0].replace(" on the schematic", "")
            cells = [number(figures.get(name)) for name in
                     ("second_row_mv", "first_row_mv", "third_row_mv", "rdref_first_row_mv")] + [verdict]
        else:
            reason = found.get("error") or found.get("row", "no verdict").split("; see ")[0]
            reason = re.sub(r"^.*exited with \d+: (\w+: )?", "", reason)
            cells = ["", "", "", "", f"not measured: {reason}"]
        out.write(f"   * - {point}\n" + "".join(f"     - {cell}\n" for cell in cells))
    out.write("\n")
    if results["errors"]:
        out.write("Runs that failed:\n\n" + "".join(f"* {error}\n" for error in results["errors"]) + "\n")
    return out.getvalue()


def main():
    os.makedirs(WORK, exist_ok=True)
    saved = f"{WORK}/figures.json"

    # --report writes the section again from the figures of the last runs
    if sys.argv[1:] == ["--report"]:
        with open(saved) as handle:
            results = json.load(handle)
    else:
        try:
            results = run_all()
        except (BeyondError, RunError, OSError) as error:
            sys.exit(f"beyond: {error}")
        with open(saved, "w") as handle:
            json.dump(results, handle, indent=1)
    write_section("crossings/beyond.py", report(results))
    for error in results["errors"]:
        print(error, file=sys.stderr)
    startups = [results.get(f"startup {corner} {supply}", {}) for corner, supply in STARTUP]
    failed = results["errors"] or any("second_row_mv" not in found.get("figures", {}) for found in startups)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
