# Hysteresis bench against a triangle transient
import pathlib

import pytest

from rugged_swing import hysteresis_bench, spice, triangle

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "rulv_stinv_1.spice"
DECK = ROOT / "benches" / "hysteresis_stinv_1.sp"
CORNERS = ("harvester-typ", "harvester-slow", "harvester-fast")
COMPARED = ("vth_plus_pct", "vth_minus_pct", "width_pct")

# each figure of the triangle must lie within this share of the bench's own
AGREEMENT = 0.10

def bench_figures(corner, folder):
    # run in ngspice's standard mode, which [spice] init also sets for the sign-off
    return hysteresis_bench.measure(NETLIST, DECK, corner, folder)


def disagreements(bench, second):
    return [f"{name}: bench {bench[name]:.2f}, triangle {second[name]:.2f}" for name in COMPARED
            if abs(second[name] - bench[name]) > AGREEMENT * abs(bench[name])]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Bench and triangle runs, each made once per corner and kept for the module."""
    done = {}

    def run(kind, name):
        if (kind, name) not in done:
            assert NETLIST.is_file(), f"{NETLIST} is missing: make extract writes it once the layout of rulv_stinv_1 lands"
            corner = spice.corner(name)
            folder = tmp_path_factory.mktemp(name)
            print(f"{kind} of {NETLIST.name} at {name} in {folder}", flush=True)
            if kind == "bench":
                done[kind, name] = bench_figures(corner, folder / "bench")
            else:
                done[kind, name] = triangle.measure(NETLIST, corner, folder / "triangle")
        return done[kind, name]

    return run


def test_a_vanished_width_disagrees():
    # a bench that lost its hysteresis reads one threshold twice
    second = {"vth_plus_pct": 67.3, "vth_minus_pct": 46.8, "width_pct": 20.5}
    bench = {"vth_plus_pct": 46.9, "vth_minus_pct": 46.9, "width_pct": 0.0}
    print(f"bench {bench}, triangle {second}")
    assert [line.split(":")[0] for line in disagreements(bench, second)] == ["vth_plus_pct", "width_pct"]
    assert not disagreements(second, dict(second, width_pct=second["width_pct"] * 1.09))


@pytest.mark.sim
@pytest.mark.parametrize("corner_name", CORNERS)
def test_bench_agrees_with_the_triangle(runs, corner_name):
    bench = runs("bench", corner_name)
    second = runs("triangle", corner_name)
    for name in COMPARED:
        print(f"{corner_name} {name}: bench {bench[name]:.3f}, triangle {second[name]:.3f}")
    assert not disagreements(bench, second)


@pytest.mark.sim
def test_triangle_reads_each_threshold_from_its_own_edge(runs):
    second = runs("triangle", "harvester-typ")
    print(f"triangle at harvester-typ: V_TH+ {second['vth_plus_pct']:.2f}%, V_TH- {second['vth_minus_pct']:.2f}% of VDD")
    assert second["vth_plus_pct"] - second["vth_minus_pct"] > 10

    # swap the edges, which must break the agreement on both thresholds
    swapped = dict(second, vth_plus_pct=second["vth_minus_pct"], vth_minus_pct=second["vth_plus_pct"],
                   width_pct=-second["width_pct"])
    found = [line.split(":")[0] for line in disagreements(second, swapped)]
    print(f"swapped edges disagree on {found}")
    assert found == list(COMPARED)


def test_compose_sets_the_corner_supply_after_the_deck_default():
    corner = spice.corner("harvester-slow")
    text = hysteresis_bench.compose("* cell", corner, DECK)
    lines = text.splitlines()
    print(f"{len(lines)} lines composed at {corner.name}")
    assert lines.index(".param vdd=0.4") > lines.index(".param vdd=0.5")
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_missing_netlist_and_empty_deck_fail(tmp_path):
    corner = spice.corner("harvester-typ")
    with pytest.raises(hysteresis_bench.BenchError, match="no such netlist"):
        hysteresis_bench.measure(tmp_path / "none.spice", DECK, corner, tmp_path)
    empty = tmp_path / "empty.sp"
    empty.write_text("")
    with pytest.raises(hysteresis_bench.BenchError, match="empty deck"):
        hysteresis_bench.compose("* cell", corner, empty)
