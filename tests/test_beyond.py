import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "crossings"))

import beyond  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")


def conductance_folder(tmp_path, values):
    for sample, value in enumerate(values, start=1):
        folder = tmp_path / f"{beyond.CORNER}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"pm_deg = 90\ng_end_ns = {value}\npd_v = 1.74\n")
    return str(tmp_path)


# lowest conductance

def test_lowest_sample_in_both_orders(tmp_path):
    found = beyond.sample_conductances(conductance_folder(tmp_path / "a", [4.1, 1.8, 9.4]), 3)
    assert found == {1: 4.1, 2: 1.8, 3: 9.4}
    assert beyond.lowest(found) == 2
    found = beyond.sample_conductances(conductance_folder(tmp_path / "b", [1.8, 9.4, 4.1]), 3)
    assert beyond.lowest(found) == 1


def test_missing_or_garbled_conductance_fails(tmp_path):
    folder = conductance_folder(tmp_path, [4.1, 1.8])
    with pytest.raises(beyond.BeyondError, match="no such file"):
        beyond.sample_conductances(folder, 3)
    (tmp_path / f"{beyond.CORNER}_sample_2" / "post.log").write_text("g_end_ns = nan\n")
    with pytest.raises(beyond.BeyondError, match="0 g_end_ns"):
        beyond.sample_conductances(folder, 2)
    (tmp_path / f"{beyond.CORNER}_sample_2" / "post.log").write_text("g_end_ns = 1.8\ng_end_ns = 2.0\n")
    with pytest.raises(beyond.BeyondError, match="2 g_end_ns"):
        beyond.sample_conductances(folder, 2)


# drawn devices and their transfer

def test_devices_of_the_blocks_by_model():
    devices = beyond.drawn_devices((CASES / "beyond_listing.txt").read_text(), beyond.BLOCKS)
    assert devices == {"n.xpixel.xreset.nsg13_hv_nmos": "mos", "n.xota.xrz.nr1": "resistor",
                       "c.xpixel.xcpd.c1": "mim"}


def test_unknown_device_or_empty_listing_fails():
    listing = (CASES / "beyond_listing.txt").read_text()
    with pytest.raises(beyond.BeyondError, match="not known"):
        beyond.drawn_devices(listing + "   900 : n.xbias.xd1 a b xbias.xd1:nokit_diode area=1\n", beyond.BLOCKS)
    with pytest.raises(beyond.BeyondError, match="no device"):
        beyond.drawn_devices(listing, ("xhold",))


def test_alter_lines_one_level_down():
    values = {("n.xpixel.xreset.nsg13_hv_nmos", "delvto"): -2.342899357e-3, ("c.xpixel.xcpd.c1", "scale"): 0.99735}
    assert beyond.alter_lines(values, "xcol") == [
        "alter @c.xcol.xpixel.xcpd.c1[scale] = 9.9735000000e-01",
        "alter @n.xcol.xpixel.xreset.nsg13_hv_nmos[delvto] = -2.3428993570e-03",
    ]
    assert beyond.alter_lines(values)[1] == "alter @n.xpixel.xreset.nsg13_hv_nmos[delvto] = -2.3428993570e-03"


def test_alters_go_before_the_analysis():
    deck = "title\nv1 a 0 1\n.control\nsave v(a)\ntran 1n 1u\n.endc\n.end\n"
    edited = beyond.with_alters(deck, ["alter @r1[r] = 2"])
    assert edited.index("alter @r1[r] = 2") < edited.index("save v(a)") < edited.index("tran")
    assert edited.index(".control") < edited.index("alter")
    with pytest.raises(beyond.BeyondError):
        beyond.with_alters("title\nv1 a 0 1\n.end\n", ["alter @r1[r] = 2"])


def test_prints_are_read_and_others_ignored():
    text = "@n.x.nsg13_hv_nmos[w] = 1.0000000000e-06\nv(d) = 2.2\n@c.x.c1[scale] = 9.9e-01\n"
    assert beyond.parse_prints(text) == {("n.x.nsg13_hv_nmos", "w"): 1e-6, ("c.x.c1", "scale"): 0.99}


# the transfer on the kit's models

def header(mismatch):
    end = "_mismatch" if mismatch else ""
    folder = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models"
    return (f"* mismatch transfer\n.lib {folder}/cornerMOShv.lib mos_tt{end}\n.lib {folder}/cornerRES.lib res_typ{end}\n"
            f".lib {folder}/cornerCAP.lib cap_typ{end}\n.option seed=8\n")


READINGS = (("n", "xn.nsg13_hv_nmos", "gm"), ("n", "xp.nsg13_hv_pmos", "gm"), ("n", "xr.nr1", "r_ac"),
            ("c", "xc.c1", "capacitance"))


def operating_point(kit, folder, deck, path, alters=()):
    """gm, r and c of the block's devices at its operating point, with alter commands before the op."""
    prints = "".join(f"print @{letter}.{path}{device}[{name}]\n" for letter, device, name in READINGS)
    (folder / "op.sp").write_text(deck + ".control\n" + "".join(f"{line}\n" for line in alters) + "op\n" + prints
                                  + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(kit / "spice")})
    assert not re.search(r"^Error", result.stdout + result.stderr, re.M), result.stdout + result.stderr
    values = beyond.parse_prints(result.stdout)
    return [values[f"{letter}.{path}{device}", name] for letter, device, name in READINGS]


@pytest.fixture
def kit(tmp_path):
    if shutil.which("ngspice") is None or not os.path.isdir(f"{PDK}/ihp-sg13g2"):
        pytest.fail("ngspice or the PDK is not installed")
    (tmp_path / "spice").mkdir()
    models = sorted(pathlib.Path(PDK, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (tmp_path / "spice" / ".spiceinit").write_text("set ng_nomodcheck\nset numdgt=10\n"
                                                    + "".join(f"osdi {model}\n" for model in models))
    return tmp_path


def test_drawn_values_repeat_the_sample_one_level_down(kit):
    block = (CASES / "mismatch_block.sp").read_text()
    source = kit / "spec" / "bench" / "sample"
    source.mkdir(parents=True)
    (source / "cells.spice").write_text("")
    sample = header(True) + block + "xblk d vdd blk\n"
    (source / "run.sp").write_text(sample + ".control\nop\n.endc\n.end\n")
    drawn = beyond.drawn_parameters(str(source), str(kit / "drawn"), ("xblk",))
    assert len(drawn) == 4 + 4 + 4 + 1
    assert drawn["n.xblk.xn.nsg13_hv_nmos", "delvto"] != 0
    wanted = operating_point(kit, source, sample, "xblk.")

    # the same seed draws other values where other devices come first
    moved = kit / "moved"
    moved.mkdir()
    other = operating_point(kit, moved, header(True) + block + "xtop d vdd top\n", "xtop.xblk.")
    assert other[0] != pytest.approx(wanted[0], rel=1e-3)

    # nominal models with the drawn values set one level down repeat the sample, and without them do not
    nominal = header(False) + block + "xtop d vdd top\n"
    assert operating_point(kit, moved, nominal, "xtop.xblk.")[0] != pytest.approx(wanted[0], rel=1e-3)
    repeated = operating_point(kit, moved, nominal, "xtop.xblk.", beyond.alter_lines(drawn, "xtop"))
    assert repeated == pytest.approx(wanted, rel=1e-6)


# report

def figures():
    return json.loads((CASES / "beyond_figures.json").read_text())


def test_report_judges_convergence_against_a_tenth_of_the_margin():
    text = beyond.report(figures())
    assert "8 (lowest)" in text
    assert "reads 0.5 mV, so its margin is 1.5 mV" in text
    assert "moved it by 0.04 mV, where 0.15 mV is allowed, so the figure is converged and meets its limit" in text

    results = figures()
    results["row_time"]["1e-5"]["dark_shift_mv"] = 0.71
    assert "moved it by 0.2 mV, where 0.15 mV is allowed, so the figure is not shown converged" in beyond.report(results)
    results["row_time"]["recorded"]["dark_shift_mv"] = 2.5
    assert "converged and misses its limit" in beyond.report(results)


def test_report_names_a_startup_point_without_a_figure():
    text = beyond.report(figures())
    line = next(line for line in text.splitlines() if "the final taper bias has not started" in line)
    assert line.strip() == ("- not measured: vtaper lies -35.5 mV from its settled level at the second row: "
                            "the final taper bias has not started")
    assert "     - 1.207" in text and "     - met" in text


def test_report_without_its_figures_fails():
    results = figures()
    del results["samples"]
    with pytest.raises(KeyError):
        beyond.report(results)
