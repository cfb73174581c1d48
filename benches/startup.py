import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.measure import MeasureError, column, crossings, figure, read_table, run_dir, sample_at

# first row start and row length, as in startup.sp
FIRST_ROW = 30.175e-6
ROW = 5e-6
ROWS = 12
VALID_AFTER_START = 4.9e-6

# settled read, the mean of the last four rows, each within SETTLED_MV of it
SETTLED_ROWS = 4
SETTLED_MV = 0.5

# vtaper at the second row against a bias block on steady supplies
VTAPER_MV = 3


def main():
    table = read_table(os.path.join(run_dir(), "startup.dat"))
    time = table["time"]
    rises = crossings(time, column(table, "valid"), rising=True)
    expected = FIRST_ROW + ROW * np.arange(ROWS) + VALID_AFTER_START
    if len(rises) != ROWS or np.max(np.abs(rises - expected)) > 100e-9:
        raise MeasureError(f"valid windows at {np.round(rises * 1e6, 3)} us, expected {np.round(expected * 1e6, 3)} us")

    reads = 1e3 * sample_at(time, column(table, "held"), rises + 100e-9)
    rdref = sample_at(time, column(table, "rdref"), rises + 100e-9)
    rdref_ref = sample_at(time, column(table, "rdref_ref"), rises + 100e-9)
    for row, (read, level) in enumerate(zip(reads, rdref), start=1):
        print(f"row {row}: read {read:.3f} mV, rdref {level:.4f} V", file=sys.stderr)
    settled = float(np.mean(reads[-SETTLED_ROWS:]))
    spread = np.max(np.abs(reads[-SETTLED_ROWS:] - settled))
    if spread > SETTLED_MV:
        raise MeasureError(f"the last {SETTLED_ROWS} rows lie up to {spread:.3f} mV from their mean: not settled")

    # the reads mean nothing unless the final taper bias has started
    taper = sample_at(time, column(table, "taper"), rises[1:2])[0]
    taper_ref = sample_at(time, column(table, "taper_ref"), rises[1:2])[0]
    print(f"vtaper at the second row {taper:.4f} V, settled {taper_ref:.4f} V", file=sys.stderr)
    if abs(taper - taper_ref) > VTAPER_MV * 1e-3:
        raise MeasureError(f"vtaper lies {1e3 * (taper - taper_ref):.1f} mV from its settled level at the second row:"
                           " the final taper bias has not started")

    figure("second_row_mv", abs(reads[1] - settled))
    figure("first_row_mv", abs(reads[0] - settled))
    figure("third_row_mv", abs(reads[2] - settled))
    figure("settled_read_mv", settled)
    figure("rdref_first_row_mv", 1e3 * (rdref[0] - rdref_ref[0]))
    figure("rdref_settled_mv", 1e3 * (rdref[-1] - rdref_ref[-1]))
    figure("vtaper_error_mv", 1e3 * (taper - taper_ref))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
