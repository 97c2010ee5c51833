# Verilog models
import pathlib
import subprocess

import pytest

from rugged_swing import liberty, verilog

CASES = pathlib.Path(__file__).parent / "cases" / "liberty"
MIDDLE = CASES / "middle_entry.lib"


@pytest.fixture
def typical(tmp_path):
    print("writing the typical library from the planted characterisation")
    arguments = ["--char", str(CASES), "--out", str(tmp_path / "lib"), "rulv_inv_1", "rulv_xor2_1"]
    assert liberty.main(arguments) == 0
    return verilog.read_library(tmp_path / "lib" / "rulv__tt_025C_0v50.lib")


def test_models_have_function_and_power_pins(typical):
    print("writing the Verilog model of rulv_inv_1")
    text = verilog.model("rulv_inv_1", typical)
    assert "module rulv_inv_1 (Y, A" in text and "not (Y, A);" in text
    assert "`ifdef USE_POWER_PINS" in text
    assert "from the typical Liberty rulv__tt_025C_0v50; do not edit." in text

    # cell_rise and cell_fall of the planted inverter at entry [3][3] are 169.7 ns and 137.2 ns
    assert "(A => Y) = (170, 137);" in text


def test_delays_come_from_the_middle_entry():
    print(f"reading {MIDDLE.name}")
    text = verilog.model("rulv_inv_1", verilog.read_library(MIDDLE))
    print(next(line.strip() for line in text.splitlines() if "=>" in line))
    assert "(A => Y) = (1230, 0.0457);" in text


def test_delays_follow_the_time_unit(tmp_path):
    print("reading the middle entries again from a copy in ps")
    text = MIDDLE.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
    text = text.replace('"9.99, 1234.5, 9.99"', '"9.99, 1234500, 9.99"')
    text = text.replace('"8.88, 0.045678, 8.88"', '"8.88, 45.678, 8.88"')
    path = tmp_path / "picoseconds.lib"
    path.write_text(text)
    assert "(A => Y) = (1230, 0.0457);" in verilog.model("rulv_inv_1", verilog.read_library(path))


@pytest.mark.parametrize("unit", ["1xs", "1 fortnight", "1nW"])
def test_unknown_time_unit_fails(tmp_path, unit):
    print(f"reading a copy with time_unit {unit!r}")
    path = tmp_path / "garbled.lib"
    path.write_text(MIDDLE.read_text().replace('time_unit : "1ns";', f'time_unit : "{unit}";'))
    with pytest.raises(verilog.VerilogError, match=f"library rulv__tt_025C_0v50: time_unit '{unit}' is not a unit"):
        verilog.model("rulv_inv_1", verilog.read_library(path))


def test_missing_cell_or_arc_fails(tmp_path):
    print("asking for a cell and an arc that the library lacks")
    with pytest.raises(verilog.VerilogError, match="cell rulv_buf_2 is not in library rulv__tt_025C_0v50"):
        verilog.model("rulv_buf_2", verilog.read_library(MIDDLE))
    moved = tmp_path / "moved.lib"
    moved.write_text(MIDDLE.read_text().replace('related_pin : "A"', 'related_pin : "B"'))
    with pytest.raises(verilog.VerilogError, match="rulv_inv_1 arc A->Y: no timing group"):
        verilog.model("rulv_inv_1", verilog.read_library(moved))


def test_unknown_cell_or_no_library_fails(tmp_path, capsys):
    print("asking for nokit_inv_1, then for a model without a library")
    assert verilog.main(["nokit_inv_1", "--lib", str(MIDDLE), "--out", str(tmp_path)]) == 1
    assert "no function known" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        verilog.main(["rulv_inv_1", "--out", str(tmp_path)])
    assert "--lib" in capsys.readouterr().err


def test_models_compile(tmp_path):
    print("compiling the model with iverilog and linting it with Verilator")
    assert verilog.main(["rulv_inv_1", "--lib", str(MIDDLE), "--out", str(tmp_path)]) == 0
    path = tmp_path / "rulv_inv_1.v"
    for command in (
        ["iverilog", "-o", "/dev/null", str(path)],
        ["iverilog", "-DUSE_POWER_PINS", "-o", "/dev/null", str(path)],
        ["verilator", "--lint-only", "-Wall", str(path)],
    ):
        run = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)
        assert run.returncode == 0, run.stdout + run.stderr
