import csv
import math

import pytest

from doc import results
from model.column import CHARGE

CORNERS = ("tt", "ss_cold", "ff_hot")

# figures by bench, the same at every corner unless a corner is named
FIGURES = {
    "frame": {"out_ref_high_v": 2.25, "out_sig_dark_high_v": 2.24, "out_sig_full_high_v": 1.24, "out_ref_low_v": 2.3,
              "out_sig_dark_low_v": 2.29, "out_sig_full_low_v": 1.79, "power_uw": 290.0,
              "dark_read_high_mv": {"tt": 0.8, "ss_cold": 1.2, "ff_hot": 0.4}, "dark_read_low_mv": -0.1},
    "linearity": {"conversion_gain_uv": 10.0, "full_well_ke": 50.0},
    "readout_noise": {"pixel_uv": 100.0},
    # 160.2 uV on 10 fF is 10 electrons
    "reset_noise": {"feedback_uv": 1e6 * 10 * CHARGE / 10e-15, "node_cap_ff": 10.0},
    "gain": {"offset_mv": -1.5},
    "image_lag": {"image_lag_mv": 0.3, "second_lag_mv": 0.01},
    # G_sf 0.8: 12 dB from col to rd is a gain of 3.98, times 0.8 is 3.19
    "reset_loop": {"g_end_ns": 5.0, "gm_rz_gsf": 0.8 * 10 ** (12 / 20), "dc_gain_db": 12.0},
    "power": {"bias_uw": 150.0, "pixel_uw": 18.0, "ota_uw": 12.0, "amp_uw": 67.0, "hold_uw": 41.0, "shifter_uw": 0.0,
              "static_uw": 288.0},
}


def build(tmp_path, figures=FIGURES, offsets=((-4.0, 2.0))):
    spec = tmp_path / "otter_column" / "spec"
    for bench, values in figures.items():
        for corner in CORNERS:
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            lines = [f"{name} = {value[corner] if isinstance(value, dict) else value}" for name, value in values.items()]
            (folder / "post.log").write_text("\n".join(lines) + "\n")
    with open(spec / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value"])
        for value in offsets:
            writer.writerow(["offset", "tt, 3sigma of 10 samples", value])
    return tmp_path


def row(table, label):
    return next(line for line in table[2] if line[0].startswith(label))


def test_noise_in_electrons(tmp_path):
    tables = results.column_tables(str(build(tmp_path)), "a run")
    assert row(tables["electrons"], "readout-chain noise, electrons")[1:] == ["10.0"] * 3
    assert row(tables["electrons"], "feedback-reset noise, electrons")[1:] == ["10.0"] * 3
    # both resets of a read count, the readout chain once
    assert row(tables["electrons"], "total noise")[1] == f"{math.sqrt(100 + 200):.1f}"


def test_lag_formula(tmp_path):
    tables = results.column_tables(str(build(tmp_path)), "a run")
    loop_gain = 0.8 * 10 ** (12 / 20)
    expected = 1e3 * 0.8 * 9.3e-12 / (5e-9 * (1 + loop_gain))
    assert float(row(tables["lag"], "G_sf I_ph")[1]) == pytest.approx(expected, abs=1e-3)


def test_offset_spread_in_order(tmp_path):
    for offsets in ((-4.0, 2.0), (2.0, -4.0)):
        tables = results.column_tables(str(build(tmp_path / str(offsets[0]), offsets=offsets)), "a run")
        assert row(tables["offset"], "mean minus")[1] == "-4.00 to 2.00"


def test_dark_reads_beside_the_offset(tmp_path):
    tables = results.column_tables(str(build(tmp_path)), "a run")
    assert row(tables["offset"], "dark read of the column with its pixel, high range")[1:] == ["0.80", "1.20", "0.40"]
    assert row(tables["offset"], "dark read of the column with its pixel, low range")[1:] == ["-0.10"] * 3


def test_missing_figure_fails(tmp_path):
    figures = dict(FIGURES, linearity={"full_well_ke": 50.0})
    with pytest.raises(results.ResultsError):
        results.column_tables(str(build(tmp_path, figures)), "a run")


def test_garbled_figure_fails(tmp_path):
    figures = dict(FIGURES, readout_noise={"pixel_uv": "nan"})
    with pytest.raises(results.ResultsError):
        results.column_tables(str(build(tmp_path, figures)), "a run")
