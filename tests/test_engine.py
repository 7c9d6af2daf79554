import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from rubiq.corners import find_corner
from rubiq.design import load_biquad
from rubiq.fit import load_fit
from rubiq.model import biquad_point, cm_radius, ideal_point, node_point
from rubiq.topology import CBPF3, GMC_BIQUAD, Pair, Topology, TopologyError

ROOT = Path(__file__).parent.parent
REFERENCE = ROOT / "tests" / "cases" / "engine" / "prediction_d495c04.json"
TOLERANCE = 1e-6


def _differences(a, b, path=""):
    """Every place where two predictions differ: a key, a length, a text or a number beyond TOLERANCE."""
    if isinstance(a, dict) and isinstance(b, dict):
        if set(a) != set(b):
            return [f"{path}: keys {sorted(set(a) ^ set(b))}"]
        return [d for key in a for d in _differences(a[key], b[key], f"{path}/{key}")]
    if isinstance(a, list) and isinstance(b, list):
        if len(a) != len(b):
            return [f"{path}: {len(a)} against {len(b)} items"]
        return [d for k, (x, y) in enumerate(zip(a, b)) for d in _differences(x, y, f"{path}[{k}]")]
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) and not isinstance(a, bool):
        scale = max(abs(a), abs(b))
        if not (math.isfinite(a) and math.isfinite(b)) or (scale > 0 and abs(a - b) / scale > TOLERANCE):
            return [f"{path}: {a!r} against {b!r}"]
        return []
    return [] if a == b else [f"{path}: {a!r} against {b!r}"]


# BIQUAD UNCHANGED

def test_biquad_prediction_unchanged(tmp_path):
    out = tmp_path / "prediction.json"
    run = subprocess.run([sys.executable, "-m", "rubiq", "predict", "--out", str(out)], cwd=ROOT, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr
    assert _differences(json.loads(REFERENCE.read_text()), json.loads(out.read_text())) == []


def test_differences_catch_a_small_move_and_a_missing_key():
    reference = json.loads(REFERENCE.read_text())
    moved = json.loads(REFERENCE.read_text())
    corner = next(iter(moved["corners"]))
    moved["corners"][corner]["fc"] *= 1 + 2 * TOLERANCE
    assert len(_differences(reference, moved)) == 1
    moved["corners"][corner]["fc"] = reference["corners"][corner]["fc"] * (1 + 0.5 * TOLERANCE)
    assert _differences(reference, moved) == []
    del moved["corners"][corner]["fc"]
    assert _differences(reference, moved)
    assert _differences({"a": [1.0]}, {"a": [1.0, 2.0]})
    assert _differences({"a": 1.0}, {"a": math.nan})


def test_biquad_pairs_drawn_as_before():
    from rubiq.biquad import PAIRS

    assert PAIRS == {
        "gm1": ("vddc", "inp", "inn", "out1p", "out1n"),
        "gm3": ("vddc", "out1p", "out1n", "out2n", "out2p"),
        "gm4": ("vddc", "out2p", "out2n", "out1p", "out1n"),
        "cm1": ("vddc", "out1p", "out1n", "out1p", "out1n"),
        "cm2": ("vddc", "out2p", "out2n", "out2p", "out2n"),
        "gen1": ("vddq", "out1n", "out1p", "out1p", "out1n"),
        "gen2": ("vddq", "out2n", "out2p", "out2p", "out2n"),
    }


# COMMON-MODE LOOP

def test_biquad_radius_squared_is_the_loop_gain():
    corner = find_corner("tt")
    fit = load_fit(ROOT / "build" / "rubiq" / "fit" / "tt.json", corner)
    design = load_biquad(ROOT / "design" / "gmc_biquad.toml")
    point = biquad_point(fit, design, 1.05, 1.1)
    loop = point.gm3 * point.gm4 / (point.g_cm[0] * point.g_cm[1])
    assert 0.05 < loop < 1
    assert point.cm_radius ** 2 == pytest.approx(loop, rel=1e-12)
    assert point.a_cm == pytest.approx(loop, rel=1e-12)
    general = node_point(fit, design, {"vddc": 1.05, "vddq": 1.1})
    assert general.cm_radius == pytest.approx(math.sqrt(loop), rel=1e-12)


def test_cbpf3_radius_of_the_plan():
    # every node alike: the radius is (g2 + sqrt(2) g1) / G_cm
    g1, g2, held = 4.4e-6, 25.9e-6, 63e-6
    gm = {"gin": 1e-5, "g1": g1, "g2_1": g2, "g2_2": g2, "g2_3": g2, "cm1": held, "cm2": held, "cm3": held,
          "gen1": 0.0, "gen2": 0.0, "gen3": 0.0}
    point = ideal_point(CBPF3, gm, 2e-12)
    assert point.cm_radius == pytest.approx((g2 + math.sqrt(2) * g1) / held, rel=1e-9)


def test_radius_takes_the_greater_node_in_either_order():
    coupling = [[0.0, 1.0], [1.0, 0.0]]
    assert cm_radius(coupling, [1.0, 4.0]) == pytest.approx(0.5)
    assert cm_radius(coupling, [4.0, 1.0]) == pytest.approx(0.5)
    assert cm_radius([[0.0, 1.0], [3.0, 0.0]], [2.0, 2.0]) == pytest.approx(math.sqrt(3) / 2)


def test_radius_of_a_node_without_conductance_is_unbounded():
    assert cm_radius([[0.0, 1.0], [1.0, 0.0]], [0.0, 1.0]) == math.inf


# TOPOLOGY LIST

def test_topology_refuses_unknown_nodes_and_bad_pairs():
    good = dict(name="t", nodes=("1",), inputs=("in",), caps=(("c", "1"),), nets={"in": "in", "1": "x"})
    Topology(pairs=(Pair("a", "signal", "in", "1", 1, "vddc"),), **good)
    for pair in (Pair("a", "signal", "in", "2", 1, "vddc"), Pair("a", "signal", "nokit", "1", 1, "vddc"),
                 Pair("a", "signal", "in", "1", 2, "vddc"), Pair("a", "cm", "in", "1", 1, "vddc"),
                 Pair("a", "other", "1", "1", 1, "vddc")):
        with pytest.raises(TopologyError):
            Topology(pairs=(pair,), **good)
    with pytest.raises(TopologyError):
        Topology(pairs=(Pair("a", "signal", "in", "1", 1, "vddc"), Pair("a", "cm", "1", "1", 1, "vddc")), **good)
    with pytest.raises(TopologyError):
        Topology(pairs=(), **{**good, "caps": (("c", "2"),)})


def test_cbpf3_list():
    assert CBPF3.nodes == ("i1", "i2", "i3", "q1", "q2", "q3")
    assert len(CBPF3.pairs) == 2 * 5 + 6 + 12
    assert {p.supply for p in CBPF3.pairs if p.kind == "gen"} == {"vddq"}
    assert {p.supply for p in CBPF3.pairs if p.kind != "gen"} == {"vddc"}
    assert len(CBPF3.caps) == 6 and GMC_BIQUAD.caps == (("cf1", "1"), ("cf2", "2"))
    # each frequency shift one way with the opposite sign of the other way
    for k in (1, 2, 3):
        assert CBPF3.pair(f"g2_q{k}i").sign == -CBPF3.pair(f"g2_i{k}q").sign
