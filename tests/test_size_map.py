import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


size_targets = script("size_targets")
plot_size_map = script("plot_size_map")


def report(fc, q, outcome="sized", area=2823.4, failures=None, message=""):
    found = {"target": {"fc": fc, "q": q}, "outcome": outcome, "wall_s": 10.0, "cpu_s": 18.0, "candidates": 400}
    if outcome == "sized":
        found["area_um2"] = area
    else:
        found.update(message=message, failures=failures or {})
    return found


@pytest.mark.parametrize("names", [("a", "b", "c"), ("c", "b", "a")])
def test_collect_orders_reports_by_fc_then_q(tmp_path, names):
    targets = {"a": (200e6, 5.0), "b": (50e6, 20.0), "c": (50e6, 10.0)}
    for name in names:
        (tmp_path / f"{name}.json").write_text(json.dumps(report(*targets[name])))
    summary = tmp_path / "map.json"
    assert size_targets.main(["--collect", "--out", str(tmp_path), "--summary", str(summary)]) == 0
    found = [(r["target"]["fc"], r["target"]["q"]) for r in json.loads(summary.read_text())["reports"]]
    assert found == [(50e6, 10.0), (50e6, 20.0), (200e6, 5.0)]


@pytest.mark.parametrize("text", ["{", '{"target": {"fc": 1e8}}', '{"target": {"fc": 1e8, "q": 10}, "outcome": "maybe"}'])
def test_collect_refuses_a_garbled_report(tmp_path, text):
    (tmp_path / "bad.json").write_text(text)
    with pytest.raises(SystemExit, match="bad.json"):
        size_targets.main(["--collect", "--out", str(tmp_path), "--summary", str(tmp_path / "map.json")])


def test_collect_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no reports"):
        size_targets.main(["--collect", "--out", str(tmp_path), "--summary", str(tmp_path / "map.json")])


@pytest.mark.parametrize("order", [1, -1])
def test_map_names_the_rule_most_candidates_failed(order):
    failures = dict(list({"power": {"candidates": 399}, "gain": {"candidates": 346}}.items())[::order])
    assert plot_size_map.first_rule(report(1e8, 20.0, "no size", failures=failures)) == "power"


def test_map_names_the_rule_of_a_refused_target():
    refused = report(5e9, 10.0, "refused", message="no size meets rule fc_window: at ss_cold the fastest ...")
    assert plot_size_map.first_rule(refused) == "fc_window"


@pytest.mark.parametrize("area", [None, 0.0, -5.0])
def test_map_refuses_a_sized_target_without_an_area(tmp_path, area):
    found = report(1e8, 10.0)
    found["area_um2"] = area
    path = tmp_path / "map.json"
    path.write_text(json.dumps({"reports": [found]}))
    with pytest.raises(SystemExit, match="no positive area"):
        plot_size_map.read(path)


def test_map_is_drawn(tmp_path):
    path = tmp_path / "map.json"
    path.write_text(json.dumps({"reports": [report(1e8, 10.0), report(5e7, 10.0, area=3000.0),
                                            report(1e8, 20.0, "no size", failures={"power": {"candidates": 3}})]}))
    out = tmp_path / "map.png"
    assert plot_size_map.main([str(path), "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
