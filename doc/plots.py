"""Draw the datasheet's plots from the run folders of a signoff run.

usage: python3 doc/plots.py build/signoff/otter_column/spec
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.measure import column, phase_margin, read_table, loop_gain_double_injection

CORNERS = ("tt", "ss_cold", "ff_hot")
HERE = os.path.dirname(os.path.abspath(__file__))


def frame_plot(spec):
    table = read_table(os.path.join(spec, "frame", "tt", "frame.dat"))
    time = 1e6 * table["time"]
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6.5))
    axes[0].plot(time, table["rst"], label="rst")
    axes[0].plot(time, table["sel"], label="sel")
    axes[0].set_ylabel("row lines (V)")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].plot(time, table["pd"])
    axes[1].set_ylabel("pd (V)")
    axes[2].plot(time, table["col"])
    axes[2].set_ylabel("col (V)")
    held = table["out_ref"] - table["out_sig"]
    valid = table["valid_a"] > 0.5 * np.max(table["valid_a"])
    axes[3].plot(time, held, color="0.6", label="out_ref - out_sig")
    axes[3].plot(np.where(valid, time, np.nan), np.where(valid, held, np.nan), color="C3", label="while valid")
    axes[3].set_ylabel("held (V)")
    axes[3].set_xlabel("time (us)")
    axes[3].legend(loc="upper right", fontsize=7)
    axes[0].set_title("Whole-column read at tt: two priming rows, then bright, dark, bright in each range", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "frame_tt.png"), dpi=90)
    plt.close(figure)


def row_timing_plot(spec):
    table = read_table(os.path.join(spec, "frame", "tt", "frame.dat"))
    time = table["time"]
    starts = time[1:][np.diff((table["row_sel_l"] > 0.5 * np.max(table["row_sel_l"])).astype(int)) > 0]
    if len(starts) < 5:
        raise SystemExit("frame.dat: fewer than five rows")

    # the dark high-range row, from its start to the next row's
    span = (time >= starts[3] - 100e-9) & (time <= starts[4] + 400e-9)
    cycles = (time[span] - starts[3]) / 50e-9
    lines = [("sel", table["sel"] / np.max(table["sel"])), ("rst", table["rst"] / np.max(table["sel"])),
             ("az", table["az_l"] / np.max(table["az_l"])), ("hold_ref", table["hold_ref_l"] / np.max(table["hold_ref_l"])),
             ("hold_sig", table["hold_sig_l"] / np.max(table["hold_sig_l"])), ("valid", table["valid_a"] / np.max(table["valid_a"]))]
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for index, (name, wave) in enumerate(lines):
        offset = 1.5 * (len(lines) - 1 - index)
        axis.plot(cycles, offset + wave[span], color="C0" if index < 2 else "C1")
        axis.text(-8, offset + 0.3, name, ha="right", fontsize=8)
    for cycle in (4, 13, 14, 20, 24, 76, 96, 98, 100):
        axis.axvline(cycle, color="0.85", linewidth=0.6, zorder=0)
    axis.set_xticks([0, 4, 13, 20, 24, 76, 96])
    axis.set_yticks([])
    axis.set_xlim(-20, cycles[-1])
    axis.set_xlabel("20 MHz cycles from the row start")
    axis.set_title("One 5 us row at tt (frame bench): sel and rst at vdda, logic phases at 1.2 V", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "row_timing_tt.png"), dpi=90)
    plt.close(figure)


def reset_loop_plot(spec):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        folder = os.path.join(spec, "reset_loop", corner)
        op = read_table(os.path.join(folder, "op.dat"))
        vdd = float(np.real(column(op, "vdd_v")[0]))
        vtaper = float(np.real(column(op, "vtaper_v")[0]))
        steps = len([name for name in os.listdir(folder) if name.startswith("loop_v_")])
        gate, margin = [], []
        for step in range(steps):
            voltage = read_table(os.path.join(folder, f"loop_v_{step}"))
            current = read_table(os.path.join(folder, f"loop_i_{step}"))
            ratio = loop_gain_double_injection(column(voltage, "v_driver"), column(voltage, "v_load"),
                                               column(current, "i_probe"))
            margin.append(phase_margin(column(voltage, "frequency"), ratio)[0])
            gate.append(vtaper + (vdd - vtaper) * (steps - 1 - step) / (steps - 1) - vtaper)
        axis.plot(gate, margin, marker=".", label=corner)
    axis.axhline(30, color="0.5", linestyle="--", linewidth=0.8)
    axis.axhline(55, color="0.5", linestyle=":", linewidth=0.8)
    axis.invert_xaxis()
    axis.set_xlabel("reset gate above vtaper (V)")
    axis.set_ylabel("phase margin (deg)")
    axis.set_title("Reset loop margin over the taper (limits 30 deg, 55 deg at the end)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "reset_loop_taper.png"), dpi=90)
    plt.close(figure)


def spec_values(spec, row):
    values = {}
    with open(os.path.join(spec, "values.csv")) as handle:
        for line in handle.readlines()[1:]:
            fields = line.strip().split(",")
            if fields[0] == row:
                values[fields[1]] = float(fields[2])
    return values


def gain_inl_plot(spec):
    gain_high, gain_low = spec_values(spec, "gain_high"), spec_values(spec, "gain_low")
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for corner in CORNERS:
        reads = np.loadtxt(os.path.join(spec, "linearity", corner, "linearity_reads.dat"), skiprows=1)
        exposure, held = reads[:, 0], reads[:, 1]
        slope, intercept = np.polyfit(exposure, held, 1)
        span = abs(held[-1] - held[0])
        label = f"{corner}: gain {gain_high[corner]:.3f} high, {gain_low[corner]:.4f} low"
        upper.plot(exposure, held, marker="o", markersize=3, label=label)
        lower.plot(exposure, 100 * (held - (slope * exposure + intercept)) / span, marker=".", label=corner)
    upper.set_ylabel("out_ref - out_sig (V)")
    upper.legend(fontsize=7)
    upper.set_title("Low-range read against exposure, and its deviation from the best-fit line", fontsize=9)
    for limit in (-1, 1):
        lower.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
    lower.set_ylabel("INL (% of swing)")
    lower.set_xlabel("exposure (share of the 0.5 V pixel swing)")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "gain_inl.png"), dpi=90)
    plt.close(figure)


def reset_gend_plot(spec):
    transistor = spec_values(spec, "reset_noise_ratio")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for index, corner in enumerate(CORNERS):
        sweep = np.loadtxt(os.path.join(spec, "model", corner, "model_reset_sweep.dat"), skiprows=1)
        g_end, ratio, design = sweep[:, 0], sweep[:, 1], sweep[:, 2] > 0.5
        colour = f"C{index}"
        axis.plot(g_end, ratio, color=colour, label=f"{corner}, model")
        axis.plot(g_end[design], [transistor[corner]] * int(np.sum(design)), "o", color=colour,
                  markerfacecolor="none", label=f"{corner}, transistors at the design point")
    axis.axhline(0.75, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("reset channel conductance at the end of the taper (nS)")
    axis.set_ylabel("feedback over hard reset noise")
    axis.set_title("Reset-noise ratio against end conductance (limit 0.75)", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "reset_noise_gend.png"), dpi=90)
    plt.close(figure)


def spread_plot(spec):
    readout = spec_values(spec, "readout_noise")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for index, corner in enumerate(CORNERS):
        columns = np.loadtxt(os.path.join(spec, "model", corner, "model_columns.dat"), skiprows=1)
        noise = columns[:, 1]
        colour = f"C{index}"
        axis.hist(noise, bins=60, histtype="step", color=colour, label=f"{corner}, {len(noise)} columns")
        axis.axvline(np.percentile(noise, 99.9), color=colour, linestyle=":", linewidth=0.9)
        axis.axvline(readout[corner], color=colour, linestyle="--", linewidth=0.9)
    axis.set_yscale("log")
    axis.set_xlabel("readout-chain noise referred to pd (uV rms)")
    axis.set_ylabel("columns")
    axis.set_title("Readout noise over columns, model with telegraph noise", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "noise_spread.png"), dpi=90)
    plt.close(figure)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    spec = sys.argv[1]
    frame_plot(spec)
    row_timing_plot(spec)
    reset_loop_plot(spec)
    gain_inl_plot(spec)
    reset_gend_plot(spec)
    spread_plot(spec)


if __name__ == "__main__":
    main()
