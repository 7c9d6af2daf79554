import argparse
import json
import subprocess
import sys
from pathlib import Path


def target(text):
    try:
        fc, q = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not fc:q (for example 100e6:10)") from None
    return fc, q


def size(fc, q, fit, jobs, folder, candidates=None, reuse=False):
    name = f"{fc / 1e6:g}MHz_q{q:g}"
    report = folder / f"{name}.json"
    if reuse and report.is_file():
        found = json.loads(report.read_text())
        if found.get("target") == {"fc": fc, "q": q} and found.get("candidates") == candidates:
            return found
    report.unlink(missing_ok=True)
    command = [sys.executable, "-m", "rubiq", "size", "--fc", f"{fc:g}", "--q", f"{q:g}", "--fit", str(fit),
               "--jobs", str(jobs), "--out", str(folder / f"{name}.toml"), "--report", str(report)]
    if candidates is not None:
        command += ["--candidates", str(candidates)]
    with (folder / f"{name}.log").open("w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if not report.is_file():
        raise SystemExit(f"size_targets: rubiq size wrote no report for {name} (exit {result.returncode}, "
                         f"see {folder / (name + '.log')})")
    found = json.loads(report.read_text())
    found["candidates"] = candidates
    report.write_text(json.dumps(found, indent=1) + "\n")
    if (result.returncode == 0) != (found.get("outcome") == "sized"):
        raise SystemExit(f"size_targets: {name} exited {result.returncode} with outcome {found.get('outcome')!r}")
    return found


def line(found):
    fc, q = found["target"]["fc"], found["target"]["q"]
    head = f"{fc / 1e6:7g} MHz  Q {q:4g}  {found['wall_s']:7.1f} s wall  {found['cpu_s']:7.1f} s CPU  "
    if found["outcome"] == "sized":
        return head + f"area {found['area_um2']:.0f} um2"
    return head + f"{found['outcome']}: {found['message']}"


def collect(folder, summary):
    """Every report of the folder in one summary, in order of fc and then Q."""
    if not summary:
        raise SystemExit("size_targets: --collect needs --summary")
    reports = []
    for path in sorted(Path(folder).glob("*.json")):
        try:
            found = json.loads(path.read_text())
            key = (float(found["target"]["fc"]), float(found["target"]["q"]))
        except (OSError, ValueError, KeyError, TypeError):
            raise SystemExit(f"size_targets: {path}: not a report of rubiq size") from None
        if found.get("outcome") not in ("sized", "no size", "refused"):
            raise SystemExit(f"size_targets: {path}: no outcome")
        reports.append((key, found))
    if not reports:
        raise SystemExit(f"size_targets: {folder}: no reports")
    Path(summary).write_text(json.dumps({"generator": "scripts/size_targets.py",
                                         "reports": [found for _, found in sorted(reports, key=lambda r: r[0])]},
                                        indent=1) + "\n")
    for _, found in sorted(reports, key=lambda r: r[0]):
        print(line(found))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size several targets one after another with one shared fit.")
    parser.add_argument("targets", nargs="*", type=target, help="fc:q, for example 100e6:10")
    parser.add_argument("--fit")
    parser.add_argument("--collect", action="store_true",
                        help="size nothing: gather every report already in --out into --summary")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", required=True, help="folder of the sized designs, reports and logs")
    parser.add_argument("--summary", help="every report in one JSON file")
    parser.add_argument("--candidates", type=int, help="judge at most this many candidates of each target")
    parser.add_argument("--reuse", action="store_true",
                        help="take a report already in --out for the same target and count instead of sizing again")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    if args.collect:
        return collect(folder, args.summary)
    if not args.targets or not args.fit:
        parser.error("give --fit and at least one target, or --collect")
    folder.mkdir(parents=True, exist_ok=True)
    reports = []
    for fc, q in args.targets:
        reports.append(size(fc, q, args.fit, args.jobs, folder, args.candidates, args.reuse))
        print(line(reports[-1]), flush=True)
    if args.summary:
        Path(args.summary).write_text(json.dumps({"generator": "scripts/size_targets.py", "reports": reports},
                                                 indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
