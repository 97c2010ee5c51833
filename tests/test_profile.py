# Characterisation profile
import numpy as np
import pytest

from rugged_swing import profile

VDD = 0.5


def waves(values):
    return {"time": np.arange(len(values), dtype=float), "v(out)": np.asarray(values, dtype=float),
            "i(vdd)": np.zeros(len(values))}


@pytest.mark.parametrize("offset, idle", [(0.0049, 5), (0.0051, 0)])
def test_idle_point_within_one_percent_of_a_rail(offset, idle):
    print(f"a still output {offset:g} V off the rail, against 1% of {VDD} V")
    assert profile.idle_points(waves([VDD - offset] * 5), VDD) == idle
    assert profile.idle_points(waves([offset] * 5), VDD) == idle


def test_points_around_a_move_are_not_idle():
    print("an output that steps from one rail to the other between two samples")
    assert profile.idle_points(waves([0.0, 0.0, 0.0, VDD, VDD, VDD]), VDD) == 4


def test_every_voltage_must_be_idle_in_either_order():
    print("one voltage still and one moving, in both orders")
    moving = np.linspace(0.0, VDD, 5)
    for first, second in ((np.zeros(5), moving), (moving, np.zeros(5))):
        found = {"time": np.arange(5.0), "v(a)": first, "v(b)": second}
        assert profile.idle_points(found, VDD) == 0


def test_waveforms_without_a_voltage_fail():
    with pytest.raises(profile.ProfileError, match="no voltage"):
        profile.idle_points({"time": np.arange(3.0), "i(vdd)": np.zeros(3)}, VDD)


@pytest.mark.parametrize("name, kind", [
    ("sizing_2", "sizing"), ("tables_1", "delay tables"), ("clock0", "delay tables"), ("async81", "delay tables"),
    ("clock_high_3", "constraints"), ("clock_low_1", "constraints"), ("setup_rise_7", "constraints"),
    ("control_low_2", "constraints"), ("probe", "probe"), ("leakage", "leakage"), ("pins", "pins"),
])
def test_kind_of_run(name, kind):
    assert profile.kind_of_run(name) == kind


def test_summary_counts_runs_waveforms_and_log_lines():
    print("two runs with their waveforms and the log lines of a bend and a search")
    runs = [{"name": "tables_1", "kind": "delay tables", "cpu_s": 3.0, "transients": 4},
            {"name": "setup_rise_1", "kind": "constraints", "cpu_s": 1.0, "transients": 2}]
    found = [{"run": "tables_1", "points": 100, "idle": 80}, {"run": "setup_rise_1", "points": 50, "idle": 10}]
    messages = ["cell at corner: 2 input and 1 load points added at bends", "cell at corner: setup_rise found in 7 rounds"]
    result = {"index_transition_s": [1, 2, 3], "index_load_f": [1, 2]}
    summary = profile.summarise("cell", "corner", result, runs, found, messages, 0.5)
    assert summary["cpu_s"] == 4.0
    assert summary["model_loading_cpu_s"] == 1.0
    assert summary["kinds"]["delay tables"]["idle"] == 80
    assert summary["bend_points"] == [3]
    assert summary["search_rounds"] == {"setup_rise": 7}
    assert summary["table"] == [3, 2]
