import argparse
import importlib.util
import json
import re
import shutil
import sys
from pathlib import Path

TREE = ["signoff/gmc_biquad.toml", "signoff/gmc_biquad.limits.toml", "signoff/crossings.toml",
        "design/gmc_biquad.toml", "rubiq/biquad.py"]
VALUE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S")
NEUTRAL_ROOT = "/project"
README = """Output of ``signoff run signoff/gmc_biquad.toml`` at commit {commit}, cut down by scripts/trim_fixture.py, with
the files of that tree that scripts/datasheet.py reads (signoff, design, rubiq/biquad.py) and its
build/rubiq/prediction.json. Each log keeps only its "name = value" lines, and the folder of the project in each
command is written as /project. The report keeps its spec check. The hold bench keeps only the AC file of its
point at T0 and the tuned codes, and the noise bench its gain.dat.

crossings/ holds the crossing runs of ``signoff sim signoff/crossings.toml tune --samples 0`` and the same for
startup, cut down the same way, at the crossing corners only. No extracted netlist is kept; the tests write one
netlist into both runs where they need them to match.
"""


def load_datasheet(root):
    spec = importlib.util.spec_from_file_location("datasheet", root / "scripts" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def copy_run(source, target, root):
    """A bench run's log, cut to its 'name = value' lines, and its command with the project's root made
    neutral, so the fixture names no machine's folders."""
    target.mkdir(parents=True, exist_ok=True)
    for name in ("command.log", "run.log"):
        log = source / name
        if log.is_file():
            lines = [line for line in log.read_text(errors="replace").splitlines() if VALUE.match(line)]
            (target / name).write_text("\n".join(lines) + "\n")
            command = log.with_name(name + ".cmd").read_text()
            (target / (name + ".cmd")).write_text(command.replace(str(root), NEUTRAL_ROOT))


def trim(build, root, out, crossings, commit):
    datasheet = load_datasheet(root)
    if out.exists():
        shutil.rmtree(out)
    for name in TREE:
        (out / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, out / name)
    (out / "build" / "rubiq").mkdir(parents=True)
    shutil.copy(build / "rubiq" / "prediction.json", out / "build" / "rubiq" / "prediction.json")

    folder = build / "signoff" / "gmc_biquad"
    mine = out / "build" / "signoff" / "gmc_biquad"
    report = json.loads((folder / "report.json").read_text())
    report["checks"] = {"spec": report["checks"]["spec"]}
    report["inputs"] = {}
    (mine / "spec").mkdir(parents=True)
    (mine / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    for name in ("table.md", "values.csv"):
        shutil.copy(folder / "spec" / name, mine / "spec" / name)
    for run in sorted((folder / "spec").glob("*/*")):
        if run.is_dir():
            copy_run(run, mine / "spec" / run.parent.name / run.name, root)
    for run in sorted((folder / "spec" / "boundary").iterdir()):
        shutil.copy(run / "boundary.json", mine / "spec" / "boundary" / run.name / "boundary.json")
    for run in sorted((folder / "spec" / "noise").iterdir()):
        shutil.copy(run / "gain.dat", mine / "spec" / "noise" / run.name / "gain.dat")

    # the hold bench keeps the AC file of its point at T0 and the tuned codes only
    run = datasheet.Run(build, root, "signoff/gmc_biquad.toml", commit)
    _, _, step, floor, _ = datasheet.supplies(run)
    for corner, log in datasheet.hold_logs(run, floor, step).items():
        index, _ = datasheet.hold_points_index(log)
        tuned = (round(log["t0"], 3), int(log["vddc_code"]), int(log["vddq_code"]))
        for key, point in index.items():
            if point == tuned:
                shutil.copy(log["folder"] / f"point{key}.dat", mine / "spec" / "hold" / corner / f"point{key}.dat")

    (out / "README").write_text(README.format(commit=commit))
    for crossing in crossings:
        (out / "crossings" / crossing.name / "spec").mkdir(parents=True)
        shutil.copy(crossing / "spec" / "table.md", out / "crossings" / crossing.name / "spec" / "table.md")
        for run in sorted((crossing / "spec").glob("*/*")):
            if run.is_dir():
                copy_run(run, out / "crossings" / crossing.name / "spec" / run.parent.name / run.name, root)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cut a signoff run down to the datasheet's test fixture.")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--out", type=Path, default=Path("tests/fixtures/datasheet"))
    parser.add_argument("--crossings", type=Path, action="append", default=[])
    parser.add_argument("--commit", required=True, help="the commit that the run was made from")
    args = parser.parse_args(argv)
    trim(args.build.resolve(), args.root.resolve(), args.out, args.crossings, args.commit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
