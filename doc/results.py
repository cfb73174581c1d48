"""Write the results tables of the datasheet and the README from one sign-off run.

usage: python3 doc/results.py BUILD_SIGNOFF --commit HASH --date YYYY-MM-DD --ci-seconds N

BUILD_SIGNOFF is the build/signoff folder of a clone in which `.ci/run` ran. The script writes
doc/results.rst and the part of README.md between its two results markers.
"""

import argparse
import csv
import json
import math
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from model.column import CHARGE  # noqa: E402
from model import runs  # noqa: E402
from model.runs import SOURCE_WITH_AMPLIFIER, limit_text, view  # noqa: E402

CONFIGS = ("otter_column", "otter_dsamp")
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results: written by doc/results.py, do not edit by hand -->"
END = "<!-- end of results -->"

EXPLAIN = ("They are simulations in ngspice with the PDK's models, except where the source says model, RTL or routed layout. "
           "Every bench that contains otter_dsamp simulates its extracted netlist, and the other analog blocks are "
           "schematics with junction areas and estimated wire loads. A mismatch row gives the worst of its fixed-seed "
           "samples at each corner, and a row that names its own supply gives it in parentheses.")

# figures without a row of their own: label, bench, figure names, format
FURTHER = [
    ("hard-reset noise charge over C_node, uV", "reset_noise", ("hard_uv",), "{:.0f}"),
    ("feedback-reset noise charge over C_node, uV", "reset_noise", ("feedback_uv",), "{:.0f}"),
    ("reset ratio integrated to 10 GHz / 1 THz / 1 PHz", "reset_noise", ("ratio_10ghz", "ratio_1thz", "ratio_1phz"), "{:.3f}"),
    ("pixel node capacitance from the ac reading, fF", "reset_noise", ("node_cap_ff",), "{:.1f}"),
    ("gain from col to rd at dc, dB", "reset_loop", ("dc_gain_db",), "{:.1f}"),
    ("loop gain gm (R_z + R_buf) G_sf", "reset_loop", ("gm_rz_gsf",), "{:.2f}"),
    ("R_z / rdref buffer output resistance, kOhm", "reset_loop", ("r_z_kohm", "r_buf_kohm"), "{:.1f}"),
    ("rdref against the replica loop's pd, mV", "reset_loop", ("rdref_offset_mv",), "{:.2f}"),
    ("end-of-taper channel conductance, nS", "reset_loop", ("g_end_ns",), "{:.2f}"),
    ("end-of-taper pixel pole, kHz", "reset_loop", ("pixel_pole_khz",), "{:.1f}"),
    ("readout noise of pixel follower / column source / amplifier / bias, uV", "readout_noise",
     ("pixel_follower_uv", "column_source_uv", "amp_uv", "bias_uv"), "{:.0f}"),
    ("readout noise of hold followers / hold kT/C / az, uV", "readout_noise", ("follower_uv", "hold_ktc_uv", "az_uv"), "{:.1f}"),
    ("hold capacitance, pF", "readout_noise", ("hold_c_pf",), "{:.3f}"),
    ("model readout noise / transistor estimate, uV", "model", ("model_uv", "transistor_uv"), "{:.1f}"),
    ("model reset-noise ratio", "model", ("reset_ratio",), "{:.3f}"),
    ("model high-range gain error, %", "model", ("gain_error_pct",), "{:.2f}"),
    ("model column noise, median / 99.9th percentile, uV", "model", ("column_noise_median_uv", "column_noise_p999_uv"), "{:.1f}"),
    ("telegraph traps in the pixel follower / step of one trap, uV", "model", ("traps_per_column", "trap_step_uv"), "{:.1f}"),
    ("row time, high range at the output, mV", "row_time", ("dark_shift_high_mv",), "{:.2f}"),
    ("largest drift of a held read in its valid window, mV", "row_time", ("drift_mv",), "{:.3f}"),
    ("start-up, first / third row against the settled read, mV", "startup", ("first_row_mv", "third_row_mv"), "{:.2f}"),
    ("start-up, vtaper at the second row against a settled bias block, mV", "startup", ("vtaper_error_mv",), "{:.2f}"),
    ("lowest col during a read, V", "frame", ("col_min_v",), "{:.3f}"),
    ("pd minus vpix_rst when rst leaves vtaper, mV", "frame", ("pd_error_mv",), "{:.1f}"),
    ("rd's distance from the nearer rail when rst leaves vtaper, V", "frame", ("rd_margin_v",), "{:.2f}"),
    ("hold load vsd minus vdsat at the highest held level, V", "frame", ("hold_margin_v",), "{:.2f}"),
    ("vtaper against taper_raw at the end of the taper, mV", "frame", ("vtaper_error_mv",), "{:.1f}"),
    ("power at the corner, uW", "frame", ("power_uw",), "{:.0f}"),
    ("pixel swing of the brightest exposure, V", "linearity", ("pd_swing_v",), "{:.3f}"),
    ("conversion gain at pd / at the low-range output, uV per electron", "linearity",
     ("conversion_gain_uv", "output_gain_uv"), "{:.2f}"),
]
# figures of the benches that no analog corner bears on, run once
ONCE = [
    ("setup slack at the slow / fast Liberty corner, ns", "sequencer_flow", ("setup_slack_slow_ns", "setup_slack_fast_ns"), "{:.3f}"),
    ("hold slack at the slow / fast Liberty corner, ns", "sequencer_flow", ("hold_slack_slow_ns", "hold_slack_fast_ns"), "{:.3f}"),
    ("router DRC / antenna violations", "sequencer_flow", ("drc_violations", "antenna_violations"), "{:.0f}"),
    ("standard cells / their area, um2", "sequencer_flow", ("cells", "cell_area_um2"), "{:.0f}"),
    ("output mismatches against the reference model", "sequencer_bench", ("failures",), "{:.0f}"),
    ("unknown outputs after reset", "sequencer_reset", ("unknowns",), "{:.0f}"),
]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


class ResultsError(Exception):
    pass


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise ResultsError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise ResultsError(f"{path}: no such file")
    with open(path) as handle:
        report = json.load(handle)
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    return report, items, report["checks"]["spec"]["notes"]


def read_pending():
    rows = set()
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        for line in handle:
            if line.strip():
                rows.add(line.split()[0])
    return rows


def margin(spec, value):
    """Distance inside the nearer limit; a row without limits ranks by value."""
    bounds = []
    if "max" in spec:
        bounds.append(spec["max"] - value)
    if "min" in spec:
        bounds.append(value - spec["min"])
    return min(bounds) if bounds else -abs(value)


def corner_cells(spec, entries):
    """Worst value per corner; samples and crossings say so."""
    cells = {}
    for corner in CORNERS:
        here = [(where, value) for where, value in entries if where.split()[0].rstrip(",") == corner]
        if not here:
            cells[corner] = ""
            continue
        detail = here[0][0][len(corner):].strip(" ,")
        if "3sigma" in detail:
            low, high = sorted(value for _, value in here)
            cells[corner] = f"{low:.4g} to {high:.4g} ({detail})"
            continue
        where, value = min(here, key=lambda item: margin(spec, item[1]))
        text = f"{value:.4g}"
        detail = where[len(corner):].strip(" ,")
        if "sample" in detail:
            text += f" ({len(here)} samples)"
        elif detail:
            text += f" ({detail})"
        cells[corner] = text
    return cells


def status_text(spec, item, notes, pending, config):
    if spec.get("stretch"):
        note = [text for text in notes if text.startswith(f"stretch row {spec['name']},")]
        if not note:
            return "not run"
        if "not measured" in note[0]:
            return "not measured"
        if "min" not in spec and "max" not in spec:
            return "reported"
        return "stretch, missed" if ", missed" in note[0] else "stretch, met"
    if item is None:
        return "not run"
    if item["status"] == "pass":
        return "met"
    if f"{config}:spec:{spec['name']}" in pending:
        return "missed, pending"
    return "missed"


def source_of(spec, config):
    if config == "otter_dsamp":
        return "extracted"
    return view(spec["figure"].split(".")[0])


def results_rows(build):
    pending = read_pending()
    rows, verdicts = [], {}
    for config in CONFIGS:
        folder = os.path.join(build, config)
        values = read_values(folder)
        report, items, notes = read_report(folder)
        verdicts[config] = report["verdict"]
        for spec in runs.load_config(f"signoff/{config}.toml")["spec"]:
            entries = values.get(spec["name"], [])
            rows.append({
                "name": spec["name"] if config == "otter_column" else f"{spec['name']} ({config})",
                "about": spec.get("about", spec["name"]),
                "limit": limit_text(spec),
                "cells": corner_cells(spec, entries),
                "source": source_of(spec, config),
                "status": status_text(spec, items.get(spec["name"]), notes, pending, config),
            })
    return rows, verdicts


def figures_of(spec_folder, bench, corner, names):
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(spec_folder, bench, corner, log)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                for line in handle:
                    match = FIGURE_LINE.match(line)
                    if match:
                        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ResultsError(f"{bench} at {corner} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def printed(spec_folder, bench, corner, names, fmt):
    return " / ".join(fmt.format(value) for value in figures_of(spec_folder, bench, corner, names))


def further_figures(build):
    spec_folder = os.path.join(build, "otter_column", "spec")
    table = [(f"{label} ({bench})", [printed(spec_folder, bench, corner, names, fmt) for corner in CORNERS])
             for label, bench, names, fmt in FURTHER]
    once = [(f"{label} ({bench})", printed(spec_folder, bench, "tt", names, fmt)) for label, bench, names, fmt in ONCE]
    return table, once


def lag_current():
    """Photocurrent of the image_lag bench, from its deck."""
    with open(os.path.join(ROOT, "benches", "image_lag.sp")) as handle:
        match = re.search(r"^\.param i_light=([0-9.]+)p\s*$", handle.read(), re.M)
    if not match:
        raise ResultsError("benches/image_lag.sp: no .param i_light in pA")
    return float(match.group(1)) * 1e-12


def column_tables(build, run):
    """The datasheet's tables for the chip: output levels, noise in electrons, offset, image lag, power."""
    spec_folder = os.path.join(build, "otter_column", "spec")

    def at(bench, corner, *names):
        return figures_of(spec_folder, bench, corner, names)

    source = f"{SOURCE_WITH_AMPLIFIER}, {run}"
    header = ["figure"] + list(CORNERS)

    levels = [("out_ref, high range, V", "out_ref_high_v"), ("out_sig, dark read, high range, V", "out_sig_dark_high_v"),
              ("out_sig at full scale, high range, V", "out_sig_full_high_v"), ("out_ref, low range, V", "out_ref_low_v"),
              ("out_sig, dark read, low range, V", "out_sig_dark_low_v"),
              ("out_sig at full scale, low range, V", "out_sig_full_low_v")]
    body = [[label] + [f"{at('frame', corner, name)[0]:.3f}" for corner in CORNERS] for label, name in levels]
    tables = {"levels": (f"frame bench, {source}", header, body)}

    body = {name: [] for name in ("gain", "well", "readout_uv", "readout_e", "reset_uv", "reset_e", "total_e")}
    for corner in CORNERS:
        gain, well = at("linearity", corner, "conversion_gain_uv", "full_well_ke")
        readout_uv, = at("readout_noise", corner, "pixel_uv")
        reset_uv, node_cap_ff = at("reset_noise", corner, "feedback_uv", "node_cap_ff")
        readout_e = readout_uv / gain
        reset_e = reset_uv * 1e-6 * node_cap_ff * 1e-15 / CHARGE
        for name, value in (("gain", gain), ("well", well), ("readout_uv", readout_uv), ("readout_e", readout_e),
                            ("reset_uv", reset_uv), ("reset_e", reset_e),
                            ("total_e", math.sqrt(readout_e ** 2 + 2 * reset_e ** 2))):
            body[name].append(value)
    labels = [("conversion gain at pd, uV per electron (linearity)", "gain", "{:.2f}"),
              ("charge of the brightest exposure, thousand electrons (linearity)", "well", "{:.1f}"),
              ("readout-chain noise at pd, uV (readout_noise)", "readout_uv", "{:.0f}"),
              ("readout-chain noise, electrons", "readout_e", "{:.1f}"),
              ("feedback-reset noise charge over C_node, uV (reset_noise)", "reset_uv", "{:.0f}"),
              ("feedback-reset noise, electrons", "reset_e", "{:.1f}"),
              ("total noise of a read, sqrt(readout^2 + 2 reset^2), electrons", "total_e", "{:.1f}")]
    tables["electrons"] = (f"linearity, readout_noise and reset_noise benches, {source}", header,
                           [[label] + [fmt.format(value) for value in body[name]] for label, name, fmt in labels])

    offsets = [["high range at zero column step, column driven by a step source through 10 kOhm, mV (gain)"]
               + [f"{at('gain', corner, 'offset_mv')[0]:.2f}" for corner in CORNERS]]
    values = read_values(os.path.join(build, "otter_column")).get("offset", [])
    spread = sorted(value for where, value in values if where.startswith("tt"))
    if len(spread) != 2:
        raise ResultsError("the offset row holds no mean plus and minus three sigma at tt")
    offsets.append(["mean minus and plus three sigma of the same over ten mismatch samples, mV",
                    f"{spread[0]:.2f} to {spread[1]:.2f}", "", ""])
    for name in ("high", "low"):
        offsets.append([f"dark read of the column with its pixel, {name} range, mV (frame)"]
                       + [f"{at('frame', corner, f'dark_read_{name}_mv')[0]:.2f}" for corner in CORNERS])
    tables["offset"] = (f"gain and frame benches, {source}", header, offsets)

    light = lag_current()
    lag = {name: [] for name in ("measured", "second", "formula")}
    for corner in CORNERS:
        measured, second = at("image_lag", corner, "image_lag_mv", "second_lag_mv")
        g_end, loop_gain, col_to_rd = at("reset_loop", corner, "g_end_ns", "gm_rz_gsf", "dc_gain_db")
        follower_gain = loop_gain / 10 ** (col_to_rd / 20)
        lag["measured"].append(measured)
        lag["second"].append(second)
        lag["formula"].append(1e3 * follower_gain * light / (1e-9 * g_end * (1 + loop_gain)))
    tables["lag"] = (f"image_lag and reset_loop benches, {source}", header, [
        [f"G_sf I_ph / (g_end (1 + A)) at {1e12 * light:.1f} pA, mV at the output"] + [f"{v:.3f}" for v in lag["formula"]],
        ["first dark read after the lit row, mV (row image_lag)"] + [f"{v:.3f}" for v in lag["measured"]],
        ["second dark read after the lit row, mV"] + [f"{v:.3f}" for v in lag["second"]]])

    parts = [("otter_bias: mirrors, PTAT, replicas, vtaper and rdref buffers", "bias_uw"),
             ("pixel follower and column source, 5 uA", "pixel_uw"), ("otter_rst_ota with its input shifters", "ota_uw"),
             ("otter_dsamp", "amp_uw"), ("otter_hold, two followers", "hold_uw"),
             ("otter_lvlshift, each of four, at rest", "shifter_uw"), ("static sum", "static_uw")]
    body = [[label + ", uW"] + [f"{at('power', corner, name)[0]:.3g}" for corner in CORNERS] for label, name in parts]
    body.append(["average over a 5 us row, both supplies, uW (frame)"] + [f"{at('frame', corner, 'power_uw')[0]:.1f}"
                                                                         for corner in CORNERS])
    tables["parts"] = (f"power bench at each block's operating point, and frame bench, {source}", header, body)

    return tables


def write_column_tables(tables):
    for name, (where, table_header, table_body) in tables.items():
        text = [".. written by doc/results.py from the sign-off run named under Results, do not edit by hand", "",
                rst_table(table_header, table_body, [52, 16, 16, 16]), "", f"Source: {where}.", ""]
        with open(os.path.join(ROOT, "doc", f"{name}.rst"), "w") as handle:
            handle.write("\n".join(text))


def rst_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def write_rst(rows, further, run):
    header = ["row", "limit", "tt", "ss_cold", "ff_hot", "source", "status"]
    body = [[f"{row['name']}: {row['about']}", row["limit"]] + [row["cells"][c] for c in CORNERS]
            + [row["source"], row["status"]] for row in rows]
    text = [
        ".. written by doc/results.py from the sign-off run named below, do not edit by hand",
        "",
        f"Every figure in these tables comes from {run}. {EXPLAIN}",
        "",
        rst_table(header, body, [40, 10, 9, 9, 9, 14, 9]),
        "",
        "The same run printed these figures, which have no row of their own.",
        "",
        rst_table(["figure (bench)", "tt", "ss_cold", "ff_hot"], [[label] + cells for label, cells in further[0]], [46, 18, 18, 18]),
        "",
        "The sequencer's benches run once, with no analog corner.",
        "",
        rst_table(["figure (bench)", "value"], [[label, value] for label, value in further[1]], [70, 30]),
        "",
    ]
    with open(os.path.join(ROOT, "doc", "results.rst"), "w") as handle:
        handle.write("\n".join(text))


def markdown_section(rows, further, run, verdicts, ci_seconds):
    def cell(text):
        return text.replace("|", "/")

    out = [BEGIN, "", f"Every figure below comes from {run}. {EXPLAIN}", ""]
    out.append(f"signoff ended {verdicts['otter_column']} for otter_column and {verdicts['otter_dsamp']} for otter_dsamp. "
               "Rows that are missed are listed in signoff/pending, with their reasons.")
    out.append("")
    out.append("| row | limit | tt | ss_cold | ff_hot | source | status |")
    out.append("|---|---|---|---|---|---|---|")
    for row in rows:
        out.append("| " + " | ".join(cell(text) for text in [f"{row['name']}: {row['about']}", row["limit"]]
                                      + [row["cells"][c] for c in CORNERS] + [row["source"], row["status"]]) + " |")
    out.append("")
    out.append("The same run printed these figures, which have no row of their own.")
    out.append("")
    out.append("| figure (bench) | tt | ss_cold | ff_hot |")
    out.append("|---|---|---|---|")
    for label, cells in further[0]:
        out.append("| " + " | ".join([cell(label)] + cells) + " |")
    out.append("")
    out.append("The sequencer's benches run once, with no analog corner.")
    out.append("")
    out.append("| figure (bench) | value |")
    out.append("|---|---|")
    for label, value in further[1]:
        out.append(f"| {cell(label)} | {value} |")
    out.append("")
    out.append(f"`.ci/run` took {ci_seconds} s on 8 cores.")
    out.append("")
    out.append(END)
    return "\n".join(out)


def write_readme(section):
    path = os.path.join(ROOT, "README.md")
    with open(path) as handle:
        text = handle.read()
    start, stop = text.find(BEGIN), text.find(END)
    if start < 0 or stop < start:
        raise ResultsError("README.md has no results markers")
    with open(path, "w") as handle:
        handle.write(text[:start] + section + text[stop + len(END):])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("build")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--ci-seconds", required=True, type=int)
    args = parser.parse_args()
    run = f"`bash .ci/run` on a clean clone of commit {args.commit} ({args.date})"
    rows, verdicts = results_rows(args.build)
    further = further_figures(args.build)
    write_rst(rows, further, run)
    write_column_tables(column_tables(args.build, run))
    write_readme(markdown_section(rows, further, run, verdicts, args.ci_seconds))


if __name__ == "__main__":
    try:
        main()
    except ResultsError as error:
        sys.exit(f"results: {error}")
