import argparse
import json
import sys
from pathlib import Path


def read(path):
    try:
        data = json.loads(Path(path).read_text())
        reports = data["reports"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"plot_size_map: {path}: cannot read the reports ({error})") from None
    points = []
    for report in reports:
        try:
            fc, q, outcome = report["target"]["fc"], report["target"]["q"], report["outcome"]
            area = report["area_um2"] if outcome == "sized" else None
        except (KeyError, TypeError):
            raise SystemExit(f"plot_size_map: {path}: a report lacks its target, outcome or area") from None
        if outcome == "sized" and not (isinstance(area, (int, float)) and area > 0):
            raise SystemExit(f"plot_size_map: {path}: {fc:g} Hz Q {q:g} has no positive area")
        points.append((fc, q, outcome, area, first_rule(report)))
    if not points:
        raise SystemExit(f"plot_size_map: {path}: no reports")
    return points


def first_rule(report):
    """The rule that stopped a target: the one that most candidates failed, or the one the screen named."""
    failures = report.get("failures") or {}
    if failures:
        return max(sorted(failures), key=lambda rule: failures[rule]["candidates"])
    message = report.get("message", "")
    return message.split("rule ", 1)[1].split(":")[0].split()[0] if "rule " in message else report["outcome"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Area against fc for each target Q, from scripts/size_targets.py.")
    parser.add_argument("summary")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    points = read(args.summary)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    sized = [p for p in points if p[2] == "sized"]
    ceiling = max([p[3] for p in sized] or [1000.0]) * 1.3
    for q in sorted({p[1] for p in points}):
        mine = sorted(p for p in sized if p[1] == q)
        if mine:
            axes.plot([p[0] / 1e6 for p in mine], [p[3] for p in mine], marker="o", label=f"Q {q:g}")
    highest = max(p[0] for p in points)
    for fc, q, outcome, _, rule in points:
        if outcome != "sized":
            # labels of the highest fc run leftwards, to stay inside the axes
            right = fc == highest
            axes.plot([fc / 1e6], [ceiling], marker="x", color="black")
            axes.annotate(f"Q {q:g}: {rule}", (fc / 1e6, ceiling), textcoords="offset points",
                          xytext=(-4 if right else 4, -12 - 10 * q / 5), ha="right" if right else "left", fontsize=7)
    axes.set_xscale("log")
    axes.set_xlabel("target fc, MHz")
    axes.set_ylabel("least laid-out area, um2")
    axes.set_title("Sized targets; x marks a target with no size, with the rule that stopped it", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100, metadata={"Software": None})
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
