# Unit bench against second simulations
import math

import pytest

from rugged_swing import spice, units


def probe_deck(corner, name, gate):
    """One device biased as the bench does, read through the model's own drain current."""
    flavour = units.FLAVOURS[name]
    vdd = corner.vdd
    if flavour.kind == "n":
        terminals = f"d {'vdd' if gate == 'on' else '0'} 0 0"
        drain = "vdd"
    else:
        terminals = f"d {'0' if gate == 'on' else 'vdd'} vdd vdd"
        drain = "0"
    lines = [f"Second reading of {name} {gate}", *spice.corner_header(corner.process, corner.temp)]
    lines += [f"vdd vdd 0 {vdd:g}", f"vd d 0 {vdd if drain == 'vdd' else 0:g}"]
    lines += [f"xdut {terminals} sky130_fd_pr__{name} w={flavour.width:g} l={flavour.length:g}"]
    device = f"@m.xdut.msky130_fd_pr__{name}"
    # add the drain junction's current, which the channel current id leaves out
    lines += [".control", "set num_threads=1", "op", f"let id_model = abs({device}[id]) + abs({device}[ibd])",
              "print id_model", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(corner, name, points=11, frequency=1e3):
    """Small-signal gate capacitance at evenly spaced gate biases, biased as the bench's ramp."""
    flavour = units.FLAVOURS[name]
    vdd = corner.vdd
    rail = "0" if flavour.kind == "n" else "vdd"
    lines = [f"AC gate capacitance of {name}", *spice.corner_header(corner.process, corner.temp)]
    lines += [f"vdd vdd 0 {vdd:g}", "vg g 0 dc 0 ac 1"]
    lines += [f"xdut {rail} g {rail} {rail} sky130_fd_pr__{name} w={flavour.width:g} l={flavour.length:g}"]
    lines += [".control", "set num_threads=1", "let total = 0"]
    for index in range(points):
        bias = vdd * index / (points - 1)
        # weight the end points by half for the trapezoid rule
        weight = 0.5 if index in (0, points - 1) else 1.0
        lines += [f"alter vg dc = {bias:g}", f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let total = total + {weight:g} * abs(imag(i(vg))) / {2 * math.pi * frequency:g}"]
    lines += [f"let cap_ac = total / {points - 1}", "print cap_ac", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.sim
@pytest.mark.parametrize("corner_name", ["harvester-typ", "harvester-slow"])
def test_currents_match_the_models_own_drain_current(tmp_path, corner_name):
    corner = spice.corner(corner_name)
    names = ["nfet_01v8_lvt", "pfet_01v8"]
    bench = units.measure(corner, names, tmp_path / "bench")
    for name in names:
        for gate, key in (("on", "on_current"), ("off", "off_current")):
            output = spice.run(probe_deck(corner, name, gate), tmp_path / f"{name}_{gate}", "probe")
            model = abs(spice.parse_values(output, ["id_model"])["id_model"])
            print(f"{corner_name} {name} {gate}: bench {bench[name][key]:.4g} A, model {model:.4g} A")
            assert bench[name][key] == pytest.approx(model, rel=0.02)


@pytest.mark.sim
def test_gate_capacitance_matches_small_signal_average(tmp_path):
    corner = spice.corner("harvester-typ")
    name = "nfet_01v8_lvt"
    ramp = units.measure(corner, [name], tmp_path / "bench")[name]["gate_capacitance"]
    output = spice.run(ac_deck(corner, name), tmp_path / "ac", "ac")
    average = spice.parse_values(output, ["cap_ac"])["cap_ac"]
    print(f"{name}: ramp {ramp:.4g} F, small-signal average {average:.4g} F")
    assert ramp == pytest.approx(average, rel=0.10)
