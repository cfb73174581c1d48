"""Run the transient benches at two solver tolerances and write doc/convergence.rst."""

import re
import subprocess
import sys

CONFIG = "signoff/otter_column.toml"
REPORT = "doc/convergence.rst"
BENCHES = ["linearity", "row_time", "frame"]
TOLERANCES = ["1e-4", "1e-5"]

# corner, supply override; ss at 3.6 V and -40 C is where a floating hold node wandered most
POINTS = [("tt", None), ("ss_cold", "3.6")]

FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")


def start(corner, supply, reltol):
    name = f"{corner}_{supply or 'nominal'}_{reltol}"
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0", "-j", "2",
               "-D", f"reltol={reltol}", "--out", f"build/convergence/{name}"]
    if supply:
        command += ["--at", f"vdd={supply}"]
    return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def collect(process, supply):
    output = process.communicate()[0]
    figures = {}

    # only the runs at the point asked for, not those of rows with a supply of their own
    for line in output.splitlines():
        for bench in BENCHES:
            if line.startswith(bench + " ") and ":" in line:
                label = line.split(":", 1)[0]
                if ("vdd=" in label) != bool(supply):
                    continue
                figures[bench] = dict((key, float(value)) for key, value in FIGURE.findall(line.split(":", 1)[1]))
    return process.returncode, figures


def main():
    # every point and tolerance at once, two cores each
    processes = {(corner, supply, reltol): start(corner, supply, reltol)
                 for corner, supply in POINTS for reltol in TOLERANCES}
    results = {}
    for key, process in processes.items():
        results[key] = collect(process, key[1])
        print(*key, results[key][0], flush=True)

    with open(REPORT, "w") as out:
        out.write("Solver convergence of the transient figures\n"
                  "============================================\n\n")
        out.write("This file is written by crossings/convergence.py (``make convergence``). Each transient bench "
                  "ran with ``signoff sim`` at the sign-off tolerance (reltol 1e-4) and ten times tighter "
                  "(reltol 1e-5), with mismatch samples left out. A figure counts as converged where it moves by "
                  "less than a tenth of its margin to the limit. All runs simulate the schematic, with any drawn "
                  "block extracted.\n\n")
        for corner, supply in POINTS:
            title = f"{corner}" + (f" at {supply} V" if supply else "")
            out.write(f"{title}\n{'-' * len(title)}\n\n")
            out.write(".. list-table::\n   :header-rows: 1\n\n   * - figure\n")
            for reltol in TOLERANCES:
                out.write(f"     - reltol {reltol}\n")
            out.write("     - change\n")
            names = []
            for bench in BENCHES:
                for reltol in TOLERANCES:
                    for key in results[corner, supply, reltol][1].get(bench, {}):
                        if (bench, key) not in names:
                            names.append((bench, key))
            for bench, key in names:
                values = [results[corner, supply, reltol][1].get(bench, {}).get(key) for reltol in TOLERANCES]
                out.write(f"   * - {bench}.{key}\n")
                for value in values:
                    out.write(f"     - {'failed' if value is None else f'{value:.5g}'}\n")
                change = "" if None in values else f"{values[1] - values[0]:.3g}"
                out.write(f"     - {change}\n")
            failed = [reltol for reltol in TOLERANCES if results[corner, supply, reltol][0] != 0]
            out.write("\n")
            if failed:
                out.write(f"signoff sim exited non-zero at reltol {', '.join(failed)}.\n\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
