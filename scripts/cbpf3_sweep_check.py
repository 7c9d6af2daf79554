import argparse
import sys
from pathlib import Path

from rubiq.cbpf3_benches import AGREEMENT, DESIGN, FIGURES, PREDICTION, REFERENCE, Sweep, agreement, agrees, \
    band_figures, bench_setup, measure_block, read_prediction, swept_rows
from rubiq.corners import CornerError
from rubiq.design import DesignError
from rubiq.spice import SimulationError, cpu_seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="The figures of the cbpf3 benches' sweep against the reference "
                                                 "sweep at one setting of a netlist, each row's difference over its "
                                                 "margin.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--header", required=True, help="the corner's header, as signoff writes it")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("VDDC", "VDDQ"),
                        help="knob codes (default: the tool's codes at the corner)")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--prediction", default=PREDICTION)
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--limits", default="signoff/cbpf3.limits.toml")
    args = parser.parse_args(argv)
    try:
        bench = bench_setup(args.corner, args.out, args.design, Path(args.netlist).resolve(),
                            Path(args.header).resolve())
        entry = read_prediction(args.prediction, bench.corner, args.design, bench.design)
        codes = tuple(args.codes) if args.codes else (entry["vddc_code"], entry["vddq_code"])
        bands = {}
        for name, (span, step) in (("reference", REFERENCE), ("figures", FIGURES)):
            sweep = Sweep.around(bench.fc, bench.bw, span, step)
            reading = measure_block(bench, [codes], name, sweep=sweep)[0]
            bands[name] = band_figures(reading.sweep, bench.fc, bench.bw)
            print(f"{name}: {sweep.points} points, {sweep.low / 1e6:g} to {sweep.high / 1e6:g} MHz")
        rows = agreement(bands["reference"], bands["figures"], swept_rows(args.limits), entry)
    except (CornerError, DesignError, SimulationError) as error:
        print(f"cbpf3_sweep_check: {error}", file=sys.stderr)
        return 1
    print(f"{args.corner} at codes {codes[0]} / {codes[1]}")
    print(f"{'row':12} {'reference':>12} {'figures':>12} {'margin':>10} {'share':>8}")
    for name, fine, coarse, room, share in rows:
        print(f"{name:12} {fine:12.6f} {coarse:12.6f} {room:10.4f} {100 * share:7.3f}%")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if not agrees(rows):
        print(f"cbpf3_sweep_check: a row's figures differ by more than {100 * AGREEMENT:g}% of its margin",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
