import os
import re
import sys

sys.path.insert(0, os.getcwd())
from model import measure
from model.readout import estimate


def deck_netlist(folder, deck):
    """The deck's own text and every file it includes from its folder."""
    with open(os.path.join(folder, deck)) as handle:
        text = handle.read()
    for name in re.findall(r"^\.include\s+\"?([^\"\s]+)", text, re.M | re.I):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path) as handle:
                text += "\n" + handle.read()
    return text


def main():
    if "SIGNOFF_TEMP" not in os.environ:
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    folder = measure.run_dir()
    figures = estimate(folder, float(os.environ["SIGNOFF_TEMP"]), deck_netlist(folder, "run.sp"))
    for name, value in figures.items():
        measure.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"readout_noise: {error}")
