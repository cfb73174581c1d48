import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model.measure import (MeasureError, average_power_uw, column, crossings, figure, held_read, read_table, run_dir,
                           sample_at, worst)

PRIMING_ROWS = 2
GAIN = {True: 4.0, False: 1.0}
FULL_SCALE = {True: 1.0, False: 0.5}
WINDOW = 400e-9


def main():
    table = read_table(os.path.join(run_dir(), "frame.dat"))
    time = column(table, "time")
    wave = {name: column(table, name) for name in (
        "col", "pd", "rd", "vdda", "vpix_rst", "out_ref", "out_sig", "power", "ota_tail", "ota_vdsat",
        "held_ref", "held_sig", "load_ref_vdsat", "load_sig_vdsat", "row_sel_l", "row_taper_l", "az_l",
        "hold_ref_l", "hold_sig_l", "range_l", "valid_a", "vtaper", "taper_raw")}

    # row phases from the sequencer's own outputs, after the power-on hold
    row_start = crossings(time, wave["row_sel_l"], True)
    if len(row_start) == 0:
        raise MeasureError("frame.dat: no row started")
    ref_open = crossings(time, wave["hold_ref_l"], False, row_start[0])
    reset_end = crossings(time, wave["row_taper_l"], False, row_start[0])
    sig_open = crossings(time, wave["hold_sig_l"], False, row_start[0])
    ref_track = crossings(time, wave["hold_ref_l"], True, row_start[0])
    valid_rise = crossings(time, wave["valid_a"], True, row_start[0])
    valid_fall = crossings(time, wave["valid_a"], False, row_start[0])
    rows = len(row_start)
    if rows < PRIMING_ROWS + 6 or not (len(ref_open) == len(reset_end) == len(sig_open) == len(valid_rise) == rows):
        raise MeasureError(f"frame.dat: {rows} rows started, {len(sig_open)} read, {len(valid_rise)} valid")

    errors, col_low, pd_error, rd_margin, ota_margin, hold_margin, vtaper_error = [], [], [], [], [], [], []
    levels = {True: [], False: []}
    for row in range(PRIMING_ROWS, rows):
        # valid stays high after the last row, so a window is 400 ns long at most
        start = valid_rise[row]
        later = valid_fall[valid_fall > start]
        stop = min(later[0] if len(later) else time[-1], start + WINDOW, time[-1])
        high_range = sample_at(time, wave["range_l"], sig_open[row])[0] > 0.5 * np.max(wave["range_l"])

        # column step between the two samples and the held difference inside the valid window
        signal = sample_at(time, wave["col"], ref_open[row] - 2e-9)[0]
        reset = sample_at(time, wave["col"], sig_open[row] - 2e-9)[0]
        expected = GAIN[high_range] * (reset - signal)
        held = held_read(time, wave["out_ref"] - wave["out_sig"], start + 20e-9, stop - 20e-9)
        errors.append(100.0 * abs(held - expected) / FULL_SCALE[high_range])

        # absolute output levels, for the ADC's input range
        # both outputs move together by a few mV in the window, so only their difference is held to 0.2 mV
        out_ref = held_read(time, wave["out_ref"], start + 20e-9, stop - 20e-9, drift_limit=10e-3)
        out_sig = held_read(time, wave["out_sig"], start + 20e-9, stop - 20e-9, drift_limit=10e-3)
        levels[high_range].append((held, out_ref, out_sig))

        # headroom over the read, from the signal phase to hold_sig opening
        read = (time >= ref_track[row]) & (time <= sig_open[row])
        col_low.append(np.min(wave["col"][read]))

        # loop state when rst leaves vtaper
        at = reset_end[row] - 2e-9
        pd_error.append(1e3 * (sample_at(time, wave["pd"], at)[0] - sample_at(time, wave["vpix_rst"], at)[0]))
        rd = sample_at(time, wave["rd"], at)[0]
        rd_margin.append(min(rd, sample_at(time, wave["vdda"], at)[0] - rd))

        # vtaper buffer against its input at the end of the taper
        vtaper_error.append(1e3 * sample_at(time, wave["vtaper"] - wave["taper_raw"], at)[0])

        # ota: source-drain voltage of the rd-side input device less its vdsat
        ota_margin.append(sample_at(time, wave["ota_tail"] - wave["rd"] - np.abs(wave["ota_vdsat"]), at)[0])

        # hold loads: vdda - vdsat(load) - vsg(follower) - input, taken where the input is highest
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"frame.dat: valid window of row {row} holds no samples")
        for node, out, vdsat in (("held_ref", "out_ref", "load_ref_vdsat"), ("held_sig", "out_sig", "load_sig_vdsat")):
            margin = wave["vdda"] - np.abs(wave[vdsat]) - (wave[out] - wave[node]) - wave[node]
            hold_margin.append(margin[window][np.argmax(wave[node][window])])

    # one row from hold_ref tracking to the next
    span = (time >= ref_track[PRIMING_ROWS]) & (time <= ref_track[PRIMING_ROWS + 1])
    power = average_power_uw(time[span], wave["power"][span])

    figure("read_error_pct", worst(errors, lower_is_worse=False))

    # levels and held difference of the darkest read in each range, and out_sig where the range reaches full scale
    for high_range, name in ((True, "high"), (False, "low")):
        if not levels[high_range]:
            raise MeasureError(f"frame.dat: no read in the {name} range")
        dark, out_ref, out_sig = min(levels[high_range], key=lambda level: abs(level[0]))
        figure(f"out_ref_{name}_v", out_ref)
        figure(f"out_sig_dark_{name}_v", out_sig)
        figure(f"out_sig_full_{name}_v", out_sig - FULL_SCALE[high_range])
        figure(f"dark_read_{name}_mv", 1e3 * dark)
    figure("power_uw", power)
    figure("col_min_v", worst(col_low))
    figure("pd_error_mv", max(pd_error, key=abs))
    figure("rd_margin_v", worst(rd_margin))
    figure("ota_margin_v", worst(ota_margin))
    figure("hold_margin_v", worst(hold_margin))
    figure("vtaper_end_v", sample_at(time, wave["vtaper"], reset_end[-1] - 2e-9)[0])
    figure("vtaper_error_mv", max(vtaper_error, key=abs))
    figure("taper_raw_drift_mv", 1e3 * (sample_at(time, wave["taper_raw"], reset_end[-1] - 2e-9)[0]
                                        - sample_at(time, wave["taper_raw"], row_start[0])[0]))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"frame: {error}")
