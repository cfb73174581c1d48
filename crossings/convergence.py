"""Show the transient figures converged in the solver's tolerance and write doc/convergence.rst."""

import concurrent.futures
import glob
import io
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.runs import describe, load_config, sim  # noqa: E402

CONFIG = "signoff/otter_column.toml"
REPORT = "doc/convergence.rst"
WORK = "build/convergence"
BENCHES = ["row_time", "linearity", "frame", "two_pixel", "image_lag", "startup"]
TOLERANCES = ["1e-4", "1e-5"]

# ss at 3.6 V and -40 C is where a floating hold node wandered most
POINTS = [("tt", "3.3"), ("ss_cold", "3.6")]

LIMITS_FILE = "signoff/otter_column.limits.toml"


def point_limits():
    """Tightest max that a binding row of the limits file or the project sets at each point."""
    with open(LIMITS_FILE, "rb") as handle:
        locked = tomllib.load(handle)
    with open(CONFIG, "rb") as handle:
        own = tomllib.load(handle)
    nominal = {corner["name"]: float(corner["vdd"]) for corner in locked["corner"]}
    limits = {}
    for spec in locked["spec"] + own.get("spec", []):
        if "max" not in spec or spec.get("stretch") or spec["figure"].split(".")[0] not in BENCHES:
            continue
        for corner, supply in POINTS:
            at = float(spec.get("at", {}).get("vdd", nominal[corner]))
            if corner in spec.get("corners", list(nominal)) and at == float(supply):
                here = limits.setdefault(spec["figure"], {})
                here[corner] = min(here.get(corner, spec["max"]), spec["max"])
    return limits


LIMITS = point_limits()
CORNERS = {entry["name"]: entry for entry in load_config(CONFIG)["corner"]}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", re.MULTILINE)
FAILURE = re.compile(r"^Error|Timestep too small|time reversal|simulation\(s\) aborted", re.MULTILINE)


class RunError(Exception):
    pass


def run(command, log, folder=".", env=None):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    with open(log, "a") as handle:
        handle.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}\n")
    return result


def signoff_figures(bench, corner, supply):
    out = f"{WORK}/{corner}/{bench}/signoff"
    code, output = sim(CONFIG, [bench], out, corner, [f"vdd={supply}"], 0, 1, ["reltol=1e-4"],
                       log=f"{WORK}/{corner}/{bench}/signoff.log")
    label = f"{bench} {corner} vdd={supply}:"
    for line in output.splitlines():
        if line.startswith(label):
            # a vector prints as its range (low..high) and is left out
            figures = dict(re.findall(r"(\w+)=([^,\s]+)", line[len(label):]))
            scalars = {name: value for name, value in figures.items() if ".." not in value}
            try:
                return {name: float(value) for name, value in scalars.items()}, f"{out}/spec/{bench}/{corner}_vdd_{supply}"
            except ValueError:
                raise RunError(f"signoff sim printed a figure that is not a number for {label}") from None
    raise RunError(f"signoff sim printed no figures for {label} (exit {code})")


def simulate(deck, source, folder, post):
    """Run a deck in the folder of a signoff sim run and its post script, and return the figures."""
    os.makedirs(folder, exist_ok=True)
    for name in ["cells.spice", *map(os.path.basename, glob.glob(f"{source}/cosim*"))]:
        shutil.copy(os.path.join(source, name), folder)
    with open(f"{folder}/run.sp", "w") as handle:
        handle.write(deck)
    log = f"{folder}/convergence.log"
    spice_init = os.path.abspath(os.path.join(source, "..", "..", "..", "spice"))
    result = run(["ngspice", "-b", "run.sp"], log, folder, {**os.environ, "SPICE_USERINIT_DIR": spice_init})
    if result.returncode or FAILURE.search(result.stdout + result.stderr):
        raise RunError(f"ngspice failed in {folder}")
    output = result.stdout
    if post:
        result = run(["bash", "-e", "-o", "pipefail", "-c", post], log, env={**os.environ, "SIGNOFF_DIR": folder})
        if result.returncode:
            raise RunError(f"{post} failed in {folder}")
        output += result.stdout
    return {name: float(value) for name, value in FIGURE.findall(output)}


def recorded_edges(vcd):
    """Edges of each logic output, from an eprvcd file."""
    with open(vcd) as handle:
        text = handle.read()
    number, unit = re.search(r"\$timescale\s+(\d+)\s*(\w+)", text).groups()
    scale = int(number) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}[unit]
    codes = dict(re.findall(r"\$var wire 1 (\S+) (\w+) \$end", text))
    edges = {name: [] for name in codes.values()}
    time = 0.0
    for token in text.split("$enddefinitions $end", 1)[1].split():
        if token.startswith("#"):
            time = int(token[1:]) * scale
        elif token[1:] in codes:
            if token[0] not in "01":
                raise RunError(f"{vcd}: {codes[token[1:]]} is {token[0]} at {time:g} s")
            edges[codes[token[1:]]].append((time, int(token[0])))
    return edges


def replay_deck(deck, edges, reltol):
    """The sign-off deck with the sequencer and its bridges replaced by PWL sources at the bridge outputs."""
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if words[:1] in (["aseq_in"], ["aseq"]) or re.match(r"\.model (otter_seq|to_logic|to_analog) ", line):
            continue
        if words[:1] == ["aseq_out"]:
            logic, analog = (group.split() for group in re.findall(r"\[([^\]]*)\]", line))
            for digital, node in zip(logic, analog):
                # the dac_bridge ramps linearly over its 1 ns t_rise and t_fall from each recorded edge
                points, level = ["0 0"], 0
                for time, value in edges[digital]:
                    if value != level:
                        points.append(f"{time:.12g} {{{level}*vdd_logic}} {time + 1e-9:.12g} {{{value}*vdd_logic}}")
                        level = value
                lines.append(f"vreplay_{node} {node} 0 pwl({' '.join(points)})")
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "vreplay_" not in text or "aseq" in text or "reltol=1e-4 " not in text:
        raise RunError("deck does not hold the sequencer block or the sign-off reltol")
    # ngspice drops trtol to 1 whenever XSPICE devices are present, so the co-simulated run has it at 1. Without
    # the sequencer the replay would keep the default of 7 and read the held values up to 4 mV off at reltol 1e-4.
    return text.replace("reltol=1e-4 ", f"reltol={reltol} trtol=1 ")


def replayed(deck, source, work, post, label, reference=None):
    """Figures of a deck co-simulated with a record of the sequencer's outputs, then with those edges replayed at
    each tolerance. A reference is what signoff sim gave for the same deck, which the recorded run must repeat."""
    results = {}

    # rerun the deck with a record of the sequencer's outputs
    tran = re.search(r"^tran .*$", deck, re.MULTILINE)
    outputs = re.search(r"^aseq \[[^\]]*\]\s*\[([^\]]*)\]", deck, re.MULTILINE)
    if not tran or not outputs:
        raise RunError(f"no tran line or sequencer in the deck of {source}")
    outputs = outputs.group(1)
    recording = deck[:tran.end()] + f"\neprvcd {outputs} > sequence.vcd" + deck[tran.end():]
    folder = f"{work}/recorded"
    print(f"start {label}, co-simulated at reltol 1e-4 with a record of the sequencer", flush=True)
    results["recorded"] = simulate(recording, source, folder, post)
    for name, value in (reference or {}).items():
        got = results["recorded"].get(name, float("nan"))
        if abs(got - value) > 1e-4 * abs(value) + 1e-12:
            raise RunError(f"{name}: the recorded run gives {got}, signoff sim {value}")
    edges = recorded_edges(f"{folder}/sequence.vcd")

    for reltol in TOLERANCES:
        print(f"start {label}, sequencer replayed at reltol {reltol}", flush=True)
        results[reltol] = simulate(replay_deck(deck, edges, reltol), source, f"{work}/replay_{reltol}", post)
    return results


def point_figures(bench, corner, supply, post):
    """Figures of one bench at one point: co-simulated at 1e-4, then replayed at each tolerance."""
    results = {}
    os.makedirs(f"{WORK}/{corner}/{bench}", exist_ok=True)
    try:
        results["signoff"], source = signoff_figures(bench, corner, supply)
        with open(f"{source}/run.sp") as handle:
            deck = handle.read()
        label = describe(bench, f"{corner}_vdd_{supply}", CORNERS)
        replay = replayed(deck, source, f"{WORK}/{corner}/{bench}", post, label, results["signoff"])
        results.update((reltol, replay[reltol]) for reltol in TOLERANCES)

        for figure, limits in LIMITS.items():
            for key in ["signoff", *TOLERANCES]:
                if figure.startswith(bench + ".") and corner in limits and figure.split(".")[1] not in results[key]:
                    raise RunError(f"no {figure} at {key}")
    except (RunError, OSError) as error:
        results["error"] = f"{corner}, {bench}: {error}"
    with open(f"{WORK}/{corner}/{bench}/figures.json", "w") as handle:
        json.dump(results, handle)
    print(corner, bench, results.get("error", "done"), flush=True)
    return results


def number(value, digits=5):
    return "" if value is None else f"{value:.{digits}g}"


def table(out, corner, supply, results):
    title = f"{corner} at {supply} V"
    out.write(f"{title}\n{'-' * len(title)}\n\n.. list-table::\n   :header-rows: 1\n\n")
    columns = ["figure", "co-simulated, 1e-4", "replayed, 1e-4", "replayed, 1e-5", "replay error", "change",
               "limit", "margin", "converged"]
    out.write("   * - " + "\n     - ".join(columns) + "\n")
    open_figures = []
    for bench in BENCHES:
        signoff, replay, tight = (results[bench].get(key, {}) for key in ["signoff", *TOLERANCES])
        for name in dict.fromkeys([*signoff, *replay, *tight]):
            values = signoff.get(name), replay.get(name), tight.get(name)
            error = None if None in values[:2] else values[1] - values[0]
            change = None if None in values[1:] else values[2] - values[1]
            limit = LIMITS.get(f"{bench}.{name}", {}).get(corner)
            margin = None if limit is None or values[0] is None else limit - values[0]
            verdict = ""
            if margin is not None:
                verdict = "no result" if change is None else "yes" if abs(change) < abs(margin) / 10 else "no"
                if verdict == "no":
                    open_figures.append(f"{bench}.{name}, which changes by {number(change, 3)} where "
                                        f"{number(abs(margin) / 10, 3)} is allowed")
                elif verdict == "no result":
                    open_figures.append(f"{bench}.{name}, which has no result")
            cells = [f"{bench}.{name}", *map(number, values), number(error, 3), number(change, 3),
                     number(limit), number(margin, 3), verdict]
            out.write("\n".join(line.rstrip() for line in ("   * - " + "\n     - ".join(cells)).splitlines()) + "\n")
    out.write("\nNot converged at this point: " + ("; ".join(open_figures) or "none") + ".\n\n")


def main():
    with open(CONFIG, "rb") as handle:
        posts = {bench["name"]: bench.get("post") for bench in tomllib.load(handle)["bench"]}
    os.makedirs(WORK, exist_ok=True)

    # --report writes the file again from the figures of the last runs, and bench names run those benches
    # alone before the file is written from the last runs of every bench
    arguments = sys.argv[1:]
    unknown = [name for name in arguments if name != "--report" and name not in BENCHES]
    if unknown or ("--report" in arguments and len(arguments) > 1):
        sys.exit(f"usage: convergence.py [--report | BENCH ...], with BENCH one of {', '.join(BENCHES)}")
    if arguments:
        with concurrent.futures.ThreadPoolExecutor(max_workers=int(os.environ.get("CONVERGENCE_CORES", "2"))) as pool:
            jobs = [pool.submit(point_figures, bench, corner, supply, posts[bench])
                    for bench in arguments if bench != "--report" for corner, supply in POINTS]
            for job in jobs:
                job.result()
        results = {}
        for bench in BENCHES:
            for corner, _ in POINTS:
                with open(f"{WORK}/{corner}/{bench}/figures.json") as handle:
                    results[corner, bench] = json.load(handle)
    else:
        # one bench at one point per worker, two workers unless CONVERGENCE_CORES says more
        with concurrent.futures.ThreadPoolExecutor(max_workers=int(os.environ.get("CONVERGENCE_CORES", "2"))) as pool:
            jobs = {(corner, bench): pool.submit(point_figures, bench, corner, supply, posts[bench])
                    for bench in BENCHES for corner, supply in POINTS}
            results = {key: job.result() for key, job in jobs.items()}
    errors = [result["error"] for result in results.values() if "error" in result]

    out = io.StringIO()
    out.write("Solver convergence of the transient figures\n"
              "============================================\n\n"
              "This file is generated by crossings/convergence.py (``make convergence``) and is not edited by "
              "hand.\n\n")
    out.write("The transient benches co-simulate the sequencer RTL in Icarus through "
              "d_cosim. At reltol 1e-5 every such run stops with a time reversal in the Icarus shim, because "
              "d_cosim cannot step back after a rejected time point that Icarus has already passed. The "
              "convergence runs therefore replay the logic. Each bench first runs through ``signoff sim`` at "
              "the sign-off tolerance (reltol 1e-4), which gives the co-simulated figures. The same deck is "
              "run again with an ``eprvcd`` record of the sequencer's outputs, and its figures must equal "
              "those of ``signoff sim``. The recorded edges then drive PWL sources in place of the sequencer "
              "and its bridges, with the dac_bridge's 1 ns ramps, and the kit buffers, level shifters, row "
              "driver and column are unchanged. ngspice lowers trtol to 1 in any deck with XSPICE devices, so "
              "the replayed deck sets trtol=1 to keep the co-simulated run's time-step control. The replayed "
              "deck runs at reltol 1e-4 and 1e-5 with the same logic edges at both tolerances.\n\n")
    out.write("The replay error is the replayed figure less the co-simulated one at reltol 1e-4, and the change "
              "is the replayed figure at reltol 1e-5 less that at 1e-4. The margin is the limit less the "
              "co-simulated figure, negative where the figure fails its limit. A figure counts as converged "
              "where its change is less than a tenth of its margin. Limits are the tightest maximum that a row "
              "sets at the point, and figures without a limit there are listed for reference. All runs "
              "simulate the schematic with the drawn otter_dsamp extracted, without mismatch samples.\n\n")
    for corner, supply in POINTS:
        table(out, corner, supply, {bench: results[corner, bench] for bench in BENCHES})
    if errors:
        out.write("Runs that failed:\n\n" + "".join(f"- {error}\n" for error in errors) + "\n")
    with open(REPORT, "w") as handle:
        handle.write(out.getvalue().rstrip() + "\n")
    for error in errors:
        print(error, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
