# Schmitt model against its own closed forms and the paper's equations as printed
import json
import math

import pytest

from rugged_swing import schmitt_model
from rugged_swing.schmitt_model import ModelError

TEMP = 25.0
PHIT = schmitt_model.thermal_voltage(TEMP)
SLOPES = (1.0, 1.6)
WRONG_RATIO = (8, 4, 2)

# the closed forms are approximations; these are the departures they keep from the numeric solution
WIDTH_AGREEMENT = 0.25
WIDTH_SUPPLIES = (0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60)
ONSET_AGREEMENT = 0.10


def printed_x(i0, i1, i2, vi, vo, vdd):
    """Equation (3) as printed, n = 1."""
    e = math.exp
    return PHIT * math.log((i0 + i1 + i2 * e((vo - vi) / PHIT))
                           / (i0 + i1 * e(-vo / PHIT) + i2 * e((vo - vi) / PHIT) * e(-vdd / PHIT)))


def printed_y(i0, i1, i2, vi, vo, vdd):
    """Equation (4) as printed, n = 1."""
    e = math.exp
    return PHIT * math.log((i0 * e(vdd / PHIT) + i1 * e(vo / PHIT) + i2 * e((vi - vo) / PHIT))
                           / (i0 + i1 + i2 * e((vi - vo) / PHIT)))


def printed_balance(vi, vo, vx, vy):
    """Left side minus right side of (5)."""
    e = math.exp
    return (e((vi - vx) / PHIT) - e((vi - vo) / PHIT)) - (e((vy - vi) / PHIT) - e((vo - vi) / PHIT))


def width_departure(core, vdd, closed_fingers):
    plus, minus = schmitt_model.thresholds(core, vdd)
    closed = schmitt_model.closed_width(schmitt_model.mean_slope(core), core.temp, vdd, closed_fingers)
    return closed / (plus - minus) - 1


def onset_departure(core, closed_fingers):
    closed = schmitt_model.closed_onset(schmitt_model.mean_slope(core), core.temp, closed_fingers)
    return closed / schmitt_model.onset(core) - 1


@pytest.mark.parametrize("vi, vo", [(0.1, 0.4), (0.25, 0.25), (0.32, 0.02), (0.2, 0.45)])
def test_node_equations_reduce_to_the_printed_ones(vi, vo):
    core = schmitt_model.symmetric(1.0, TEMP)
    vdd = 0.5
    i0, i1, i2 = core.currents("n")
    vx, vy = schmitt_model.node_voltages(core, vdd, vi, vo)
    print(f"V_I {vi} V, V_O {vo} V: V_X {vx:.6f} V, V_Y {vy:.6f} V")
    assert vx == pytest.approx(printed_x(i0, i1, i2, vi, vo, vdd), abs=1e-12)
    assert vy == pytest.approx(printed_y(i0, i1, i2, vi, vo, vdd), abs=1e-12)


def test_dc_states_satisfy_the_printed_output_equation():
    core = schmitt_model.symmetric(1.0, TEMP)
    vdd = 0.5
    found = schmitt_model.states(core, vdd, 0.25)
    print(f"three states at V_I = 0.25 V: {found}")
    assert len(found) == 3
    for vx, vy, vo in found:
        # scale (5) by its largest term, which is about exp(VDD / 2 phi_t)
        assert abs(printed_balance(0.25, vo, vx, vy)) < 1e-9 * math.exp(vdd / (2 * PHIT))


def test_one_state_outside_the_window_and_three_inside():
    core = schmitt_model.symmetric(1.6, TEMP)
    vdd = 0.5
    plus, minus = schmitt_model.thresholds(core, vdd)
    print(f"window {minus:.4f} V to {plus:.4f} V")
    for vi, count in ((minus - 1e-3, 1), (minus + 1e-3, 3), (plus - 1e-3, 3), (plus + 1e-3, 1)):
        assert len(schmitt_model.states(core, vdd, vi)) == count, vi

    # check that the high state lies below V_TH+ and the low one above V_TH-
    assert schmitt_model.states(core, vdd, minus - 1e-3)[0][2] > vdd / 2
    assert schmitt_model.states(core, vdd, plus + 1e-3)[0][2] < vdd / 2


@pytest.mark.parametrize("slope", SLOPES)
def test_symmetric_core_switches_around_half_the_supply(slope):
    core = schmitt_model.symmetric(slope, TEMP)
    plus, minus = schmitt_model.thresholds(core, 0.4)
    print(f"n = {slope}: V_TH+ {plus:.6f} V, V_TH- {minus:.6f} V")
    assert plus + minus == pytest.approx(0.4, abs=1e-7)
    assert plus > minus


@pytest.mark.parametrize("slope", SLOPES)
def test_closed_width_agrees_with_the_numeric_folds(slope):
    core = schmitt_model.symmetric(slope, TEMP)
    found = {vdd: width_departure(core, vdd, schmitt_model.FINGERS) for vdd in WIDTH_SUPPLIES}
    print(f"n = {slope}: (20) against the folds: " + ", ".join(f"{v:.2f} V {d:+.1%}" for v, d in found.items()))
    assert max(abs(value) for value in found.values()) <= WIDTH_AGREEMENT


@pytest.mark.parametrize("slope", SLOPES)
def test_closed_width_with_a_wrong_unit_ratio_disagrees(slope):
    # take (20) with M1 and M2 swapped against the numeric 8:2:4 core
    core = schmitt_model.symmetric(slope, TEMP)
    found = {vdd: width_departure(core, vdd, WRONG_RATIO) for vdd in WIDTH_SUPPLIES}
    print(f"n = {slope}, (20) at 8:4:2: " + ", ".join(f"{v:.2f} V {d:+.1%}" for v, d in found.items()))
    assert min(abs(value) for value in found.values()) > WIDTH_AGREEMENT


@pytest.mark.parametrize("slope", SLOPES)
def test_closed_onset_agrees_with_the_first_fold(slope):
    core = schmitt_model.symmetric(slope, TEMP)
    departure = onset_departure(core, schmitt_model.FINGERS)
    print(f"n = {slope}: (19) {schmitt_model.closed_onset(slope, TEMP) * 1e3:.2f} mV, "
          f"numeric {schmitt_model.onset(core) * 1e3:.2f} mV, {departure:+.1%}")
    assert abs(departure) <= ONSET_AGREEMENT


@pytest.mark.parametrize("slope", SLOPES)
def test_closed_onset_with_a_wrong_unit_ratio_disagrees(slope):
    departure = onset_departure(schmitt_model.symmetric(slope, TEMP), WRONG_RATIO)
    print(f"n = {slope}: (19) at 8:4:2 departs by {departure:+.1%}")
    assert abs(departure) > ONSET_AGREEMENT


def test_onset_is_where_the_folds_appear():
    core = schmitt_model.symmetric(1.6, TEMP)
    onset = schmitt_model.onset(core)
    print(f"numeric onset {onset * 1e3:.3f} mV; folds 0.5 mV below and above it")
    assert schmitt_model.thresholds(core, onset - 5e-4) is None
    plus, minus = schmitt_model.thresholds(core, onset + 5e-4)
    assert 0 < plus - minus < 1e-3


def test_closed_onset_by_hand():
    # n = 1 and 8:2:4 make the bracket of (19) 3 x 1.75 - 0.25 = 5
    print(f"(19) at n = 1: {schmitt_model.closed_onset(1.0, TEMP) * 1e3:.4f} mV, 2 phi_t ln 5 by hand")
    assert schmitt_model.closed_onset(1.0, TEMP) == pytest.approx(2 * PHIT * math.log(5), rel=1e-12)


def test_closed_width_by_hand():
    # at 0.5 V the exponentials of (3) and (20) vanish to 1e-6, so V_X0 = phi_t ln(14/8) and V_L = (VDD - 2 V_X0) / 4.5
    by_hand = (0.5 - 2 * PHIT * math.log(14 / 8)) / 4.5
    found = schmitt_model.closed_width(1.0, TEMP, 0.5)
    print(f"(20) at 0.5 V: {found * 1e3:.4f} mV, by hand {by_hand * 1e3:.4f} mV")
    assert found == pytest.approx(by_hand, rel=1e-3)


def test_gain_of_14_is_the_slope_of_the_dc_curve():
    # below the onset the core amplifies, and at the middle (14) must be minus the slope of V_O against V_I
    core = schmitt_model.symmetric(1.0, TEMP)
    vdd = 0.07
    vx = schmitt_model.inner_node_at_middle(vdd, TEMP)
    a_io, _ = schmitt_model.gains(core.currents("n"), 1.0, PHIT, vdd, vx)
    step = 1e-6
    slope = (schmitt_model.input_at(core, vdd, vdd / 2 + step) - schmitt_model.input_at(core, vdd, vdd / 2 - step)) / (2 * step)
    print(f"VDD {vdd} V: A_io by (14) {a_io:.5f}, 1 / slope of the DC curve {1 / slope:.5f}")
    assert a_io == pytest.approx(-1 / slope, rel=1e-4)


def test_output_current_charges_the_output_and_stops_at_the_rail():
    # at V_O = 0 the P feedback device still holds Z low, so the current peaks part-way up
    core = schmitt_model.symmetric(1.3, TEMP)
    outputs = [0.0, 0.1, 0.2, 0.3, 0.39, 0.4]
    currents = [schmitt_model.output_current(core, 0.4, 0.0, vo) for vo in outputs]
    print(f"I_O at V_I = 0: {currents}")
    assert all(current > 0 for current in currents[:-1])
    assert currents[1] > currents[0] and currents[-2] < max(currents)
    assert abs(currents[-1]) < 1e-4 * max(currents)


def test_time_constant_is_resistance_times_capacitance():
    device = schmitt_model.Device(1.5, 1e-13, 2e-10, 1e-3, 6e-3, 0.42e-6, 0.15e-6)
    core = schmitt_model.Core(device, device, TEMP, schmitt_model.FINGERS, 1e-13, 1e-13)
    tau = schmitt_model.time_constant(core, 0.4)
    capacitance = schmitt_model.output_capacitance(core, 0.4)
    print(f"tau {tau:.4e} s, C_O {capacitance:.4e} F")
    assert tau == pytest.approx(schmitt_model.output_resistance(core, 0.4) * capacitance, rel=1e-12)

    # check C_O against its lower bound, the output node's own terms of (10d) on both networks
    own = 2 * (2e-10 * 4 * 0.42e-6 + 0.5 / 1.5 * 4 * 0.42e-6 * 0.15e-6 * 6e-3 + 1e-3 * 1e-13)
    assert own < capacitance < 3 * own


def parameter_file(tmp_path, change=None):
    record = {"slope": 1.5, "specific_current": 6e-14, "overlap": 2.2e-10, "junction": 1.2e-3, "oxide": 5.9e-3,
              "width": 4.2e-7, "length": 1.5e-7}
    corner = {"temp": 25.0, "vdd": 0.5, "nfet_01v8_lvt": dict(record), "pfet_01v8": dict(record)}
    data = {"corners": {"harvester-typ": corner}}
    if change:
        change(data)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return path


def test_parameter_file_is_read(tmp_path):
    found = schmitt_model.read_parameters(parameter_file(tmp_path))
    core = schmitt_model.core_at(found, "harvester-typ")
    print(f"read {core}")
    assert core.n.unit_current == pytest.approx(6e-14 * 0.42 / 0.15)


def test_missing_parameter_file_fails(tmp_path):
    print("no parameter file")
    with pytest.raises(ModelError, match="no such parameter file"):
        schmitt_model.read_parameters(tmp_path / "parameters.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = parameter_file(tmp_path)
    path.write_text(path.read_text()[:60])
    print("parameter file cut short")
    with pytest.raises(ModelError, match="not a readable parameter file"):
        schmitt_model.read_parameters(path)


def drop(field):
    def change(data):
        del data["corners"]["harvester-typ"]["pfet_01v8"][field]
    return change


def put(field, value):
    def change(data):
        data["corners"]["harvester-typ"]["nfet_01v8_lvt"][field] = value
    return change


@pytest.mark.parametrize("change, message", [
    (drop("junction"), "pfet_01v8: missing junction"),
    (put("oxide", -5.9e-3), "oxide must be a positive number"),
    (put("overlap", "2.2e-10"), "overlap must be a positive number"),
    (put("specific_current", True), "specific_current must be a positive number"),
    (put("slope", 0.99), "slope factor of 0.99 is below one"),
    (lambda data: data["corners"]["harvester-typ"].pop("nfet_01v8_lvt"), "no nfet_01v8_lvt"),
    (lambda data: data["corners"]["harvester-typ"].update(temp=None), "temp must be a number"),
    (lambda data: data.update(corners={}), "no corners"),
])
def test_bad_parameter_fails(tmp_path, change, message):
    print(f"parameter file with {message}")
    with pytest.raises(ModelError, match=message):
        schmitt_model.read_parameters(parameter_file(tmp_path, change))


def test_slope_of_exactly_one_is_read(tmp_path):
    print("slope factor of exactly one")
    schmitt_model.read_parameters(parameter_file(tmp_path, put("slope", 1.0)))


def test_unknown_corner_fails(tmp_path):
    found = schmitt_model.read_parameters(parameter_file(tmp_path))
    print("corner that the file does not hold")
    with pytest.raises(ModelError, match="no corner 'harvester-slow'"):
        schmitt_model.core_at(found, "harvester-slow")


@pytest.mark.parametrize("slope", SLOPES)
def test_width_exponent_in_volts_disagrees(slope):
    # the text copy prints the exponent of (20) as V_DDH - V_DD; read in volts rather than in phi_t it
    # leaves the window at 0.19 to 0.34 of the folds
    core = schmitt_model.symmetric(slope, TEMP)
    found = {}
    for vdd in WIDTH_SUPPLIES:
        in_phit = schmitt_model.closed_width(slope, TEMP, vdd)
        in_volts = in_phit / -math.expm1((schmitt_model.closed_onset(slope, TEMP) - vdd) / PHIT) \
            * -math.expm1(schmitt_model.closed_onset(slope, TEMP) - vdd)
        plus, minus = schmitt_model.thresholds(core, vdd)
        found[vdd] = in_volts / (plus - minus)
    print(f"n = {slope}: (20) in volts over the folds: " + ", ".join(f"{v:.2f} V {r:.2f}" for v, r in found.items()))
    assert max(found.values()) < 0.4
