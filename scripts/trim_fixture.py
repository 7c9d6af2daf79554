import argparse
import hashlib
import json
import os
import re
import shutil
import sys
from pathlib import Path

from rubiq import datasheet

CONFIG = "signoff/gmc_biquad.toml"
TREE = [CONFIG, "signoff/gmc_biquad.limits.toml", "signoff/crossings.toml", "design/gmc_biquad.toml"]
NETLIST = "build/netlist/gmc_biquad.spice"
VALUE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S")
MACHINE_PATH = re.compile(r"(?<![\w$.])/(?:work|tmp|root|opt|home|usr|project)\b")
README = """Output of ``signoff run signoff/gmc_biquad.toml`` at commit {commit}, cut down by scripts/trim_fixture.py for
the tests of ``rubiq datasheet``. It holds only what the run wrote or read, and names no folder of the machine it
ran on.

We keep these parts of the run:

- build/signoff/gmc_biquad/report.json with its verdict, figures and spec check. Of the sha256 of the run's
  inputs it keeps only that of {netlist}, the one input file kept here.
- build/signoff/gmc_biquad/spec/values.csv as written.
- Each bench run's log, cut to its "name = value" lines, and its command without the ``cd`` into the project's
  folder. The boundary bench keeps its boundary.json and the noise bench its gain.dat. The hold bench keeps only
  the AC file of its point at T0 and the tuned codes.
- {netlist}, the netlist that the run compared the layout against, as built.
- build/rubiq/prediction.json as built.

design/gmc_biquad.toml and the files under signoff/ are copies of the tree's own files that the run used. The
generator reads the target, the sizes and the temperature law from the design file, and the corners and rows from
the signoff configuration.

crossings/ holds the crossing runs of ``signoff sim signoff/crossings.toml tune --samples 0`` and the same for
startup, cut down the same way, at the crossing corners only, with their table.md. No extracted netlist is kept,
so the tests write one netlist into both runs where they need them to match.
"""


def command_text(text):
    """A bench command without the cd into the project's folder, with the PDK root written as $PDK_ROOT."""
    text = re.sub(r"^cd \S+ && ", "", text)
    return text.replace(os.environ.get("PDK_ROOT", "/opt/pdk"), "$PDK_ROOT")


def copy_run(source, target):
    target.mkdir(parents=True, exist_ok=True)
    for name in ("command.log", "run.log"):
        log = source / name
        if log.is_file():
            lines = [line for line in log.read_text(errors="replace").splitlines() if VALUE.match(line)]
            (target / name).write_text("\n".join(lines) + "\n")
            command = log.with_name(name + ".cmd").read_text()
            (target / (name + ".cmd")).write_text(command_text(command))


def trim(build, root, out, crossings, commit):
    if out.exists():
        shutil.rmtree(out)
    for name in TREE:
        (out / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, out / name)
    for name in ("build/rubiq/prediction.json", NETLIST):
        (out / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(build / Path(name).relative_to("build"), out / name)

    # REPORT
    folder = build / "signoff" / "gmc_biquad"
    mine = out / "build" / "signoff" / "gmc_biquad"
    report = json.loads((folder / "report.json").read_text())
    report["checks"] = {"spec": report["checks"]["spec"]}
    digest = hashlib.sha256((out / NETLIST).read_bytes()).hexdigest()
    if report["inputs"].get(NETLIST) != digest:
        raise SystemExit(f"{build / Path(NETLIST).relative_to('build')}: not the netlist that the run recorded")
    report["inputs"] = {NETLIST: digest}
    (mine / "spec").mkdir(parents=True)
    (mine / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    shutil.copy(folder / "spec" / "values.csv", mine / "spec" / "values.csv")

    # BENCH RUNS
    for run in sorted((folder / "spec").glob("*/*")):
        if run.is_dir():
            copy_run(run, mine / "spec" / run.parent.name / run.name)
    for run in sorted((folder / "spec" / "boundary").iterdir()):
        shutil.copy(run / "boundary.json", mine / "spec" / "boundary" / run.name / "boundary.json")
    for run in sorted((folder / "spec" / "noise").iterdir()):
        shutil.copy(run / "gain.dat", mine / "spec" / "noise" / run.name / "gain.dat")

    # the hold bench keeps the AC file of its point at T0 and the tuned codes only
    run = datasheet.Run(build, root, CONFIG, commit)
    for corner, log in datasheet.hold_logs(run).items():
        index, _ = datasheet.hold_points_index(log)
        tuned = (round(log["t0"], 3), log["vddc_code"], log["vddq_code"])
        for key, point in index.items():
            if point == tuned:
                shutil.copy(log["folder"] / f"point{key}.dat", mine / "spec" / "hold" / corner / f"point{key}.dat")

    # CROSSINGS
    for crossing in crossings:
        (out / "crossings" / crossing.name / "spec").mkdir(parents=True)
        shutil.copy(crossing / "spec" / "table.md", out / "crossings" / crossing.name / "spec" / "table.md")
        for run in sorted((crossing / "spec").glob("*/*")):
            if run.is_dir():
                copy_run(run, out / "crossings" / crossing.name / "spec" / run.parent.name / run.name)

    (out / "README").write_text(README.format(commit=commit, netlist=NETLIST))

    # the fixture must read as a whole run and name no machine's folder
    datasheet.Run(out / "build", out, CONFIG, commit)
    for path in sorted(out.rglob("*")):
        if path.is_file() and MACHINE_PATH.search(path.read_text(errors="replace")):
            raise SystemExit(f"{path}: names a folder of the machine")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cut a signoff run down to the datasheet's test fixture.")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--out", type=Path, default=Path("tests/fixtures/datasheet"))
    parser.add_argument("--crossings", type=Path, action="append", default=[])
    parser.add_argument("--commit", required=True, help="the commit that the run was made from")
    args = parser.parse_args(argv)
    try:
        trim(args.build.resolve(), args.root.resolve(), args.out, args.crossings, args.commit)
    except datasheet.DatasheetError as error:
        print(f"trim_fixture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
