import os
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
import rules_cases

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")


def run_rules(path):
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("name", sorted(rules_cases.CASES))
def test_case(name, tmp_path):
    _, status, text = rules_cases.CASES[name]
    code, output = run_rules(rules_cases.write_case(name, tmp_path / f"{name}.gds"))
    assert code == status, output
    assert text in output, output


def test_missing_input(tmp_path):
    code, output = run_rules(tmp_path / "missing.gds")
    assert code == 2
    assert "missing.gds" in output


def test_garbled_input(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    code, output = run_rules(path)
    assert code == 2, output


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    code, output = run_rules(path)
    assert code == 2
    assert "one top cell" in output
