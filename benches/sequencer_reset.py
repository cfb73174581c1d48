import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.icarus import read_count, simulate
from model.measure import MeasureError, figure, run_dir

SOURCES = ["tb/otter_seq_reset_tb.sv", "rtl/otter_seq.sv"]


def main():
    text = simulate(run_dir(), [os.path.join(ROOT, source) for source in SOURCES], "otter_seq_reset_tb")
    for line in text.splitlines():
        if line.startswith("unknown at"):
            print(line)

    if read_count(text, "checks") == 0:
        raise MeasureError("no output checked")
    figure("unknowns", read_count(text, "unknowns"))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"sequencer_reset: {error}")
