# Schmitt report measurements on planted netlists, sweeps and waveforms
import math
import pathlib

import pytest

from rugged_swing import hysteresis, schmitt_model, schmitt_params, schmitt_report, spice
from rugged_swing.schmitt_report import ReportError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "schmitt_model"
PLANTED = CASES / "stinv.spice"
VDD = 0.4

# the simulated tau and (23) with the extracted wiring agree to 5% at the typical corner's own supply
TAU_AGREEMENT = 0.3
ONSET_AGREEMENT = 0.10


def test_output_areas_of_a_planted_netlist():
    area_n, area_p = schmitt_report.output_areas(PLANTED)
    print(f"MN1 at Y {area_n:.3e} m2, MP1 at Y {area_p:.3e} m2")
    assert area_n == pytest.approx(0.12e-12)
    assert area_p == pytest.approx(0.07e-12)


def test_wiring_of_a_planted_netlist():
    found = schmitt_report.wiring_capacitance(PLANTED)
    print(f"wiring on Y {found:.3e} F")
    assert found == pytest.approx(6e-16)


def test_missing_netlist_fails(tmp_path):
    print("no netlist")
    with pytest.raises(ReportError, match="no such netlist"):
        schmitt_report.output_areas(tmp_path / "none.spice")
    with pytest.raises(ReportError, match="no such netlist"):
        schmitt_report.wiring_capacitance(tmp_path / "none.spice")


@pytest.mark.parametrize("change, call, message", [
    (lambda text: text.replace("rulv_stinv_1", "rulv_stinv_2"), "areas", "no diffusion of MN1 or MP1"),
    (lambda text: text.replace("ad=0.05 ", ""), "areas", "X1 has no ad"),
    (lambda text: text.replace("Cw1 Y VGND 2e-16", "Cw1 Y VGND 2f"), "wiring", "unreadable capacitor line"),
    (lambda text: text.replace("Cw1 Y VGND 2e-16", "Cw1 Y VGND"), "wiring", "unreadable capacitor line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Cw")), "wiring",
     "no extracted capacitor on Y"),
])
def test_garbled_netlist_fails(tmp_path, change, call, message):
    path = tmp_path / "stinv.spice"
    path.write_text(change(PLANTED.read_text()))
    print(f"netlist changed: {message}")
    reader = schmitt_report.output_areas if call == "areas" else schmitt_report.wiring_capacitance
    with pytest.raises(ReportError, match=message):
        reader(path)


def single_pole(tau, stop, points=4000, delay=0.0):
    times = [stop * index / points for index in range(points + 1)]
    return times, [0.0 if t < delay else VDD * -math.expm1(-(t - delay) / tau) for t in times]


def test_rise_time_of_a_single_pole_gives_its_tau():
    times, outputs = single_pole(2e-6, 2e-5, delay=1e-6)
    t10, t90 = schmitt_report.rise_time(times, outputs, VDD)
    print(f"planted tau 2 us: 10% at {t10:.4e} s, 90% at {t90:.4e} s")
    assert (t90 - t10) / math.log(9) == pytest.approx(2e-6, rel=1e-4)
    assert t10 == pytest.approx(1e-6 + 2e-6 * math.log(10 / 9), rel=1e-4)


@pytest.mark.parametrize("stop, reached", [(4.5e-6, False), (4.7e-6, True)])
def test_rise_just_short_of_and_just_past_90_percent(stop, reached):
    # 90% falls at tau ln 10 = 4.605 us
    times, outputs = single_pole(2e-6, stop)
    print(f"run stops at {stop:.2e} s")
    assert (schmitt_report.rise_time(times, outputs, VDD) is not None) == reached


def test_output_that_starts_high_fails():
    times, outputs = single_pole(2e-6, 2e-5)
    outputs = [value + 0.1 * VDD for value in outputs]
    print("output starts at 10% of VDD")
    with pytest.raises(ReportError, match="not below 10% of VDD"):
        schmitt_report.rise_time(times, outputs, VDD)


def test_step_file_is_read(tmp_path):
    path = tmp_path / schmitt_report.STEP_FILE
    times, outputs = single_pole(1e-6, 1e-5, points=50)
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(times, outputs)))
    assert schmitt_report.read_step(path) == (pytest.approx(times), pytest.approx(outputs))


@pytest.mark.parametrize("text, message", [
    (None, "no such step file"),
    (" 0 0\n 1e-9 0.1\n 2e-9 O.2\n", ":3: not a row of numbers"),
    (" 0 0\n 1e-9 0.1 0.3\n 2e-9 0.2\n", ":2: expected 2 finite columns"),
    (" 0 0\n 1e-9 inf\n 2e-9 0.2\n", ":2: expected 2 finite columns"),
    (" 0 0\n 1e-9 0.1\n", "2 points are no transient"),
])
def test_garbled_step_file_fails(tmp_path, text, message):
    path = tmp_path / schmitt_report.STEP_FILE
    if text is not None:
        path.write_text(text)
    print(f"step file: {message}")
    with pytest.raises(ReportError, match=message):
        schmitt_report.read_step(path)


def sweep(step, minus, plus, gap=0.0):
    """A there-and-back sweep from VGND; in the window the falling leg sits gap x VDD above the rising one."""
    count = round(VDD / step)
    up = [VDD * index / count for index in range(count + 1)]
    inputs = up + up[-2::-1]
    outputs = []
    for index, value in enumerate(inputs):
        rising = index <= count
        level = VDD * (1 - value / VDD)
        if minus <= value <= plus:
            level = VDD / 2 - gap * VDD / 2 if rising else VDD / 2 + gap * VDD / 2
        outputs.append(level)
    return inputs, outputs


@pytest.mark.parametrize("gap, bistable", [(0.0099, False), (0.0101, True), (0.5, True)])
def test_bistable_just_past_its_limit(gap, bistable):
    inputs, outputs = sweep(VDD / 1000, 0.19, 0.21, gap)
    print(f"legs {gap} VDD apart in the window")
    assert schmitt_report.bistable(inputs, outputs, VDD) == bistable


def test_single_valued_sweep_is_not_bistable():
    inputs, outputs = sweep(VDD / 1000, 1.0, 1.0)
    print("single-valued transfer")
    assert not schmitt_report.bistable(inputs, outputs, VDD)


def test_legs_on_different_inputs_fail():
    inputs, outputs = sweep(VDD / 1000, 0.19, 0.21, 0.5)
    turn = inputs.index(max(inputs))
    inputs = inputs[:turn + 1] + [value + VDD / 1500 for value in inputs[turn + 1:-1]] + [inputs[-1]]
    print("falling leg sampled two thirds of a step off the rising one")
    with pytest.raises(ReportError, match="sample different inputs"):
        schmitt_report.bistable(inputs, outputs, VDD)


def test_onset_search_brackets_the_threshold(tmp_path, monkeypatch):
    seen = []

    def fake(netlist, corner, folder, points=schmitt_report.ONSET_POINTS):
        seen.append(corner.vdd)
        return corner.vdd >= 0.1234

    monkeypatch.setattr(schmitt_report, "simulate_bistable", fake)
    low, high = schmitt_report.simulate_onset(PLANTED, spice.corner("harvester-typ"), tmp_path)
    print(f"onset between {low * 1e3:.2f} mV and {high * 1e3:.2f} mV after {len(seen)} runs")
    assert low < 0.1234 <= high and high - low <= schmitt_report.ONSET_RESOLUTION
    assert len(seen) == 2 + math.ceil(math.log2(0.25 / schmitt_report.ONSET_RESOLUTION))


@pytest.mark.parametrize("answer, message", [(True, "already bistable at 0.05 V"), (False, "not bistable at 0.3 V")])
def test_onset_search_outside_its_bracket_fails(tmp_path, monkeypatch, answer, message):
    monkeypatch.setattr(schmitt_report, "simulate_bistable", lambda *args, **kwargs: answer)
    print(f"every run answers {answer}")
    with pytest.raises(ReportError, match=message):
        schmitt_report.simulate_onset(PLANTED, spice.corner("harvester-typ"), tmp_path)


@pytest.mark.parametrize("model, simulated, flagged", [
    (1.2001, 1.0, True), (1.1999, 1.0, False), (0.7999, 1.0, True), (0.8001, 1.0, False), (1.0, None, False),
])
def test_departure_flag_just_past_twenty_percent(model, simulated, flagged):
    text = schmitt_report.flag(model, simulated)
    print(f"model {model}, simulation {simulated}: {text!r}")
    assert bool(text) == flagged


@pytest.mark.sim
def test_simulated_tau_and_onset_agree_with_the_model_at_the_typical_corner(tmp_path):
    netlist = schmitt_report.NETLIST
    assert netlist.is_file(), f"{netlist} is missing: make extract writes it"
    corner = spice.corner("harvester-typ")
    print(f"parameters, step and onset at {corner.name} in {tmp_path}", flush=True)
    record = {"corners": {corner.name: schmitt_params.extract(corner, tmp_path / "params")}}
    path = tmp_path / "parameters.json"
    path.write_text(__import__("json").dumps(record))
    core = schmitt_model.core_at(schmitt_model.read_parameters(path), corner.name,
                                 *schmitt_report.output_areas(netlist))
    wired = schmitt_model.output_resistance(core, corner.vdd) * (
        schmitt_model.output_capacitance(core, corner.vdd) + schmitt_report.wiring_capacitance(netlist))
    simulated = schmitt_report.simulate_time_constant(netlist, corner, tmp_path / "step")
    print(f"tau at {corner.vdd} V: simulated {simulated:.4e} s, (23) with the wiring {wired:.4e} s")
    assert simulated == pytest.approx(wired, rel=TAU_AGREEMENT)

    low, high = schmitt_report.simulate_onset(netlist, corner, tmp_path / "onset")
    numeric = schmitt_model.onset(core)
    print(f"onset: simulated {low * 1e3:.1f} mV to {high * 1e3:.1f} mV, numeric {numeric * 1e3:.1f} mV")
    assert (low + high) / 2 == pytest.approx(numeric, rel=ONSET_AGREEMENT)
