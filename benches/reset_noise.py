import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.measure import (BOLTZMANN, MeasureError, channel_charge_rms, column, figure, node_capacitance,
                           noise_rms, read_table, run_dir)
from model.spice import environment, simulate, subcircuit

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "reset_noise.sp")

# pd as the reset channel sees it, read above the column pole where the hard reset's noise lies
CAP_AT = 100e6
LIMITS = {"10ghz": 1e10, "1thz": 1e12, "1phz": 1e15}


def probe_pixel(netlist):
    """The pixel with its reset channel's pd terminal brought out as the port channel."""
    lines = subcircuit(netlist, "otter_pixel")
    header = lines[0].split()
    if header[2:] != ["pd", "rd", "rst", "sel", "col", "vdda", "vssa"]:
        raise MeasureError(f"otter_pixel ports changed: {' '.join(header[2:])}")
    out = [" ".join([".subckt", "otter_pixel_probe"] + header[2:] + ["channel"])]
    found = 0
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[1:3] == ["rd", "rst"]:
            if fields[3] != "pd":
                raise MeasureError(f"reset channel does not end on pd: {line}")
            fields[3] = "channel"
            found += 1
            line = " ".join(fields)
        out.append(line)
    if found != 1:
        raise MeasureError(f"{found} reset channels from rd to pd under rst, expected one")
    return "\n".join(out) + "\n"


def write_deck(folder):
    with open(environment("SIGNOFF_NETLIST")) as handle:
        netlist = handle.read()
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    with open(os.path.join(folder, "probe_pixel.spice"), "w") as handle:
        handle.write(probe_pixel(netlist))
    path = os.path.join(folder, "reset_noise_run.sp")
    with open(path, "w") as handle:
        handle.write(title + "\n")
        handle.write(f".include {environment('SIGNOFF_HEADER')}\n")
        handle.write(f".include {environment('SIGNOFF_NETLIST')}\n")
        handle.write(".include probe_pixel.spice\n")
        handle.write(body)
    return path


def scalar(table, name):
    values = column(table, name)
    if len(values) != 1:
        raise MeasureError(f"op.dat: {name} has {len(values)} values, expected one")
    return float(np.real(values[0]))


def charge_noise(folder, mode, temp_k):
    current = read_table(os.path.join(folder, f"{mode}_current.dat"))
    node = read_table(os.path.join(folder, f"{mode}_node.dat"))
    capacitance = node_capacitance(node["frequency"], column(node, "v_node"), CAP_AT, column(node, "i_channel"))
    freq = current["frequency"]
    density = column(current, "current_density")
    values = {name: channel_charge_rms(freq, density, upper) / capacitance for name, upper in LIMITS.items()}
    return values, capacitance


def main():
    folder = run_dir()
    deck = write_deck(folder)
    simulate(folder, deck)

    op = read_table(os.path.join(folder, "op.dat"))
    pd_fb = scalar(op, "pd_fb")
    pd_hard = scalar(op, "pd_hard")
    rst_fb = scalar(op, "rst_fb")
    if not (abs(pd_fb - 1.75) < 0.1 and abs(pd_hard - 1.75) < 0.01 and 2.0 < rst_fb < scalar(op, "vdd_v")):
        raise MeasureError(f"operating point off: pd {pd_fb:.3f} V, pd_hard {pd_hard:.3f} V, rst {rst_fb:.3f} V")

    temp_k = float(environment("SIGNOFF_TEMP")) + 273.15
    feedback, c_feedback = charge_noise(folder, "feedback", temp_k)
    hard, c_hard = charge_noise(folder, "hard", temp_k)
    ratios = {name: feedback[name] / hard[name] for name in LIMITS}

    # the hard reset must land on kT/C of its own node, or the method is off
    ktc = math.sqrt(BOLTZMANN * temp_k / c_hard)
    ktc_error = 100 * (hard["1phz"] / ktc - 1)
    drift = 100 * abs(ratios["1phz"] / ratios["1thz"] - 1)
    if drift >= 3:
        raise MeasureError(f"charge ratio moves {drift:.2f}% from 1 THz to 1 PHz: not converged")

    # the former figure, pd voltage to 1 THz, for comparison only
    voltage = {}
    for mode in ("feedback", "hard"):
        table = read_table(os.path.join(folder, f"{mode}_voltage.dat"))
        keep = table["frequency"] <= 1e12 * (1 + 1e-6)
        voltage[mode] = noise_rms(table["frequency"][keep], column(table, "voltage_density")[keep])

    print("method: .noise estimate at fixed bias of the reset channel current at pd, over 2 pi f, 1 Hz to 1 PHz,"
          " over pd's capacitance outside the channel from an ac reading at 100 MHz")
    figure("ratio", ratios["1phz"])
    figure("hard_uv", 1e6 * hard["1phz"])
    figure("feedback_uv", 1e6 * feedback["1phz"])
    figure("hard_ktc_error_pct", ktc_error)
    for name in LIMITS:
        figure(f"ratio_{name}", ratios[name])
    figure("ratio_voltage", voltage["feedback"] / voltage["hard"])
    figure("node_cap_ff", 1e15 * c_feedback)
    figure("node_cap_hard_ff", 1e15 * c_hard)
    figure("pd_v", pd_fb)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"reset_noise: {error}")
