import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model.column import CHARGE
from model.measure import (MeasureError, best_fit_inl_pct, column, crossings, figure, held_read, pixel_swing, read_table,
                           run_dir, sample_at)

PRIMING_ROWS = 2
EXPOSURES = np.arange(11) / 10
WINDOW = 500e-9


def main():
    table = read_table(os.path.join(run_dir(), "linearity.dat"))
    time = column(table, "time")
    held = column(table, "held")
    range_hi = column(table, "range_l")
    valid = column(table, "valid_a")
    rows = crossings(time, column(table, "row_sel_l"))
    reads = crossings(time, valid)
    if len(rows) != PRIMING_ROWS + len(EXPOSURES) or len(reads) != len(rows):
        raise MeasureError(f"linearity.dat: {len(rows)} rows and {len(reads)} reads, "
                           f"expected {PRIMING_ROWS + len(EXPOSURES)} of each")

    # each read averaged over its valid window after the priming rows
    # valid stays high after the last row, so a window ends 500 ns after it opens at the latest
    # the first and last 20 ns of a window are left out for the logic's edges
    closes = crossings(time, valid, rising=False)
    windows = []
    for opens in reads[PRIMING_ROWS:]:
        later = closes[closes > opens]
        ends = min(later[0], opens + WINDOW) if len(later) else opens + WINDOW
        windows.append((opens + 20e-9, ends - 20e-9))
    starts = np.array([start for start, _ in windows])
    if np.any(sample_at(time, range_hi, starts) > 0.5 * np.max(valid)):
        raise MeasureError("linearity.dat: a read is not in the low range")
    output = np.array([held_read(time, held, start, stop) for start, stop in windows])

    # pixel swing of the brightest exposure, between the two samples that its read takes
    swing, (before, after) = pixel_swing(time, column(table, "pd"), column(table, "hold_ref_l"),
                                         column(table, "hold_sig_l"), rows[-1])

    # conversion gain from the charge of the same span
    pulse = (time >= before) & (time <= after)
    electrons = abs(np.trapezoid(column(table, "light")[pulse], time[pulse])) / CHARGE
    if electrons < 1e3:
        raise MeasureError(f"linearity.dat: the brightest exposure carries {electrons:.3g} electrons")

    # referred to pd, the 0.5 V swing spans the output's own swing, follower gain included
    # the reads go to a table for the datasheet's plot
    np.savetxt(os.path.join(run_dir(), "linearity_reads.dat"), np.column_stack([EXPOSURES, output]),
               header="exposure held_v", comments="")
    figure("inl_pct", best_fit_inl_pct(EXPOSURES, output, abs(output[-1] - output[0])))
    figure("output_swing_v", output[-1] - output[0])
    figure("pd_swing_v", swing)
    figure("full_well_ke", electrons / 1e3)
    figure("conversion_gain_uv", 1e6 * swing / electrons)
    figure("output_gain_uv", 1e6 * abs(output[-1] - output[0]) / electrons)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"linearity: {error}")
