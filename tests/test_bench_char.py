# Characterisation CPU benchmark
import json

import pytest

from rugged_swing import bench_char


def write(folder, corner, cell, seconds):
    path = folder / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "cpu_s": seconds}))
    return path


def test_table_sums_by_cell_and_corner(tmp_path):
    print("two cells at two corners, and the totals")
    write(tmp_path, "harvester-typ", "cell_a", 10.0)
    write(tmp_path, "harvester-slow", "cell_a", 30.0)
    write(tmp_path, "harvester-typ", "cell_b", 5.0)
    found = bench_char.records(tmp_path)
    assert found == {("cell_a", "harvester-typ"): 10.0, ("cell_a", "harvester-slow"): 30.0,
                     ("cell_b", "harvester-typ"): 5.0}
    lines = bench_char.table("stage", found)
    assert lines[2].split() == ["cell_a", "10.0", "30.0", "-", "40.0"]
    assert lines[-1].split() == ["all", "15.0", "30.0", "0.0", "45.0"]


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_costliest_cell_first_in_both_orders(tmp_path, order):
    print(f"two cells of {order[0]} and {order[1]} CPU-s")
    write(tmp_path, "harvester-typ", "cell_a", order[0])
    write(tmp_path, "harvester-typ", "cell_b", order[1])
    lines = bench_char.table("stage", bench_char.records(tmp_path))
    assert lines[2].split()[0] == ("cell_a" if order[0] > order[1] else "cell_b")


@pytest.mark.parametrize("content, message", [
    ("{", "not valid JSON"),
    ('{"cell": "cell_a"}', "not a CPU time"),
    ('{"cell": "cell_a", "cpu_s": "12"}', "not a CPU time"),
    ('{"cell": "cell_a", "cpu_s": -1}', "not a CPU time"),
    ('{"cell": "other", "cpu_s": 1}', "of cell"),
])
def test_garbled_record_fails(tmp_path, content, message):
    path = tmp_path / "harvester-typ" / "cell_a.json"
    path.parent.mkdir(parents=True)
    path.write_text(content)
    with pytest.raises(bench_char.BenchError, match=message):
        bench_char.records(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(bench_char.BenchError, match="missing"):
        bench_char.records(tmp_path / "none")
    with pytest.raises(bench_char.BenchError, match="no characterisation record"):
        bench_char.records(tmp_path)
    assert bench_char.main(["--char", str(tmp_path / "none"), "--kit-char", str(tmp_path)]) == 1
