import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from rubiq import loop
from rubiq.cbpf3 import cbpf3_corners, load_cbpf3
from rubiq.fit import load_fit
from rubiq.loop import STEP, broken_roles, compare, loop_deck, measured_ratio, return_ratio
from rubiq.model import cm_loop
from rubiq.spice import SimulationError
from rubiq.topology import CBPF3, Topology

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "cbpf3"
FIT = ROOT / "build" / "rubiq" / "fit_cbpf3"
TT = next(corner for corner in cbpf3_corners(ROOT / "signoff" / "cbpf3.limits.toml") if corner.name == "tt")
THREE = Topology(name="three", nodes=("a", "b", "c"), inputs=(), pairs=(), caps=(), nets={"a": "a", "b": "b", "c": "c"})


def point(coupling, g_cm):
    return SimpleNamespace(topology=THREE, cm_coupling=coupling, g_cm=g_cm)


# RETURN RATIO BY HAND

# common-mode conductance of each node, and the gm from each other node into it
G_CM = [2.0, 4.0, 5.0]
COUPLING = [[0.0, 1.0, 0.5], [2.0, 0.0, 1.0], [1.5, 2.0, 0.0]]


def test_ratio_of_three_nodes_by_hand():
    # loop entries -coupling / G_cm: a = L_ab, e = L_ac, b = L_ba, f = L_ca, c = L_bc, d = L_cb, and broken at a
    # the ratio is (a (b + c f) + e (d b + f)) / (1 - c d)
    a, e, b, f, c, d = -0.5, -0.25, -0.5, -0.3, -0.25, -0.4
    hand = (a * (b + c * f) + e * (d * b + f)) / (1 - c * d)
    assert hand == pytest.approx(0.2375 / 0.9, rel=1e-12)
    assert return_ratio(point(COUPLING, G_CM), "a") == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("node", ["a", "b", "c"])
def test_ratio_from_the_loop_determinant(node):
    # det(I - L) = det(I - L_oo) (1 - ratio) for the loop broken at the node
    matrix = np.array(cm_loop(COUPLING, G_CM))
    k = THREE.index(node)
    others = [j for j in range(3) if j != k]
    hand = 1 - np.linalg.det(np.eye(3) - matrix) / np.linalg.det(np.eye(2) - matrix[np.ix_(others, others)])
    assert return_ratio(point(COUPLING, G_CM), node) == pytest.approx(hand, rel=1e-12)


def test_ratio_reaches_1_with_the_radius():
    # a chain a - b - c: broken at a the ratio is L_ab L_ba / (1 - L_bc L_cb), at b it is L_ab L_ba + L_bc L_cb,
    # and the radius is the root of that sum, so all three reach 1 together
    g_cm = [1.0, 1.0, 1.0]
    coupling = [[0.0, 0.6, 0.0], [0.6, 0.0, 0.8], [0.0, 0.8, 0.0]]
    chain = point(coupling, g_cm)
    assert return_ratio(chain, "a") == pytest.approx(0.36 / (1 - 0.64), rel=1e-12)
    assert return_ratio(chain, "b") == pytest.approx(1.0, rel=1e-12)
    assert max(abs(np.linalg.eigvals(np.array(cm_loop(coupling, g_cm))))) == pytest.approx(1.0, rel=1e-12)
    half = point([[0.5 * value for value in row] for row in coupling], g_cm)
    assert return_ratio(half, "b") == pytest.approx(0.25, rel=1e-12)


@pytest.mark.parametrize("node", ["a", "b", "c"])
@pytest.mark.parametrize("into", [True, False])
def test_ratio_without_the_node_couplings(node, into):
    k = THREE.index(node)
    coupling = [[0.0 if (i == k if into else j == k) else value for j, value in enumerate(row)]
                for i, row in enumerate(COUPLING)]
    assert return_ratio(point(coupling, G_CM), node) == 0.0


def test_broken_roles():
    assert broken_roles(CBPF3, "i1") == ["g1_i12", "g2_i1q"]
    assert broken_roles(CBPF3, "q2") == ["g1_q21", "g1_q23", "g2_q2i"]


def test_broken_pairs_read_the_step(tmp_path):
    design = load_cbpf3(ROOT / "design" / "cbpf3.toml")
    deck = loop_deck(design, TT, {"vddc": 1.018, "vddq": 1.03}, 0.41, "i1").splitlines()
    assert "xb_g1_i12 t_i1p t_i1n b_i2n b_i2p vddc vss block_g1_i12" in deck
    assert "xb_g2_i1q t_i1p t_i1n b_q1n b_q1p vddc vss block_g2_i1q" in deck
    assert "xa_g1_i12 a_i1p a_i1n a_i2n a_i2p vddc vss block_g1_i12" in deck
    assert "xb_cm_i1 b_i1p b_i1n b_i1p b_i1n vddc vss block_cm_i1" in deck


# LOG OF THE BROKEN LOOP

def measured_from(monkeypatch, tmp_path, case):
    design = load_cbpf3(ROOT / "design" / "cbpf3.toml")
    text = (CASES / case).read_text()
    monkeypatch.setattr(loop, "run_ngspice", lambda deck, folder, name, kit=None: text)
    return measured_ratio(design, TT, {"vddc": 1.018, "vddq": 0.0}, 0.41, "i1", tmp_path)


def test_log_read(monkeypatch, tmp_path):
    assert measured_from(monkeypatch, tmp_path, "loop_log_good.txt") == pytest.approx(
        (0.385871 - 0.38541) / (2 * STEP), rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("loop_log_none.txt", "no 'loop up' and 'loop down' lines"),
    ("loop_log_no_down.txt", "no 'loop up' and 'loop down' lines"),
    ("loop_log_garbled.txt", "unreadable line: loop down 0.3854l"),
    ("loop_log_nan.txt", "unreadable line: loop up nan"),
    ("loop_log_twice.txt", "two 'up' lines"),
])
def test_log_refused(monkeypatch, tmp_path, case, message):
    with pytest.raises(SimulationError, match=message):
        measured_from(monkeypatch, tmp_path, case)


# AGAINST NGSPICE

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    assert (FIT / "tt.json").is_file(), "run make all before the tests"
    fit = load_fit(FIT / "tt.json", TT)
    design = load_cbpf3(ROOT / "design" / "cbpf3.toml")
    folder = tmp_path_factory.mktemp("loop")
    return {vddq: compare(fit, design, TT, {"vddc": 1.018, "vddq": vddq}, "i1", folder / f"vddq_{vddq:g}")
            for vddq in (1.03, 0.0)}


@pytest.mark.parametrize("vddq", [1.03, 0.0])
def test_tool_against_ngspice(measured, vddq):
    found = measured[vddq]
    assert math.isfinite(found["ngspice"]) and found["ngspice"] > 0
    assert found["tool"] == pytest.approx(found["ngspice"], rel=0.02)


def test_ratio_grows_as_vddq_falls(measured):
    tuned, floor = measured[1.03], measured[0.0]
    assert floor["radius"] < 1
    assert floor["tool"] > tuned["tool"]
    assert floor["ngspice"] > tuned["ngspice"]
