"""Stability boundaries of the tool against ngspice at one corner, drawn from a boundary bench result."""
import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rubiq.design import load_biquad  # noqa: E402
from rubiq.fit import load_fit  # noqa: E402
from rubiq.model import nauta_boundary, unit_of  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("result", help="boundary.json written by rubiq boundary")
    parser.add_argument("--fit", default="build/rubiq/fit")
    parser.add_argument("--design", default="design/gmc_biquad.toml")
    parser.add_argument("--out", default="doc/boundary_tt.png")
    args = parser.parse_args()

    result = json.loads(Path(args.result).read_text())
    design = load_biquad(args.design)
    fit = load_fit(Path(args.fit) / f"{result['corner']}.json")
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4.2))

    # lone transconductor: boundary GEN count against CM count
    counts = [1 + 0.1 * k for k in range(51)]
    tool = [nauta_boundary(fit, result["n_core"], n, result["vdd"], unit_of(design, "gm3"), unit_of(design, "cm1")).boundary
            for n in counts]
    left.plot(counts, tool, "-", label="rubiq, equation (7) with fitted coefficients")
    points = sorted((int(n), p["boundary"]) for n, p in result["nauta"].items())
    left.plot([n for n, _ in points], [b for _, b in points], "o", label="ngspice, sign of the output conductance")
    left.fill_between(counts, tool, [max(tool) * 1.1] * len(counts), alpha=0.08, color="red")
    left.set_xlabel("CM pair fingers")
    left.set_ylabel("GEN pair fingers at the boundary")
    left.set_title(f"Lone transconductor, core {result['n_core']} fingers, {result['vdd']} V")
    left.text(1.2, max(tool), "unstable", va="top")
    left.legend(loc="lower right", fontsize=8)
    left.grid(alpha=0.3)

    # biquad: signed 1/Q against node-1 GEN count
    for (tag, sweep), colour in zip(result["biquad"].items(), ("C0", "C1")):
        gen = [n for n, v in zip(sweep["gen1"], sweep["inverse_q"]) if v is not None]
        inverse = [v for v in sweep["inverse_q"] if v is not None]
        right.plot(gen, inverse, "o-", color=colour, label=f"ngspice 1/Q, VDDQ {sweep['vddq']} V")
        right.axvline(sweep["tool"], color=colour, linestyle="--", label=f"rubiq boundary {sweep['tool']:.2f}")
    right.axhline(0, color="black", linewidth=0.8)
    right.set_xlabel("node-1 GEN pair fingers")
    right.set_ylabel("1/Q from the unwrapped phase slope")
    right.set_title(f"Biquad at VDDC {result['vdd']} V, {result['corner']}")
    right.legend(fontsize=8)
    right.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(args.out)


if __name__ == "__main__":
    main()
