import argparse
import json
import resource
import subprocess
import sys
import time
from pathlib import Path

STAGES = Path("build/stages.tsv")


def run(name, command):
    """Run one stage and add its wall and CPU seconds, children included, to the stage file."""
    def cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    start, used = time.monotonic(), cpu()
    status = subprocess.call(command)
    STAGES.parent.mkdir(parents=True, exist_ok=True)
    with STAGES.open("a") as out:
        out.write(f"{name}\t{time.monotonic() - start:.1f}\t{cpu() - used:.1f}\t{status}\n")
    return status


def read_stages(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split("\t")
        if len(words) != 4:
            raise ValueError(f"{path}: unreadable line {line!r}")
        rows.append((words[0], float(words[1]), float(words[2]), int(words[3])))
    return rows


def bench_cpu(spec_dir):
    """CPU seconds that each bench's command printed as cpu_s, summed over its runs, and the count of runs."""
    found = {}
    for log in sorted(Path(spec_dir).glob("*/*/command.log")):
        bench = log.parent.parent.name
        values = [line.split("=", 1)[1] for line in log.read_text().splitlines() if line.startswith("cpu_s =")]
        if values:
            total, count = found.get(bench, (0.0, 0))
            found[bench] = (total + float(values[-1]), count + 1)
    return found


def table(stages_path, report_path, spec_dir):
    lines = ["stage                      wall s    CPU s"]
    for name, wall, cpu, status in read_stages(stages_path):
        lines.append(f"{name:<24} {wall:8.0f} {cpu:8.0f}" + ("" if status == 0 else f"   exit {status}"))
    if Path(report_path).is_file():
        report = json.loads(Path(report_path).read_text())
        for name, check in report.get("checks", {}).items():
            lines.append(f"  signoff {name:<15} {check.get('seconds', 0):8.0f}")
    else:
        lines.append(f"  no {report_path}, so no signoff check times")
    benches = bench_cpu(spec_dir)
    for bench, (cpu, count) in sorted(benches.items()):
        lines.append(f"  bench {bench:<17} {'':8} {cpu:8.0f}   {count} runs")
    if not benches:
        lines.append(f"  no bench under {spec_dir} printed its CPU time")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wall and CPU time of the stages of a CI run.")
    parts = parser.add_subparsers(dest="action", required=True)
    one = parts.add_parser("run", help="run a command as a stage")
    one.add_argument("name")
    one.add_argument("command", nargs=argparse.REMAINDER)
    parts.add_parser("table", help="print the stages, the signoff checks and the benches")
    args = parser.parse_args(argv)
    if args.action == "run":
        command = args.command[1:] if args.command[:1] == ["--"] else args.command
        if not command:
            parser.error("no command to run")
        return run(args.name, command)
    print(table(STAGES, "build/signoff/gmc_biquad/report.json", "build/signoff/gmc_biquad/spec"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
