import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "crossings"))

import run  # noqa: E402


def test_sections_are_replaced_in_place_and_others_kept(tmp_path):
    report = tmp_path / "crossings.rst"
    run.write_section("crossings/run.py", "first  \nblock one\n", report)
    run.write_section("crossings/beyond.py", "second\n", report)
    run.write_section("crossings/run.py", "block two\n", report)
    text = report.read_text()
    assert text.startswith(run.TITLE)
    assert "block one" not in text and "first" not in text
    assert text.index("block two") < text.index("second")
    assert text.count(".. section written by crossings/run.py") == 1
    assert text.count(".. end of the section written by crossings/beyond.py") == 1
    assert not any(line != line.rstrip() for line in text.splitlines())


def test_missing_report_starts_from_its_title(tmp_path):
    report = tmp_path / "doc" / "crossings.rst"
    report.parent.mkdir()
    run.write_section("crossings/beyond.py", "only\n", report)
    assert report.read_text() == (run.TITLE + ".. section written by crossings/beyond.py\n\nonly\n\n"
                                  ".. end of the section written by crossings/beyond.py\n")
