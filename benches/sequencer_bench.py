import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.icarus import read_count, simulate
from model.measure import MeasureError, figure, run_dir

SOURCES = ["tb/otter_seq_tb.sv", "rtl/otter_seq.sv"]


def main():
    text = simulate(run_dir(), [os.path.join(ROOT, source) for source in SOURCES], "otter_seq_tb")
    for line in text.splitlines():
        if line.startswith(("mismatch", "not covered")):
            print(line)

    # a stimulus that missed one of its cases has not checked what it claims
    uncovered = read_count(text, "uncovered")
    if uncovered:
        raise MeasureError(f"{uncovered} stimulus cases not reached, see vvp.log")
    if read_count(text, "cycles") == 0:
        raise MeasureError("no cycles compared")
    figure("failures", read_count(text, "failures"))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"sequencer_bench: {error}")
