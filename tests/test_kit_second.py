# Second calculations of the kit flops
import json
import os
import pathlib

import pytest

from rugged_swing import kit, kit_figures, sequential, spice
from rugged_swing.characterize import RAMP_PER_SLEW

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIB = ROOT / "build" / "lib"
CHAR = ROOT / "build" / "kit_char"
EXTRACTED = ROOT / "build" / "extracted"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
INVERTER = "sky130_fd_sc_hd__inv_1"
LOADS = 4


def plain_deck(corner, slew, period, netlists=None):
    """The flop released from reset, clocked twice with data high then low, driving four kit inverters."""
    netlists = netlists or [EXTRACTED / f"{FLOP}.spice", EXTRACTED / f"{INVERTER}.spice"]
    vdd = corner.vdd
    ramp = slew * RAMP_PER_SLEW
    first, second = period, 2 * period
    lines = [f"Clock to Q of {FLOP} at {corner.name}, written by hand"]
    lines += spice.corner_header(corner.process, corner.temp)
    lines += [
        *[f".include {netlist}" for netlist in netlists],
        f"vdd vdd 0 {vdd}",
        f"vreset reset 0 pwl(0 0 {period / 4:.6e} 0 {period / 4 + ramp:.6e} {vdd})",
        f"vclock clock 0 pwl(0 0 {first - ramp / 2:.6e} 0 {first + ramp / 2:.6e} {vdd}"
        f" {first + period / 2 - ramp / 2:.6e} {vdd} {first + period / 2 + ramp / 2:.6e} 0"
        f" {second - ramp / 2:.6e} 0 {second + ramp / 2:.6e} {vdd})",
        f"vdata data 0 pwl(0 {vdd} {first + 0.75 * period:.6e} {vdd} {first + 0.75 * period + ramp / 10:.6e} 0)",
        f"xflop clock data reset 0 0 vdd vdd q {FLOP}",
    ]
    lines += [f"xload{index} q 0 0 vdd vdd free{index} {INVERTER}" for index in range(LOADS)]
    half = vdd / 2
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {period / 2000:.6e} {second + period / 2:.6e} 0 {period / 2000:.6e}",
        f"meas tran rise trig v(clock) val={half} rise=1 targ v(q) val={half} rise=1",
        f"meas tran fall trig v(clock) val={half} rise=2 targ v(q) val={half} fall=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_clock_to_q_at_slow_against_a_plain_transient(tmp_path):
    corner = spice.corner("harvester-slow")
    library = kit_figures.read_library(LIB / "hd_harvester__ss_025C_0v40.lib")
    flop = library.cell(FLOP)
    arc, = kit_figures.read_arcs(library, flop, FLOP, "rising_edge")

    # four inverter inputs as the load, and the second clock transition of the table
    inverter = library.cell(INVERTER)
    load = LOADS * kit_figures.pin_capacitance(library, inverter, INVERTER, "A")
    slew = arc.tables["cell_rise"].transitions[1]
    stated = {edge: kit_figures.interpolate(arc.tables[f"cell_{edge}"], slew, load) for edge in ("rise", "fall")}
    print(f"Liberty at {slew * 1e6:.4g} us and {load * 1e15:.4g} fF: rise {stated['rise'] * 1e3:.4g} ms,"
          f" fall {stated['fall'] * 1e3:.4g} ms")

    # run the plain transient with a period well past both edges
    period = 20 * max(stated.values()) + 4 * slew * RAMP_PER_SLEW
    output = spice.run(plain_deck(corner, slew, period), tmp_path, "plain")
    measured = spice.parse_values(output, ["rise", "fall"])
    for edge in ("rise", "fall"):
        print(f"clock to Q {edge}: Liberty {stated[edge] * 1e3:.4g} ms, plain transient {measured[edge] * 1e3:.4g} ms")
        assert stated[edge] == pytest.approx(measured[edge], rel=0.10)


def test_setup_against_a_bisection_at_half_the_step(tmp_path, monkeypatch):
    corner = spice.corner("harvester-fast")
    record = json.loads((CHAR / corner.name / f"{FLOP}.json").read_text())
    setup, = [group for group in record["constraints"] if group["timing_type"] == "setup_rising"]
    clock_slew, data_slew = setup["index_related_s"][0], setup["index_constrained_s"][0]
    stated = setup["rise_constraint"][0][0]

    # size the flop again and search the first point with half the resolution
    flop, = kit.kit_cells([FLOP], EXTRACTED)
    sizing, _ = sequential.size(flop, corner, record["unit_load_f"], record["slowest_driver_s"], tmp_path, 1e-16,
                                print)
    step = sequential.RESOLUTION * max(sizing.least_delay,
                                       sequential.RAMP_SCALE * max(clock_slew, data_slew) * RAMP_PER_SLEW)
    monkeypatch.setattr(sequential, "RESOLUTION", sequential.RESOLUTION / 2)
    found, _ = sequential.constraint_table(flop, corner, sizing, "setup_rise", [clock_slew], [data_slew], tmp_path,
                                           1e-16, print)
    again = found[0][0]
    print(f"setup for a rising D: {stated * 1e9:.4g} ns in the table, {again * 1e9:.4g} ns at half the step,"
          f" one step {step * 1e9:.3g} ns")
    assert abs(again - stated) <= step


def test_wiring_capacitance_slows_the_flop(tmp_path):
    corner = spice.corner("harvester-slow")
    kit_netlist = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    slew, period = 20e-6, 10e-3

    # run the same transient on the extracted layouts and on the kit's netlist without wiring
    found = {}
    for name, netlists in (("extracted", None), ("kit", [kit_netlist])):
        output = spice.run(plain_deck(corner, slew, period, netlists), tmp_path / name, "plain")
        found[name] = spice.parse_values(output, ["rise", "fall"])
        print(f"{name} netlist: clock to Q rise {found[name]['rise'] * 1e3:.3g} ms,"
              f" fall {found[name]['fall'] * 1e3:.3g} ms")
    for edge in ("rise", "fall"):
        assert found["extracted"][edge] > 1.5 * found["kit"][edge]


@pytest.mark.parametrize("suffix", ["tt_025C_0v50", "ss_025C_0v40", "ff_100C_0v55"])
def test_physical_cells_have_no_path_between_the_rails(suffix):
    print(f"leakage of the physical cells at {suffix}, against none at all by hand")
    library = kit_figures.read_library(LIB / f"hd_harvester__{suffix}.lib")

    # fill, tap and tie cells hold no transistor between the rails, and a decap's two transistors have drain and
    # source on one rail, so the only current left is the solver's own floor
    for name in kit.listed_cells():
        cell = library.cell(name)
        if kit_figures.kind_of(cell) != "physical" and not name.endswith("conb_1"):
            continue
        watts = kit_figures.cell_leakage(library, cell, name)
        print(f"  {name}: {watts * 1e12:.3g} pW")
        if "decap" in name:
            assert 0 <= watts < 1e-16
        else:
            assert watts == 0


SUFFIXES = {"harvester-typ": "tt_025C_0v50", "harvester-slow": "ss_025C_0v40", "harvester-fast": "ff_100C_0v55"}


def limit_deck(corner, slew, load, period):
    """inv_1 driven by a straight ramp of the given transition each way, loaded with a plain capacitor."""
    vdd = corner.vdd
    ramp = slew * RAMP_PER_SLEW
    low, high = 0.2 * vdd, 0.8 * vdd
    lines = [f"inv_1 at its max_capacitance at {corner.name}, written by hand"]
    lines += spice.corner_header(corner.process, corner.temp)
    lines += [
        f".include {EXTRACTED / f'{INVERTER}.spice'}",
        f"vdd vdd 0 {vdd}",
        f"vin a 0 pwl(0 0 {period:.6e} 0 {period + ramp:.6e} {vdd} {2 * period:.6e} {vdd}"
        f" {2 * period + ramp:.6e} 0)",
        f"xinv a 0 0 vdd vdd y {INVERTER}",
        f"cload y 0 {load:.6e}",
        ".control",
        "set num_threads=1",
        f"tran {period / 4000:.6e} {3 * period:.6e} 0 {period / 4000:.6e}",
        f"meas tran fall trig v(y) val={high} fall=1 targ v(y) val={low} fall=1",
        f"meas tran rise trig v(y) val={low} rise=1 targ v(y) val={high} rise=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_max_capacitance_against_a_plain_transient(tmp_path):
    print("inv_1 driven at each corner's transition limit into the max_capacitance that the Liberty writes")
    shares = {}
    for corner_name, suffix in SUFFIXES.items():
        corner = spice.corner(corner_name)
        library = kit_figures.read_library(LIB / f"hd_harvester__{suffix}.lib")
        cell = library.cell(INVERTER)
        limit = float(cell.get_group("pin", "A")["max_transition"]) * library.time
        load = float(cell.get_group("pin", "Y")["max_capacitance"]) * library.capacitance
        output = spice.run(limit_deck(corner, limit, load, 20 * limit), tmp_path / corner_name, "limit")
        found = spice.parse_values(output, ["rise", "fall"])
        shares[corner_name] = max(found.values()) / limit
        print(f"  {corner_name}: limit {limit:.4g} s, load {load:.4g} F, slower output transition"
              f" {max(found.values()):.4g} s ({shares[corner_name]:.3f} of the limit)")

    # the corner whose value was written reaches the limit, and no corner goes past it
    assert max(shares.values()) == pytest.approx(1.0, rel=0.04, abs=0)
    assert all(share <= 1.02 for share in shares.values())
