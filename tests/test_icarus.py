import shutil

import pytest

from model import icarus
from model.measure import MeasureError


@pytest.fixture(autouse=True)
def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


# counts

def test_count_is_read():
    assert icarus.read_count("cycles = 100\nfailures = 7\n", "failures") == 7
    assert icarus.read_count("failures = 7\ncycles = 100\n", "cycles") == 100


def test_count_needs_exactly_one_line():
    with pytest.raises(MeasureError):
        icarus.read_count("cycles = 100\n", "failures")
    with pytest.raises(MeasureError):
        icarus.read_count("failures = 0\nfailures = 3\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 2.5", "failures = 3 4"])
def test_garbled_count_fails(line):
    with pytest.raises(MeasureError):
        icarus.read_count(line + "\n", "failures")


# compile and run

def test_printed_count_comes_through(tmp_path):
    source = write(tmp_path, "count.sv", """
module count;
    initial begin
        $display("failures = %0d", 3 + 4);
        $finish;
    end
endmodule
""")
    assert icarus.read_count(icarus.simulate(tmp_path, [source], "count"), "failures") == 7


def test_compile_error_fails(tmp_path):
    source = write(tmp_path, "broken.sv", "module broken;\n    initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(MeasureError):
        icarus.simulate(tmp_path, [source], "broken")


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasureError):
        icarus.simulate(tmp_path, [str(tmp_path / "absent.sv")], "absent")


def test_fatal_fails(tmp_path):
    source = write(tmp_path, "stuck.sv", """
module stuck;
    initial begin
        $display("failures = 0");
        $fatal(1, "no end");
    end
endmodule
""")
    with pytest.raises(MeasureError):
        icarus.simulate(tmp_path, [source], "stuck")
