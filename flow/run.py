#!/usr/bin/env python3
"""Place and route otter_seq through the stock ORFS flow and print its slack and violations."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.measure import MeasureError, figure  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "otter_seq"
DERATE = {"early": 0.95, "late": 1.05}


class FlowError(Exception):
    pass


def flow_make(work, targets, log):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    env = dict(os.environ, FLOW_HOME=flow_home)
    # yosys-abc can hang when TMPDIR is long
    env["TMPDIR"] = "/tmp"
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", *targets]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"{' '.join(command[3:])} exited {result.returncode} (see {log}):\n" + "\n".join(tail))
    return Path(log).read_text()


def flow_variables(work, names):
    text = flow_make(work, ["-s"] + [f"print-{name}" for name in names], work / "variables.log")
    values = {}
    for line in text.splitlines():
        key, colon, value = line.partition(":")
        if colon and key in names:
            values[key] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow variables not set: {', '.join(missing)}")
    return values


def read_metrics(path, keys):
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    values = {}
    for key in keys:
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowError(f"{path}: no number under {key}")
        values[key] = value
    return values


def check_derate(sdc):
    if not sdc.is_file():
        raise FlowError(f"{sdc}: no such file")
    text = sdc.read_text()
    for kind, factor in DERATE.items():
        found = re.findall(rf"^set_timing_derate -{kind} ([0-9]+\.[0-9]+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or abs(float(found[0]) - factor) > 1e-6:
            raise FlowError(f"{sdc}: expected one set_timing_derate -{kind} {factor}, found {found}")


def corner_slack(work, results, corner, libraries):
    """Worst setup and hold slack with one corner's Liberty loaded, as sign-off times it."""
    log = work / f"sta_{corner}.log"
    env = dict(os.environ, RESULTS=str(results), LIBERTY=" ".join(libraries))
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-exit", "-no_init", str(FLOW / "sta.tcl")],
                                cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"openroad timing at {corner} exited {result.returncode} (see {log})")
    return parse_sta(log.read_text(), log)


def parse_sta(text, log):
    errors = [line for line in text.splitlines() if re.match(r"\[?(ERROR|Error)", line)]
    if errors:
        raise FlowError(f"{log}: {errors[0]}")

    # check_setup prints nothing for a fully constrained design
    checks = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if checks is None:
        raise FlowError(f"{log}: no check_setup section")
    if checks.group(1).strip():
        raise FlowError(f"{log}: check_setup reports {checks.group(1).strip().splitlines()[0]}")

    slack = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{log}: expected one worst {kind} slack, found {len(found)}")
        try:
            slack[check] = float(found[0])
        except ValueError:
            raise FlowError(f"{log}: unreadable slack {found[0]!r}") from None
        if not math.isfinite(slack[check]):
            raise FlowError(f"{log}: {kind} slack is {found[0]}")
    return slack


def worst(slack, check):
    return min(by_check[check] for by_check in slack.values())


def violations(route):
    return route["detailedroute__route__drc_errors"] + route["detailedroute__antenna__violating__nets"]


def main():
    parser = argparse.ArgumentParser()
    default_work = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    parser.add_argument("--work", default=default_work, help="flow work folder, outside the tracked files")
    args = parser.parse_args()

    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # the flow's make lvs fails as installed, so it is not run
    start = time.monotonic()
    flow_make(work, ["finish"], work / "flow.log")
    minutes = (time.monotonic() - start) / 60
    print(f"flow run time: {minutes:.1f} min")

    for name in ("6_final.odb", "6_final.gds", "6_final.sdc", "6_final.spef", "1_2_yosys.v"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: not written by the flow")
    check_derate(results / "6_final.sdc")

    variables = flow_variables(work, ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    corners = variables["CORNERS"]
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"CORNERS is {corners}, expected slow and fast")
    slack = {corner: corner_slack(work, results, corner, variables[f"{corner.upper()}_LIB_FILES"])
             for corner in corners}

    # detailed-route DRC after the last route pass, and antenna nets from check_antennas after it
    route = read_metrics(logs / "5_2_route.json",
                         ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    final = read_metrics(logs / "6_report.json",
                         ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
                          "finish__design__core__area"])

    for corner in corners:
        figure(f"setup_slack_{corner}_ns", slack[corner]["setup"])
        figure(f"hold_slack_{corner}_ns", slack[corner]["hold"])
    figure("setup_slack_ns", worst(slack, "setup"))
    figure("hold_slack_ns", worst(slack, "hold"))
    figure("drc_violations", route["detailedroute__route__drc_errors"])
    figure("antenna_violations", route["detailedroute__antenna__violating__nets"])
    figure("violations", violations(route))
    figure("cells", final["finish__design__instance__count__stdcell"])
    figure("cell_area_um2", final["finish__design__instance__area__stdcell"])
    figure("core_area_um2", final["finish__design__core__area"])


if __name__ == "__main__":
    try:
        main()
    except (FlowError, MeasureError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
