import io
import os
import shutil
import stat

import pytest

from model import runs

CASES = __import__("pathlib").Path(__file__).parent / "cases"
CONFIG = "signoff/otter_column.toml"
CORNERS = {entry["name"]: entry for entry in runs.load_config(CONFIG)["corner"]}


def stdout():
    return (CASES / "runs_stdout.txt").read_text()


def run_folder(tmp_path, values):
    (tmp_path / "spec").mkdir(parents=True, exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text(values)
    return str(tmp_path)


# views

def test_views_follow_the_amplifier():
    assert runs.view("reset_loop") == "schematic"
    assert runs.view("reset_noise") == "schematic"
    assert runs.view("frame") == "schematic with the extracted amplifier"
    assert runs.view("row_time") == "schematic with the extracted amplifier"
    assert runs.view("frame", schematic=True) == "schematic"
    assert runs.view("sequencer_bench", schematic=True) == "RTL in Icarus"


# points

def test_point_of_a_run_folder():
    assert runs.parse_point("ss_cold_vdd_3.6_sample_8", CORNERS) == ("ss_cold", {"vdd": 3.6}, 8)
    assert runs.parse_point("tt vdd=3.6", CORNERS) == ("tt", {"vdd": 3.6}, None)
    assert runs.parse_point("ff_hot", CORNERS) == ("ff_hot", {}, None)
    assert runs.parse_point("tt_vdd_logic_1.32_temp_-40", CORNERS) == ("tt", {"vdd_logic": 1.32, "temp": -40}, None)


def test_garbled_point_fails():
    with pytest.raises(runs.RunError):
        runs.parse_point("nokit_vdd_3.0", CORNERS)
    with pytest.raises(runs.RunError):
        runs.parse_point("tt_vdd_high", CORNERS)
    with pytest.raises(runs.RunError):
        runs.parse_point("tt_sample", CORNERS)


def test_start_line_names_corner_supply_and_view():
    assert runs.describe("frame", "ss_cold_vdd_3.6", CORNERS) == \
        "frame at ss_cold, 3.6 V, -40 C (schematic with the extracted amplifier)"
    assert runs.describe("reset_loop", "ff_hot_sample_3", CORNERS) == \
        "reset_loop at ff_hot, 3.6 V, 85 C, mismatch sample 3 (schematic)"
    assert runs.describe("startup", "tt", CORNERS) == "startup at tt, 3.3 V, 27 C (schematic with the extracted amplifier)"
    assert runs.describe("gain", "ff_hot_vdd_3", CORNERS).startswith("gain at ff_hot, 3.0 V, 85 C")
    assert runs.describe("gain", "tt_vdd_3.25", CORNERS).startswith("gain at tt, 3.25 V, 27 C")


def test_start_lines_once_each_as_logs_appear(tmp_path):
    for name in ("tt", "tt_vdd_3.6"):
        (tmp_path / "spec" / "frame" / name).mkdir(parents=True)
        (tmp_path / "spec" / "frame" / name / "run.sp").write_text("")
    stream, seen = io.StringIO(), set()
    runs.announce(str(tmp_path), ["frame"], CORNERS, seen, stream=stream)
    assert stream.getvalue() == ""

    (tmp_path / "spec" / "frame" / "tt_vdd_3.6" / "run.log").write_text("")
    runs.announce(str(tmp_path), ["frame"], CORNERS, seen, stream=stream)
    (tmp_path / "spec" / "frame" / "tt" / "run.log").write_text("")
    runs.announce(str(tmp_path), ["frame"], CORNERS, seen, stream=stream)
    runs.announce(str(tmp_path), ["frame"], CORNERS, seen, stream=stream)
    assert stream.getvalue().splitlines() == [
        "start frame at tt, 3.6 V, 27 C (schematic with the extracted amplifier) in frame/tt_vdd_3.6",
        "start frame at tt, 3.3 V, 27 C (schematic with the extracted amplifier) in frame/tt",
    ]


def test_sim_announces_each_run_before_it_ends(tmp_path, monkeypatch):
    # a stand-in for the command, which starts two runs a second apart
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n"
                    "out=$(echo \"$@\" | sed 's/.*--out \\([^ ]*\\).*/\\1/')\n"
                    "mkdir -p $out/spec/frame/tt $out/spec/frame/tt_vdd_3.6\n"
                    "touch $out/spec/frame/tt/run.log; sleep 2; touch $out/spec/frame/tt_vdd_3.6/run.log\n"
                    "echo 'frame tt: power_uw=267.87'; exit 3\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "run"
    (out / "spec" / "frame" / "ff_hot").mkdir(parents=True)
    (out / "spec" / "frame" / "ff_hot" / "run.log").write_text("an earlier run")
    stream = io.StringIO()
    code, text = runs.sim(CONFIG, ["frame"], str(out), corner="tt", stream=stream, log=str(tmp_path / "sim.log"))
    assert code == 3
    assert text.strip() == "frame tt: power_uw=267.87"
    assert stream.getvalue().splitlines() == [
        "start frame at tt, 3.3 V, 27 C (schematic with the extracted amplifier) in frame/tt",
        "start frame at tt, 3.6 V, 27 C (schematic with the extracted amplifier) in frame/tt_vdd_3.6",
    ]
    assert "--corner tt" in (tmp_path / "sim.log").read_text()


def test_sim_without_the_command_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    if shutil.which("signoff"):
        pytest.fail("signoff is still found")
    with pytest.raises(FileNotFoundError):
        runs.sim(CONFIG, ["frame"], str(tmp_path / "run"), corner="tt", stream=io.StringIO())


# own points

def test_own_point_of_a_row():
    specs = {spec["name"]: spec for spec in runs.load_config(CONFIG)["spec"]}
    assert runs.own_point(specs["function_corners"], "ss_cold", {}, CORNERS)
    assert runs.own_point(specs["function_ss_high_supply"], "ss_cold", {"vdd": 3.6}, CORNERS)
    assert not runs.own_point(specs["function_ss_high_supply"], "tt", {"vdd": 3.6}, CORNERS)
    assert not runs.own_point(specs["function_ss_high_supply"], "ss_cold", {}, CORNERS)
    assert runs.own_point(specs["reset_loop_pm_hot_low_supply"], "ff_hot", {"vdd": 3.0}, CORNERS)
    assert not runs.own_point(specs["reset_loop_pm_hot_low_supply"], "ff_hot", {}, CORNERS)
    assert not runs.own_point(specs["function_typical"], "tt", {"vdd": 3.6}, CORNERS)
    assert not runs.own_point(specs["power"], "ff_hot", {}, CORNERS)


# results table

def test_table_labels_each_figure_and_leaves_out_borrowed_points(tmp_path):
    folder = run_folder(tmp_path, (CASES / "runs_values.csv").read_text())
    rows, left_out = runs.results(CONFIG, folder, stdout())
    assert [row["name"] for row in rows] == ["power", "function_typical", "function_corners"]
    typical = rows[1]
    assert (typical["corner"], typical["vdd"], typical["temp"]) == ("tt", 3.3, 27)
    assert typical["value"] == pytest.approx(0.39851)
    assert typical["view"] == "schematic with the extracted amplifier"
    assert typical["status"] == "met"
    assert [(name, point["corner"], point["vdd"]) for name, point in left_out] == [("function_ss_high_supply", "tt", 3.6)]

    text = runs.table(rows, left_out)
    assert "on the schematic" not in text
    assert "function_ss_high_supply ran at tt, 3.6 V, 27 C, which is not a point of its own" in text
    line = next(line for line in text.splitlines() if line.startswith("power "))
    assert "267.87 uW" in line and "3.3 V" in line and "schematic with the extracted amplifier" in line


def test_table_of_a_schematic_run(tmp_path):
    folder = run_folder(tmp_path, (CASES / "runs_values.csv").read_text())
    rows, _ = runs.results(CONFIG, folder, stdout(), schematic=True)
    assert {row["view"] for row in rows} == {"schematic"}


def test_missed_row_keeps_its_verdict(tmp_path):
    folder = run_folder(tmp_path, "row,where,value,unit,netlist\npower,tt,312.5,uW,schematic\n")
    rows, _ = runs.results(CONFIG, folder, "row power, missed on the schematic: 312.5 uW (at most 300) at tt\n")
    assert rows[0]["status"] == "missed"


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(runs.RunError, match="no such file"):
        runs.results(CONFIG, str(tmp_path), stdout())
    folder = run_folder(tmp_path, "row,where,value,unit,netlist\npower,tt,none,uW,schematic\n")
    with pytest.raises(runs.RunError, match="value"):
        runs.results(CONFIG, folder, stdout())
    folder = run_folder(tmp_path, "row,where,value,unit,netlist\npower,nokit,267.87,uW,schematic\n")
    with pytest.raises(runs.RunError, match="corner"):
        runs.results(CONFIG, folder, stdout())
    folder = run_folder(tmp_path, "row,where,value,unit,netlist\npower,tt,267.87,uW,schematic\n")
    with pytest.raises(runs.RunError, match="verdict"):
        runs.results(CONFIG, folder, "frame tt: power_uw=267.87\n")
    folder = run_folder(tmp_path, "")
    with pytest.raises(runs.RunError, match="no rows"):
        runs.results(CONFIG, folder, stdout())
