# Schmitt model parameters against hand calculations and the models' own operating-point figures
import math

import numpy as np
import pytest

from rugged_swing import schmitt_params, spice
from rugged_swing.schmitt_model import FLAVOURS, thermal_voltage
from rugged_swing.schmitt_params import ParameterError

# the fit spans the whole rail and the hand calculation the middle half, where the pfet bends least
SLOPE_AGREEMENT = 0.05
CURRENT_AGREEMENT = 0.25
# overlap and junction are read twice from the same model, though the pfet's bulk current in the AC run
# holds up to 3.9% more than capbd; the oxide from toxe leaves out the channel's shortening and poly
# depletion, which took 29% of the nfet's at harvester-typ
CAPACITANCE_AGREEMENT = 0.05
OXIDE_AGREEMENT = 0.5
EPSILON_0 = 8.8541878128e-12


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("params")
    found = {}
    for corner in spice.CORNERS:
        print(f"extracting at {corner.name} in {folder}", flush=True)
        found[corner.name] = (corner, schmitt_params.extract(corner, folder / corner.name), folder / corner.name)
    return found


@pytest.mark.sim
@pytest.mark.parametrize("corner_name", [corner.name for corner in spice.CORNERS])
@pytest.mark.parametrize("flavour", list(FLAVOURS.values()))
def test_fit_agrees_with_two_points_by_hand(extracted, corner_name, flavour):
    corner, record, folder = extracted[corner_name]
    gates, currents = schmitt_params.read_gate_sweep(folder / schmitt_params.sweep_name(flavour), corner.vdd, flavour)

    # read two samples and work (1) and (2) by hand
    phit = thermal_voltage(corner.temp)
    first, second = corner.vdd / 4, 3 * corner.vdd / 4
    i1, i2 = (float(currents[np.argmin(np.abs(gates - value))]) for value in (first, second))
    slope = (second - first) / (phit * math.log(i2 / i1))
    specific = i1 * math.exp(-first / (slope * phit)) / (1 - math.exp(-corner.vdd / 2 / phit)) / (0.42 / 0.15)
    fitted = record[flavour]
    print(f"{flavour} at {corner_name}: n {fitted['slope']:.3f} fitted, {slope:.3f} by hand; "
          f"I_SQ {fitted['specific_current']:.3e} A fitted, {specific:.3e} A by hand")
    assert fitted["slope"] == pytest.approx(slope, rel=SLOPE_AGREEMENT)
    assert fitted["specific_current"] == pytest.approx(specific, rel=CURRENT_AGREEMENT)


def operating_point_deck(corner, flavour):
    """The overlap and junction devices of the extraction, read back from the model's own operating point."""
    vdd = corner.vdd
    rail, base, sign = ("0", 0.0, 1) if flavour == FLAVOURS["n"] else ("body", vdd, -1)
    lines = [f"Operating point of {flavour} at {corner.name}"] + spice.corner_header(corner.process, corner.temp)
    lines += [f"vbody body 0 {vdd:g}", f"vg g 0 {base - sign * schmitt_params.CUT_OFF:g}",
              f"vd d 0 {base + sign * vdd / 2:g}",
              f"xcut d g {rail} {rail} sky130_fd_pr__{flavour} w=0.42 l=0.15"]
    for index, area in enumerate(schmitt_params.AREAS):
        lines.append(f"xj{index} {rail} g {rail} {rail} sky130_fd_pr__{flavour} w=0.42 l=0.15 "
                     f"ad={area:g} pd={schmitt_params.PERIMETER:g}")
    device = f"sky130_fd_pr__{flavour}"
    lines += [".control", "op", f"show m.xcut.m{device} : cgdo", f"showmod m.xcut.m{device} : toxe epsrox"]
    lines += [f"show m.xj{index}.m{device} : capbd" for index in range(len(schmitt_params.AREAS))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def shown(text, name):
    values = [float(line.split()[1]) for line in text.splitlines() if line.split()[:1] == [name]]
    if not values:
        raise AssertionError(f"ngspice showed no {name}")
    return values


@pytest.mark.sim
@pytest.mark.parametrize("corner_name", [corner.name for corner in spice.CORNERS])
@pytest.mark.parametrize("flavour", list(FLAVOURS.values()))
def test_capacitances_agree_with_the_operating_point(extracted, tmp_path, corner_name, flavour):
    corner, record, _ = extracted[corner_name]
    text = spice.run(operating_point_deck(corner, flavour), tmp_path, "op")
    overlap = shown(text, "cgdo")[0] / 0.42e-6
    capbd = shown(text, "capbd")
    junction = (capbd[1] - capbd[0]) / ((schmitt_params.AREAS[1] - schmitt_params.AREAS[0]) * 1e-12)
    oxide = shown(text, "epsrox")[0] * EPSILON_0 / shown(text, "toxe")[0]
    fitted = record[flavour]
    print(f"{flavour} at {corner_name}: overlap {fitted['overlap']:.4e} against cgdo {overlap:.4e} F/m, "
          f"junction {fitted['junction']:.4e} against capbd {junction:.4e} F/m2, "
          f"oxide {fitted['oxide']:.4e} against toxe {oxide:.4e} F/m2")
    assert fitted["overlap"] == pytest.approx(overlap, rel=CAPACITANCE_AGREEMENT)
    assert fitted["junction"] == pytest.approx(junction, rel=CAPACITANCE_AGREEMENT)
    assert fitted["oxide"] == pytest.approx(oxide, rel=OXIDE_AGREEMENT)


def planted_sweep(path, slope, specific, vdd=0.5, temp=25.0, flavour=FLAVOURS["n"], points=101):
    """A sweep that follows (1) exactly, written as wrdata would write it."""
    phit = thermal_voltage(temp)
    gates = np.linspace(0, vdd, points)
    currents = specific * 0.42 / 0.15 * np.exp(gates / (slope * phit)) * (1 - math.exp(-vdd / 2 / phit))
    written = gates if flavour == FLAVOURS["n"] else vdd - gates
    path.write_text("".join(f" {g:.10e}  {i:.10e} \n" for g, i in zip(written, currents)))
    return path


@pytest.mark.parametrize("flavour", list(FLAVOURS.values()))
def test_fit_recovers_a_planted_exponential(tmp_path, flavour):
    path = planted_sweep(tmp_path / "sweep.txt", 1.7, 3e-14, flavour=flavour)
    gates, currents = schmitt_params.read_gate_sweep(path, 0.5, flavour)
    slope, specific = schmitt_params.fit_slope(gates, currents, 25.0, 0.25)
    print(f"{flavour}: planted n 1.7 and I_SQ 3e-14 A, fitted {slope:.6f} and {specific:.6e} A")
    assert slope == pytest.approx(1.7, rel=1e-6)
    assert specific == pytest.approx(3e-14, rel=1e-6)
    assert schmitt_params.two_point_slope(gates, currents, 25.0, 0.25, 0.1, 0.4) == pytest.approx((1.7, 3e-14), rel=1e-6)


def test_missing_sweep_fails(tmp_path):
    print("no gate sweep")
    with pytest.raises(ParameterError, match="no such gate sweep"):
        schmitt_params.read_gate_sweep(tmp_path / "sweep.txt", 0.5, FLAVOURS["n"])


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:4] + [lines[4].replace("e", "x", 1)] + lines[5:], ":5: not a row of numbers"),
    (lambda lines: lines[:4] + [lines[4] + " 1.0"] + lines[5:], ":5: expected 2 finite columns"),
    (lambda lines: lines[:4] + [" 0.1 nan"] + lines[5:], ":5: expected 2 finite columns"),
    (lambda lines: lines[:4] + [" 0.1 -1e-12"] + lines[5:], "not positive across the sweep"),
    (lambda lines: lines[:2], "2 points are no sweep"),
])
def test_garbled_sweep_fails(tmp_path, damage, message):
    path = planted_sweep(tmp_path / "sweep.txt", 1.7, 3e-14)
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    print(f"sweep damaged: {message}")
    with pytest.raises(ParameterError, match=message):
        schmitt_params.read_gate_sweep(path, 0.5, FLAVOURS["n"])


def test_current_that_falls_with_the_gate_fails(tmp_path):
    # a pfet sweep read as an nfet one runs backwards
    path = planted_sweep(tmp_path / "sweep.txt", 1.7, 3e-14, flavour=FLAVOURS["p"])
    gates, currents = schmitt_params.read_gate_sweep(path, 0.5, FLAVOURS["n"])
    print("pfet sweep read as an nfet one")
    with pytest.raises(ParameterError, match="does not grow with the gate"):
        schmitt_params.fit_slope(gates, currents, 25.0, 0.25)


def test_two_points_on_one_sample_fail(tmp_path):
    gates, currents = schmitt_params.read_gate_sweep(planted_sweep(tmp_path / "sweep.txt", 1.7, 3e-14), 0.5,
                                                     FLAVOURS["n"])
    print("two gate voltages nearest the same sample")
    with pytest.raises(ParameterError, match="one sample"):
        schmitt_params.two_point_slope(gates, currents, 25.0, 0.25, 0.2001, 0.2002)
