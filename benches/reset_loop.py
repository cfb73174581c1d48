import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.measure import (MeasureError, column, figure, loop_gain_double_injection,
                           phase_margin, read_table, run_dir, worst)

STEPS = 36


def return_ratio(folder, voltage_file, current_file):
    voltage = read_table(os.path.join(folder, voltage_file))
    current = read_table(os.path.join(folder, current_file))
    freq = column(voltage, "frequency")
    if not np.allclose(freq, column(current, "frequency")):
        raise MeasureError(f"{voltage_file} and {current_file} differ in frequency")
    ratio = loop_gain_double_injection(column(voltage, "v_driver"), column(voltage, "v_load"),
                                       column(current, "i_probe"))
    return freq, ratio, voltage


def scalar(table, name):
    values = column(table, name)
    if len(values) != 1:
        raise MeasureError(f"op.dat: {name} has {len(values)} values, expected one")
    return float(np.real(values[0]))


def main():
    folder = run_dir()
    op = read_table(os.path.join(folder, "op.dat"))
    vdd = scalar(op, "vdd_v")
    pd = scalar(op, "pd_v")
    vtaper = scalar(op, "vtaper_v")
    if not (abs(pd - 1.75) < 0.1 and 2.0 < vtaper < vdd):
        raise MeasureError(f"operating point off: pd {pd:.3f} V, vtaper {vtaper:.3f} V")

    # taper steps, the last one at vtaper
    margins = []
    for step in range(STEPS):
        freq, ratio, voltage = return_ratio(folder, f"loop_v_{step}", f"loop_i_{step}")
        margin, crossover = phase_margin(freq, ratio)
        margins.append(margin)
        print(f"step {step}: pm {margin:.1f} deg at {crossover / 1e3:.0f} kHz", file=sys.stderr)
    figure("pm_deg", margins[-1])
    figure("pm_taper_deg", worst(margins))

    # end of taper: ota gain, follower gain and pixel pole
    col_ac = column(voltage, "v_col")
    pd_ac = column(voltage, "v_pd")
    load = column(voltage, "v_load")
    gain_dc = abs(column(voltage, "v_driver")[0] / col_ac[0])
    follower_gain = abs(col_ac[0] / pd_ac[0])
    if not 0.5 < follower_gain < 1.0:
        raise MeasureError(f"follower gain {follower_gain:.3f} out of range: loop not at its operating point")
    pixel = np.abs(pd_ac / load)
    below = np.nonzero(pixel < pixel[0] / math.sqrt(2))[0]
    if len(below) == 0:
        raise MeasureError("pixel transfer never falls 3 dB")
    index = below[0]
    pole = float(np.interp(pixel[0] / math.sqrt(2), pixel[index:index - 2:-1], freq[index:index - 2:-1]))

    # the rdref buffer's output resistance is in series with r_z; the r_z branch in parallel reads it about 2% low
    impedance = read_table(os.path.join(folder, "rdref_z"))
    r_buf = float(np.interp(1e3, column(impedance, "frequency"), np.abs(column(impedance, "z_rdref"))))
    r_buf_peak = float(np.max(np.abs(column(impedance, "z_rdref"))))

    figure("dc_gain_db", 20 * math.log10(gain_dc))
    figure("gm_rz_gsf", scalar(op, "gm_ota") * (scalar(op, "r_z") + r_buf) * follower_gain)
    figure("r_z_kohm", scalar(op, "r_z") / 1e3)
    figure("r_buf_kohm", r_buf / 1e3)
    figure("r_buf_peak_kohm", r_buf_peak / 1e3)
    figure("g_end_ns", scalar(op, "g_end") * 1e9)
    figure("pixel_pole_khz", pole / 1e3)
    figure("pixel_cap_ff", 1e15 * scalar(op, "g_end") / (2 * math.pi * pole))

    # replica loop, taper replica loop and vtaper buffer
    freq, ratio, _ = return_ratio(folder, "replica_v", "replica_i")
    figure("replica_pm_deg", phase_margin(freq, ratio)[0])
    freq, ratio, _ = return_ratio(folder, "taper_v", "taper_i")
    figure("taper_replica_pm_deg", phase_margin(freq, ratio)[0])
    freq, ratio, _ = return_ratio(folder, "buffer_v", "buffer_i")
    figure("vtaper_buffer_pm_deg", phase_margin(freq, ratio)[0])
    freq, ratio, _ = return_ratio(folder, "rdref_buffer_v", "rdref_buffer_i")
    figure("rdref_buffer_pm_deg", phase_margin(freq, ratio)[0])

    figure("vtaper_v", vtaper)
    figure("replica_error_mv", 1e3 * (scalar(op, "pd_v") - scalar(op, "loop_pd_v")))
    figure("rdref_offset_mv", 1e3 * (scalar(op, "rdref_v") - scalar(op, "loop_pd_v")))
    figure("pd_v", pd)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"reset_loop: {error}")
