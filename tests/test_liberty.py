# Liberty writer
import json
import pathlib
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from rugged_swing import kit, liberty

CASES = pathlib.Path(__file__).parent / "cases" / "liberty"
CELLS = ["rulv_inv_1", "rulv_xor2_1"]
TYPICAL = "rulv__tt_025C_0v50.lib"
TIE = "sky130_fd_sc_hd__conb_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
KIT_CELLS = [TIE, FLOP, TAP]
KIT_TYPICAL = "hd_harvester__tt_025C_0v50.lib"
# SI values of the kit's units, which every file is written in
NANOSECOND = 1e-9
PICOFARAD = 1e-12
NANOWATT = 1e-9
PICOJOULE = 1e-12
CORNERS = {
    "harvester-typ": ("tt", 0.5, 25.0),
    "harvester-slow": ("ss", 0.4, 25.0),
    "harvester-fast": ("ff", 0.55, 100.0),
}


def write_library(char, out):
    assert liberty.main(["--char", str(char), "--out", str(out), "--prefix", "rulv", *CELLS]) == 0
    return out / TYPICAL


def write_kit_library(char, out, cells=KIT_CELLS):
    assert liberty.main(["--char", str(char), "--out", str(out), "--prefix", "hd_harvester", *cells]) == 0
    return out / KIT_TYPICAL


def planted(name):
    return json.loads((CASES / "harvester-typ" / f"{name}.json").read_text())


def timing_groups(cell, pin, related):
    return [group for group in cell.get_group("pin", pin).get_groups("timing") if group["related_pin"] == related]


def read_with_opensta(library_file, cell, folder):
    # report in fF, so that a wrong capacitive_load_unit shows in the pin capacitances
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {library_file}\nset_cmd_units -capacitance fF\n"
                      f"report_lib_cell {library_file.stem}/{cell}\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    complaints = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert run.returncode == 0 and not complaints, output
    return output


def read_with_yosys(library_file):
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {library_file}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.fixture
def library_file(tmp_path):
    print("writing the typical library from the planted characterisation")
    return write_library(CASES, tmp_path / "lib")


@pytest.fixture
def kit_library_file(tmp_path):
    print("writing the typical kit library from the planted tie, tap and flop")
    return write_kit_library(CASES, tmp_path / "lib")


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
    expected = inverter["arcs"][0]["cell_fall"][2][4] / NANOSECOND
    assert table.get_array("values")[2][4] == pytest.approx(expected, rel=1e-5)
    assert table.get_array("index_2")[0][6] == pytest.approx(inverter["index_load_f"][6] / PICOFARAD, rel=1e-5)

    # check one capacitance in pF and one leakage in nW
    assert float(cell.get_group("pin", "A")["capacitance"]) == pytest.approx(0.00074)
    states = {group["when"].value: group["value"] for group in cell.get_groups("leakage_power")}
    assert states == {"A": pytest.approx(0.0012), "!A": pytest.approx(0.0034)}

    # check the split arcs of the xor and one energy in pJ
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
    assert energy == pytest.approx(arc["rise_energy_j"][1][5] / PICOJOULE, rel=1e-5)


def unit_values(library):
    return {name: liberty.unit_value(name, library[name]) for name in liberty.UNIT_SYMBOLS}


def test_units_are_the_kits(library_file):
    print(f"reading the units of {library_file.name} and of the kit's typical Liberty")
    written = parse_liberty(library_file.read_text())
    assert unit_values(written) == {
        "time_unit": NANOSECOND, "capacitive_load_unit": PICOFARAD, "leakage_power_unit": NANOWATT}
    assert (written["voltage_unit"].value, written["current_unit"].value) == ("1V", "1mA")

    # read the kit's header alone, since its cells take seconds to parse
    text = kit.kit_file(kit.LIBERTY).read_text()
    header = parse_liberty(text[:kit.CELL_HEADER.search(text).start()] + "}\n")
    print(f"kit: {unit_values(header)}")
    assert unit_values(header) == unit_values(written)
    assert (header["voltage_unit"].value, header["current_unit"].value) == ("1V", "1mA")


def test_small_values_keep_six_digits(tmp_path):
    print("writing an inverter with a 0.771 fF input, a state leaking 1 fW and an energy of 0.25 aJ")
    folder = tmp_path / "char" / "harvester-typ"
    folder.mkdir(parents=True)
    for name in CELLS:
        record = planted(name)
        if name == "rulv_inv_1":
            record["pins"]["A"]["capacitance_f"] = 7.71234567e-16
            record["leakage"][0]["power_w"] = 1e-15
            record["arcs"][0]["rise_energy_j"][0][0] = 2.5e-19
        (folder / f"{name}.json").write_text(json.dumps(record))
    path = write_library(tmp_path / "char", tmp_path / "lib")

    # check the text and the figures read back
    text = path.read_text()
    assert "capacitance : 0.000771235;" in text
    cell = parse_liberty(text).get_group("cell", "rulv_inv_1")
    assert float(cell.get_group("pin", "A")["capacitance"]) == pytest.approx(7.71235e-4, rel=1e-9)
    states = {group["when"].value: group["value"] for group in cell.get_groups("leakage_power")}
    assert states["A"] == pytest.approx(1e-6, rel=1e-9)
    energy = cell.get_group("pin", "Y").get_group("internal_power").get_group("rise_power").get_array("values")
    assert energy[0][0] == pytest.approx(2.5e-7, rel=1e-9)


UNITS = [
    ("time_unit", "100ps", 1e-10),
    ("time_unit", "1us", 1e-6),
    ("capacitive_load_unit", [1, "ff"], 1e-15),
    ("capacitive_load_unit", [1.0, "pf"], 1e-12),
    ("leakage_power_unit", "1pW", 1e-12),
    ("leakage_power_unit", "10nW", 1e-8),
]


@pytest.mark.parametrize("name, value, expected", UNITS)
def test_units_are_read(name, value, expected):
    print(f"reading {name} {value!r}")
    assert liberty.unit_value(name, value) == pytest.approx(expected, rel=1e-12)


BAD_UNITS = {
    "unknown prefix": ("time_unit", "1xs"),
    "power for time": ("time_unit", "1nW"),
    "garbled capacitance": ("capacitive_load_unit", [1, "pfarad"]),
    "capacitance as one string": ("capacitive_load_unit", "1pf"),
    "energy for power": ("leakage_power_unit", "1pJ"),
    "zero multiplier": ("time_unit", "0ns"),
    "no unit": ("leakage_power_unit", "1"),
}


@pytest.mark.parametrize("fault", BAD_UNITS)
def test_unknown_unit_fails(fault):
    name, value = BAD_UNITS[fault]
    print(f"reading {name} {value!r}, a {fault}")
    with pytest.raises(liberty.LibertyError, match=name):
        liberty.unit_value(name, value)


def test_kit_figures_match_the_characterisation(kit_library_file):
    print(f"reading {kit_library_file.name} back")
    library = parse_liberty(kit_library_file.read_text())
    flop = planted(FLOP)
    cell = library.get_group("cell", FLOP)

    # check the ff group and the clock flags
    ff = cell.get_group("ff")
    assert [name.value for name in ff.args] == ["IQ", "IQ_N"]
    assert (ff["next_state"].value, ff["clocked_on"].value, ff["clear"].value) == ("D", "CLK", "!RESET_B")
    assert [cell.get_group("pin", pin)["clock"].value for pin in ("CLK", "D", "RESET_B")] == ["true", "false", "false"]

    # check a setup and a negative hold figure in ns
    constraints = {group["timing_type"]: group for group in cell.get_group("pin", "D").get_groups("timing")}
    setup, hold = (next(c for c in flop["constraints"] if c["timing_type"] == kind) for kind in ("setup_rising", "hold_rising"))
    values = constraints["setup_rising"].get_group("fall_constraint").get_array("values")
    assert values[2][1] == pytest.approx(setup["fall_constraint"][2][1] / NANOSECOND, rel=1e-5)
    values = constraints["hold_rising"].get_group("rise_constraint").get_array("values")
    print(f"hold, related by constrained slew: {values.tolist()}")
    assert values[0][2] < 0
    assert values[0][2] == pytest.approx(hold["rise_constraint"][0][2] / NANOSECOND, rel=1e-5)

    # check the clock pulse width in ns and the clock's own energy in pJ
    clock = cell.get_group("pin", "CLK")
    pulse = clock.get_groups("timing")[0]
    assert (pulse["timing_type"], pulse["related_output_pin"].value) == ("min_pulse_width", "Q")
    assert pulse.get_group("rise_constraint").get_array("values")[0][1] == pytest.approx(
        flop["constraints"][4]["rise_constraint"][1] / NANOSECOND, rel=1e-5)
    energy = clock.get_group("internal_power").get_group("fall_power").get_array("values")[0][3]
    assert energy == pytest.approx(flop["input_power"]["CLK"]["fall_energy_j"][3] / PICOJOULE, rel=1e-5)

    # check that the clear arc holds only its falling tables
    clear = timing_groups(cell, "Q", "RESET_B")[0]
    assert sorted(group.group_name for group in clear.groups) == ["cell_fall", "fall_transition"]
    assert clear.get_group("cell_fall").get_array("values")[3][5] == pytest.approx(
        flop["arcs"][1]["cell_fall"][3][5] / NANOSECOND, rel=1e-5)

    # check the tie outputs and the tap's two supplies
    tie = library.get_group("cell", TIE)
    assert [tie.get_group("pin", pin)["function"].value for pin in ("HI", "LO")] == ["1", "0"]
    tap = library.get_group("cell", TAP)
    assert [group.args[0] for group in tap.get_groups("pg_pin")] == ["VGND", "VPWR"]
    assert not any("related_bias_pin" in group for group in tap.get_groups("pg_pin"))


def test_physical_cells_leave_the_defaults(tmp_path):
    print("writing the rulv cells with and without the tie and tap cells")
    alone = parse_liberty(write_library(CASES, tmp_path / "alone").read_text())
    mixed = parse_liberty(write_kit_library(CASES, tmp_path / "mixed", CELLS + [TIE, TAP]).read_text())
    assert mixed["default_max_transition"] == alone["default_max_transition"]
    names = [[group.args[0] for group in library.groups if "template" in group.group_name] for library in (alone, mixed)]
    assert names[0] == names[1]

    print("writing the tie and tap cells alone")
    physical = parse_liberty(write_kit_library(CASES, tmp_path / "physical", [TIE, TAP]).read_text())
    assert "default_max_transition" not in physical
    assert not [group for group in physical.groups if "template" in group.group_name]


def test_opensta_reads_without_warning(library_file, tmp_path):
    print("reading the library with OpenSTA")
    output = read_with_opensta(library_file, "rulv_xor2_1", tmp_path)
    assert "when B" in output

    # the planted A pin falls at 1.27 fF and rises at 1.35 fF
    assert "A input 1.27-1.35" in output, output


def test_opensta_reads_the_kit_library_without_warning(kit_library_file, tmp_path):
    print("reading the kit library with OpenSTA")
    output = read_with_opensta(kit_library_file, FLOP, tmp_path)
    for arc in ("setup", "hold", "recovery", "removal", "width", "Reg Clk to Q", "Reg Set/Clr"):
        assert arc in output, output


def test_yosys_reads(library_file):
    print("reading the library with Yosys")
    read_with_yosys(library_file)


def test_yosys_reads_the_kit_library(kit_library_file):
    print("reading the kit library with Yosys")
    read_with_yosys(kit_library_file)


def test_two_runs_give_the_same_bytes(tmp_path):
    print("writing the library twice")
    first = write_library(CASES, tmp_path / "first").read_bytes()
    assert write_library(CASES, tmp_path / "second").read_bytes() == first


def test_record_order_leaves_the_bytes(tmp_path):
    print("writing the kit library from the planted records and from reordered copies")
    first = without_source(write_kit_library(CASES, tmp_path / "first"))
    shutil.copytree(CASES / "harvester-typ", tmp_path / "char" / "harvester-typ")
    path = tmp_path / "char" / "harvester-typ" / f"{FLOP}.json"
    record = json.loads(path.read_text())
    for key in ("arcs", "constraints", "leakage"):
        record[key].reverse()
    record["pins"] = dict(reversed(record["pins"].items()))
    path.write_text(json.dumps(record))
    assert without_source(write_kit_library(tmp_path / "char", tmp_path / "second")) == first


def without_source(path):
    # the comment names the folder that the records came from, which differs here by design
    return [line for line in path.read_text().splitlines() if not line.lstrip().startswith("comment :")]


def garble(folder):
    (folder / "rulv_xor2_1.json").write_text('{"cell": "rulv_xor2_1", "corner": ')


def edit(change, cell="rulv_inv_1"):
    def apply(folder):
        path = folder / f"{cell}.json"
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


def tie_arc(record):
    record["arcs"].append({"pin": "HI", "related_pin": "HI", "when": "", "timing_sense": "positive_unate"})


def drop_supply(record):
    record["pg_pins"].pop("VGND")


def garble_tie(record):
    record["pins"]["LO"]["function"] = "Z"


def drop_transition(record):
    record["arcs"][0].pop("rise_transition")


def shorten_constraint(record):
    record["constraints"][0]["rise_constraint"].pop()


def rename_constraint(record):
    record["constraints"][1]["timing_type"] = "hold_falling"


def rename_arc(record):
    record["arcs"][1]["timing_type"] = "three_state_enable"


def shorten_pulse(record):
    record["constraints"][4]["rise_constraint"].pop()


def name_unknown_pin(record):
    record["leakage"][0]["when"] = "CLK&D&RESET_B&QN"


def drop_clocked_on(record):
    record["ff"].pop("clocked_on")


def drop_input_energy(record):
    record["input_power"]["CLK"].pop("fall_energy_j")


def garble_clock(record):
    record["pins"]["CLK"]["clock"] = "yes"


KIT_FAULTS = {
    "arc on a physical cell": (edit(tie_arc, TIE), "a physical cell has no arcs"),
    "missing ground pin": (edit(drop_supply, TAP), "pg_pins must hold VPWR and VGND"),
    "tie function": (edit(garble_tie, TIE), "pin LO: function 'Z' is neither"),
    "rise table without its transition": (edit(drop_transition, FLOP), "but no rise_transition"),
    "2x3 constraint table": (edit(shorten_constraint, FLOP), "rise_constraint has the wrong shape, expected 3 rows of 3"),
    "unknown constraint timing_type": (edit(rename_constraint, FLOP), "timing_type 'hold_falling' is not one of"),
    "unknown arc timing_type": (edit(rename_arc, FLOP), "timing_type 'three_state_enable' is not one of"),
    "short pulse table": (edit(shorten_pulse, FLOP), "rise_constraint has the wrong shape, expected 3 values"),
    "leakage of an unknown pin": (edit(name_unknown_pin, FLOP), "names QN, which are not pins"),
    "missing clocked_on": (edit(drop_clocked_on, FLOP), "ff: no field 'clocked_on'"),
    "missing input energy": (edit(drop_input_energy, FLOP), "input_power CLK: no field 'fall_energy_j'"),
    "garbled clock flag": (edit(garble_clock, FLOP), "pin CLK: clock 'yes' is neither true nor false"),
}


def plant_fault(faults, fault, folder):
    print(f"planting a {fault}")
    shutil.copytree(CASES / "harvester-typ", folder / "harvester-typ")
    damage, message = faults[fault]
    damage(folder / "harvester-typ")
    return message


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_characterisation_fails(fault, tmp_path, capsys):
    message = plant_fault(FAULTS, fault, tmp_path / "char")
    code = liberty.main(["--char", str(tmp_path / "char"), "--out", str(tmp_path / "lib"), *CELLS])
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and message in error
    assert not (tmp_path / "lib" / TYPICAL).exists()


@pytest.mark.parametrize("fault", KIT_FAULTS)
def test_bad_kit_characterisation_fails(fault, tmp_path, capsys):
    message = plant_fault(KIT_FAULTS, fault, tmp_path / "char")
    arguments = ["--char", str(tmp_path / "char"), "--out", str(tmp_path / "lib"), "--prefix", "hd_harvester"]
    code = liberty.main(arguments + KIT_CELLS)
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and message in error
    assert not (tmp_path / "lib" / KIT_TYPICAL).exists()


def test_one_library_per_corner(tmp_path):
    print("writing the three harvester corners")
    for name, (process, vdd, temp) in CORNERS.items():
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


def corner_records(capacitances):
    # the planted cells at the three corners, the inverter's max_capacitance_f given for each
    corners = {}
    for (name, (process, vdd, temp)), capacitance in zip(CORNERS.items(), capacitances):
        records = []
        for cell in CELLS:
            record = planted(cell)
            record["corner"] = {"name": name, "process": process, "vdd": vdd, "temp": temp}
            if cell == "rulv_inv_1":
                record["pins"]["Y"]["max_capacitance_f"] = capacitance
            records.append(record)
        corners[name] = records
    return corners


@pytest.mark.parametrize("capacitances", [(12e-15, 21e-15, 30e-15), (30e-15, 21e-15, 12e-15)],
                         ids=["least at the first corner", "least at the last corner"])
def test_every_corner_gets_the_least_max_capacitance(tmp_path, capacitances):
    print(f"writing the inverter with max_capacitance_f {capacitances} at {', '.join(CORNERS)}")
    for name, records in corner_records(capacitances).items():
        (tmp_path / "char" / name).mkdir(parents=True)
        for record in records:
            (tmp_path / "char" / name / f"{record['cell']}.json").write_text(json.dumps(record))
    assert liberty.main(["--char", str(tmp_path / "char"), "--out", str(tmp_path / "lib"), *CELLS]) == 0

    # check 12 fF on the inverter and the xor's own 18 fF in every file
    paths = sorted((tmp_path / "lib").glob("*.lib"))
    assert len(paths) == 3
    for path in paths:
        library = parse_liberty(path.read_text())
        found = [float(library.get_group("cell", cell).get_group("pin", pin)["max_capacitance"])
                 for cell, pin in (("rulv_inv_1", "Y"), ("rulv_xor2_1", "X"))]
        print(f"{path.name}: {found} pF")
        assert found == [pytest.approx(0.012), pytest.approx(0.018)]


def drop_inverter(corners):
    corners["harvester-fast"] = [record for record in corners["harvester-fast"] if record["cell"] != "rulv_inv_1"]


def garble_capacitance(corners):
    corners["harvester-slow"][0]["pins"]["Y"]["max_capacitance_f"] = "21f"


def drop_capacitance(corners):
    corners["harvester-fast"][0]["pins"]["Y"].pop("max_capacitance_f")


def zero_capacitance(corners):
    corners["harvester-typ"][0]["pins"]["Y"]["max_capacitance_f"] = 0.0


CAPACITANCE_FAULTS = {
    "cell missing at one corner": (drop_inverter, "rulv_inv_1: missing at corner harvester-fast"),
    "garbled value": (garble_capacitance, "harvester-slow: rulv_inv_1 pin Y: max_capacitance_f: '21f' is not a"),
    "missing value": (drop_capacitance, "harvester-fast: rulv_inv_1 pin Y: no field 'max_capacitance_f'"),
    "zero value": (zero_capacitance, "harvester-typ: rulv_inv_1 pin Y: max_capacitance_f 0 is not a positive load"),
}


@pytest.mark.parametrize("fault", CAPACITANCE_FAULTS)
def test_bad_max_capacitance_fails(tmp_path, fault):
    print(f"writing the three corners with a {fault}")
    damage, message = CAPACITANCE_FAULTS[fault]
    corners = corner_records((12e-15, 21e-15, 30e-15))
    damage(corners)
    with pytest.raises(liberty.LibertyError) as error:
        liberty.write(corners, "rulv", tmp_path / "lib")
    print(error.value)
    assert message in str(error.value)
    assert not (tmp_path / "lib").exists()
