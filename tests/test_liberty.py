# Liberty writer
import json
import pathlib
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from rugged_swing import liberty

CASES = pathlib.Path(__file__).parent / "cases" / "liberty"
CELLS = ["rulv_inv_1", "rulv_xor2_1"]
TYPICAL = "rulv__tt_025C_0v50.lib"


def write_library(char, out):
    assert liberty.main(["--char", str(char), "--out", str(out), "--prefix", "rulv", *CELLS]) == 0
    return out / TYPICAL


def planted(name):
    return json.loads((CASES / "harvester-typ" / f"{name}.json").read_text())


def timing_groups(cell, pin, related):
    return [group for group in cell.get_group("pin", pin).get_groups("timing") if group["related_pin"] == related]


@pytest.fixture
def library_file(tmp_path):
    print("writing the typical library from the planted characterisation")
    return write_library(CASES, tmp_path / "lib")


def test_library_names():
    print("naming the harvester libraries")
    corners = [("tt", 25.0, 0.5), ("ss", 25.0, 0.4), ("ff", 100.0, 0.55), ("ss", -40.0, 0.4)]
    names = [liberty.library_name("rulv", {"name": "c", "process": p, "temp": t, "vdd": v}) for p, t, v in corners]
    assert names == ["rulv__tt_025C_0v50", "rulv__ss_025C_0v40", "rulv__ff_100C_0v55", "rulv__ss_n40C_0v40"]


def test_figures_match_the_characterisation(library_file):
    print(f"reading {library_file.name} back")
    library = parse_liberty(library_file.read_text())
    inverter, xor = planted("rulv_inv_1"), planted("rulv_xor2_1")
    cell = library.get_group("cell", "rulv_inv_1")

    # check one delay in ns
    table = timing_groups(cell, "Y", "A")[0].get_group("cell_fall")
    assert table.get_array("values")[2][4] == pytest.approx(inverter["arcs"][0]["cell_fall"][2][4] * 1e9, rel=1e-5)
    assert table.get_array("index_2")[0][6] == pytest.approx(inverter["index_load_f"][6] * 1e15, rel=1e-5)

    # check one capacitance in fF and one leakage in pW
    assert float(cell.get_group("pin", "A")["capacitance"]) == pytest.approx(0.74)
    states = {group["when"].value: group["value"] for group in cell.get_groups("leakage_power")}
    assert states == {"A": pytest.approx(1.2), "!A": pytest.approx(3.4)}

    # check the split arcs of the xor and one energy in fJ
    cell = library.get_group("cell", "rulv_xor2_1")
    groups = timing_groups(cell, "X", "A")
    print(f"rulv_xor2_1 A->X: {[(group['when'].value, group['sdf_cond'].value) for group in groups]}")
    assert [(group["when"].value, group["timing_sense"]) for group in groups] == [
        ("!B", "positive_unate"), ("B", "negative_unate")]
    assert groups[0]["sdf_cond"].value == "B == 1'b0"
    power = [group for group in cell.get_group("pin", "X").get_groups("internal_power") if group["when"] == "B"
             and group["related_pin"] == "A"]
    arc = next(arc for arc in xor["arcs"] if arc["related_pin"] == "A" and arc["when"] == "B")
    energy = power[0].get_group("rise_power").get_array("values")[1][5]
    assert energy == pytest.approx(arc["rise_energy_j"][1][5] * 1e15, rel=1e-5)


def test_opensta_reads_without_warning(library_file, tmp_path):
    print("reading the library with OpenSTA")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library_file}\nreport_lib_cell rulv__tt_025C_0v50/rulv_xor2_1\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    complaints = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert run.returncode == 0 and not complaints, output
    assert "when B" in output


def test_yosys_reads(library_file):
    print("reading the library with Yosys")
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {library_file}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_two_runs_give_the_same_bytes(tmp_path):
    print("writing the library twice")
    first = write_library(CASES, tmp_path / "first").read_bytes()
    assert write_library(CASES, tmp_path / "second").read_bytes() == first


def garble(folder):
    (folder / "rulv_xor2_1.json").write_text('{"cell": "rulv_xor2_1", "corner": ')


def edit(change):
    def apply(folder):
        path = folder / "rulv_inv_1.json"
        record = json.loads(path.read_text())
        change(record)
        path.write_text(json.dumps(record))
    return apply


def swap_loads(record):
    loads = record["index_load_f"]
    loads[2], loads[3] = loads[3], loads[2]


def set_nan(record):
    record["arcs"][0]["rise_energy_j"][1][1] = float("nan")


FAULTS = {
    "missing file": (lambda folder: (folder / "rulv_xor2_1.json").unlink(), "rulv_xor2_1.json: no such file"),
    "garbled JSON": (garble, "rulv_xor2_1.json: not valid JSON"),
    "missing field": (edit(lambda record: record.pop("cell_leakage_power_w")), "no field 'cell_leakage_power_w'"),
    "wrong shape": (edit(lambda record: record["arcs"][0]["cell_fall"].pop()), "cell_fall has the wrong shape"),
    "falling index": (edit(swap_loads), "index_load_f does not rise at entry 3"),
    "NaN value": (edit(set_nan), r"rise_energy_j[1][1]: nan is not finite"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_characterisation_fails(fault, tmp_path, capsys):
    print(f"planting a {fault}")
    shutil.copytree(CASES / "harvester-typ", tmp_path / "char" / "harvester-typ")
    damage, message = FAULTS[fault]
    damage(tmp_path / "char" / "harvester-typ")
    code = liberty.main(["--char", str(tmp_path / "char"), "--out", str(tmp_path / "lib"), *CELLS])
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and message in error
    assert not (tmp_path / "lib" / TYPICAL).exists()


def test_one_library_per_corner(tmp_path):
    print("writing the three harvester corners")
    corners = {"harvester-typ": ("tt", 0.5, 25.0), "harvester-slow": ("ss", 0.4, 25.0), "harvester-fast": ("ff", 0.55, 100.0)}
    for name, (process, vdd, temp) in corners.items():
        (tmp_path / "char" / name).mkdir(parents=True)
        for cell in CELLS:
            record = planted(cell)
            record["corner"] = {"name": name, "process": process, "vdd": vdd, "temp": temp}
            (tmp_path / "char" / name / f"{cell}.json").write_text(json.dumps(record))
    assert liberty.main(["--char", str(tmp_path / "char"), "--out", str(tmp_path / "lib"), *CELLS]) == 0
    written = sorted(path.name for path in (tmp_path / "lib").iterdir())
    assert written == ["rulv__ff_100C_0v55.lib", "rulv__ss_025C_0v40.lib", TYPICAL]
    slow = parse_liberty((tmp_path / "lib" / "rulv__ss_025C_0v40.lib").read_text())
    assert slow["nom_voltage"] == pytest.approx(0.4)
    assert slow.get_group("operating_conditions")["voltage"] == pytest.approx(0.4)
