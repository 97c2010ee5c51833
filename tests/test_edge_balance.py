# Edge-balance bench
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import edge_balance  # noqa: E402

from rugged_swing import spice  # noqa: E402

GOOD = {
    "pre_rise_delay": 1e-7, "pre_fall_delay": 1e-7, "pre_rise_transition": 9e-8, "pre_fall_transition": 4e-8,
    "rise_delay": 1e-7, "fall_delay": 9.8e-8, "rise_transition": 9.6e-8, "fall_transition": 4.3e-8,
    "input_rise": 9.5e-8, "input_fall": 4.3e-8, "low_level": 0.0, "high_level": 0.5,
}


def planted(monkeypatch, values, drop=None, garble=None):
    """Make the bench read the given figures instead of running ngspice."""
    lines = []
    for name, value in values.items():
        if name == drop:
            continue
        lines.append(f"{name} = {'1.2.3e-9' if name == garble else f'{value:.6e}'}")
    monkeypatch.setattr(spice, "run", lambda *arguments: "\n".join(lines) + "\n")


def measure():
    cell = edge_balance.CELLS["hvt_inv_6_1"]
    return edge_balance.measure(cell, spice.corner("harvester-typ"), "unused", 1e-16)


def test_ratio_is_rise_over_fall(monkeypatch):
    planted(monkeypatch, GOOD)
    assert measure()["rise_fall_ratio"] == pytest.approx(9.6e-8 / 4.3e-8)
    planted(monkeypatch, dict(GOOD, rise_transition=4.3e-8, fall_transition=9.6e-8))
    assert measure()["rise_fall_ratio"] == pytest.approx(4.3e-8 / 9.6e-8)


@pytest.mark.parametrize("level, value, fails", [
    ("low_level", 0.0499, False), ("low_level", 0.0501, True),
    ("high_level", 0.4501, False), ("high_level", 0.4499, True),
])
def test_settled_levels_at_ten_percent_of_the_rails(monkeypatch, level, value, fails):
    planted(monkeypatch, dict(GOOD, **{level: value}))
    if fails:
        with pytest.raises(edge_balance.BenchError, match="within 10% of the rails"):
            measure()
    else:
        measure()


def test_non_positive_transition_fails(monkeypatch):
    planted(monkeypatch, dict(GOOD, fall_transition=-1e-9))
    with pytest.raises(edge_balance.BenchError, match="fall_transition"):
        measure()


def test_missing_figure_fails(monkeypatch):
    planted(monkeypatch, GOOD, drop="rise_delay")
    with pytest.raises(spice.SpiceError, match="rise_delay"):
        measure()


def test_garbled_figure_fails(monkeypatch):
    planted(monkeypatch, GOOD, garble="fall_delay")
    with pytest.raises(spice.SpiceError, match="fall_delay"):
        measure()


@pytest.mark.sim
def test_rulv_inverter_edges_follow_the_unit_currents(tmp_path):
    # the rise/fall transition ratio of a 1:1 inverter is about the N/P unit current ratio
    hand = {"harvester-typ": 47.3 / 19.8, "harvester-slow": 0.543 / 1.26}
    cell = edge_balance.CELLS["rulv_inv_1"]
    for name, expected in hand.items():
        result = edge_balance.measure(cell, spice.corner(name), tmp_path / name, 1e-16)
        print(f"rulv_inv_1 at {name}: rise/fall {result['rise_fall_ratio']:.3f}, unit currents give {expected:.3f}")
        assert result["rise_fall_ratio"] == pytest.approx(expected, rel=0.2)
