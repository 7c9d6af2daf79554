import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("stage", ROOT / "scripts" / "stage.py")
stage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage)

BUSY = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass"


@pytest.fixture
def stages(tmp_path, monkeypatch):
    monkeypatch.setattr(stage, "STAGES", tmp_path / "build" / "stages.tsv")
    return tmp_path / "build" / "stages.tsv"


def test_wall_and_cpu_of_a_busy_and_an_idle_stage(stages):
    # against the clock by hand: a busy stage burns its whole wall time, a sleeping one none of it
    assert stage.run("busy", [sys.executable, "-c", BUSY]) == 0
    assert stage.run("idle", [sys.executable, "-c", "import time; time.sleep(0.6)"]) == 0
    (busy, busy_wall, busy_cpu, _), (idle, idle_wall, idle_cpu, _) = stage.read_stages(stages)
    assert (busy, idle) == ("busy", "idle")
    assert busy_cpu == pytest.approx(0.6, abs=0.15) and busy_wall >= busy_cpu - 0.1
    assert idle_wall == pytest.approx(0.6, abs=0.15) and idle_cpu < 0.2


def test_failed_stage_keeps_its_exit_status(stages):
    assert stage.run("broken", [sys.executable, "-c", "raise SystemExit(3)"]) == 3
    assert stage.read_stages(stages)[0][3] == 3
    assert "exit 3" in stage.table(stages, stages.parent / "absent.json", stages.parent / "spec")


def test_garbled_stage_line_is_refused(tmp_path):
    path = tmp_path / "stages.tsv"
    path.write_text("build\t12.0\tmany\t0\n")
    with pytest.raises(ValueError):
        stage.read_stages(path)
    path.write_text("build 12.0 3.0 0\n")
    with pytest.raises(ValueError, match="unreadable"):
        stage.read_stages(path)


def test_bench_cpu_sums_each_bench_over_its_runs(tmp_path):
    for bench, point, cpu in (("startup", "tt", 12.5), ("startup", "tt_sample_1", 14.0), ("hold", "tt", 40.0)):
        folder = tmp_path / bench / point
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"q = 10\ncpu_s = {cpu}\n")
    (tmp_path / "ac" / "tt").mkdir(parents=True)
    (tmp_path / "ac" / "tt" / "command.log").write_text("q = 10\n")
    assert stage.bench_cpu(tmp_path) == {"startup": (26.5, 2), "hold": (40.0, 1)}


def test_table_names_what_it_could_not_read(stages, tmp_path):
    stages.parent.mkdir(parents=True)
    stages.write_text("build\t100.0\t180.0\t0\n")
    text = stage.table(stages, tmp_path / "absent.json", tmp_path / "spec")
    assert "no signoff check times" in text and "printed its CPU time" in text
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"seconds": 161.4}, "faults": {"seconds": 142.8}}}))
    text = stage.table(stages, report, tmp_path / "spec")
    assert "signoff spec" in text and "161" in text and "143" in text
