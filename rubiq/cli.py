import argparse
import sys
from pathlib import Path

from .corners import LIMITS, CornerError, find_corner, fit_corners
from .design import DesignError, load_biquad, load_primitives, read_target, read_toml, writable
from .fit import FitError
from .model import ModelError
from .hold import HoldError
from .spice import SimulationError
from .kit import KitError, open_kit
from .netlist import NetlistError, netlist, wiring_capacitance
from .primitives import InvPair, SizeError
from .sizing import SizingError

TOP_CELLS = ["inv_pair", "mim_pair", "gmc_biquad", "cbpf3"]
FACTOR_MAX = 10.0  # gen1-limit: a GEN width further from the boundary than this tells nothing about it


def _schematic(args):
    from .cbpf3 import load_cbpf3
    from .schematic import write_biquad_schematics, write_cbpf3_schematics, write_schematics

    open_kit(args.kit)
    primitives, biquad, cbpf3 = load_primitives(args.primitives), load_biquad(args.design), load_cbpf3(args.cbpf3)
    writable(args.out, folder=True)
    for path in (write_schematics(args.out, primitives) + write_biquad_schematics(args.out, biquad)
                 + write_cbpf3_schematics(args.out, cbpf3)):
        print(path)


def _layout(args):
    from .cbpf3 import load_cbpf3
    from .cbpf3_layout import write_cbpf3
    from .layout import write_biquad, write_primitives

    kit = open_kit(args.kit)
    primitives, biquad, cbpf3 = load_primitives(args.primitives), load_biquad(args.design), load_cbpf3(args.cbpf3)
    writable(args.out, folder=True)
    for path in write_primitives(args.out, primitives, kit) + [write_biquad(args.out, biquad, kit),
                                                               write_cbpf3(args.out, cbpf3, kit)]:
        print(path)


def _netlist(args):
    from .search import write_testbench

    design = load_biquad(args.design)
    writable(args.out, folder=True)
    for path in netlist(args.schematics, args.out, args.cells or TOP_CELLS, open_kit(args.kit)):
        print(path)
    print(write_testbench(design, Path(args.out) / "testbench.spice"))


def _fit(args):
    import time

    from .fit import fit_all

    # the spread takes a sample standard deviation, which needs two samples
    if args.samples < 2:
        raise DesignError(f"--samples {args.samples} is fewer than the 2 a spread needs")
    if args.jobs < 1:
        raise DesignError(f"--jobs {args.jobs} is not a count of workers")
    for option, values in (("--lengths", args.lengths), ("--widths", args.widths)):
        bad = [v for v in values or () if not v > 0]
        if bad:
            raise DesignError(f"{option} {bad[0]:g} is not a positive size")
    if args.units is not None:
        if args.lengths or args.widths:
            raise DesignError("--lengths and --widths add to the design's units and cannot go with --units")
        units = sorted(set(_units(args.units)))
    elif "cbpf3" in read_toml(args.design):
        from .cbpf3 import load_cbpf3

        if args.lengths or args.widths:
            raise DesignError("--lengths and --widths widen the biquad's units; give cbpf3 units with --units")
        units = load_cbpf3(args.design).units()
    else:
        design = load_biquad(args.design)
        lengths = {design.length_core, design.length_control} | set(args.lengths or ())
        ratio = design.wp / design.wn
        widths = {design.wn} | set(args.widths or ())
        # the PMOS finger keeps the design's ratio to the NMOS finger
        units = sorted({(p.wn, p.wp, p.length) for p in (InvPair(1, wn, round(ratio * wn, 3), length)
                                                        for wn in widths for length in lengths)})
    from .hold import hold_fit_corners

    # the hold fits take each locked process and cap setting at temperatures between the corners
    limits = args.limits
    if args.hold_only:
        corners = hold_fit_corners(limits)
    elif args.corners:
        corners = [find_corner(name, limits) for name in args.corners]
    else:
        corners = fit_corners(limits) + hold_fit_corners(limits)
    from .fit import cached, fit_inputs, read_manifest, write_manifest

    for folder in (args.out, args.work):
        writable(folder, folder=True)
    kit = open_kit()
    inputs = fit_inputs(corners, units, args.samples, kit.name)
    if cached(args.out, inputs):
        print(f"{args.out}: fit of {len(corners)} corners reused, made from the same kit, corners, units and samples")
        return
    start = time.monotonic()
    fit_all(corners, units, args.out, args.work, args.samples, args.jobs)
    # a set fitted in parts keeps the corners of the earlier parts where the rest of its inputs agree
    try:
        earlier = read_manifest(args.out)["inputs"]
    except FitError:
        earlier = None
    if earlier and all(earlier.get(key) == inputs[key] for key in ("kit", "samples", "units")):
        inputs["corners"] = {**earlier["corners"], **inputs["corners"]}
    write_manifest(args.out, inputs)
    print(f"fit of {len(corners)} corners took {time.monotonic() - start:.1f} s on {args.jobs} workers")


def _units(entries):
    """Unit fingers given as wn/wp/length in um."""
    units = []
    for entry in entries:
        parts = entry.split("/")
        try:
            if len(parts) != 3:
                raise ValueError
            wn, wp, length = (float(part) for part in parts)
            pair = InvPair(1, wn, wp, length)
        except ValueError as error:
            reason = f" ({error})" if isinstance(error, SizeError) else ""
            raise DesignError(f"--units {entry!r} is not a unit of wn/wp/length in um{reason}") from None
        units.append((pair.wn, pair.wp, pair.length))
    if not units:
        raise DesignError("--units names no unit")
    return units


def _write_design(path, design, fc, q, area):
    f = design.fingers
    lines = [
        "# Generated by rubiq size (rubiq/sizing.py); edit the target and run rubiq size again instead.",
        f"# Target fc {fc / 1e6:g} MHz, Q {q:g}; least-area candidate that met every sizing rule at every",
        f"# fitted corner, laid-out area {area:.0f} um2. Widths and lengths in um, capacitance in farad.",
        "", "[gmc_biquad]", f"wn = {design.wn}", f"wp = {design.wp}", f"length_core = {design.length_core}",
        f"length_control = {design.length_control}", f"cf = {design.cf:.4g}", "", "[gmc_biquad.fingers]",
    ] + [f"{role} = {f[role]}" for role in ("gm1", "gm3", "gm4", "cm1", "cm2", "gen1", "gen2")]
    lines += ["", "[gmc_biquad.target]", "# the centre frequency in Hz and the Q that every command reads", f"fc = {fc:g}",
              f"q = {q:g}"]
    Path(path).write_text("\n".join(lines) + "\n")


def _size(args):
    import json
    import resource
    import time

    from .sizing import Options, SizingError, range_edges, reach, screen_target, search

    for option, value in (("--fc", args.fc), ("--q", args.q)):
        _positive(option, value)
    for option, values in (("--widths", args.widths), ("--core-lengths", args.core_lengths),
                           ("--control-lengths", args.control_lengths), ("--gm1", args.gm1)):
        bad = [v for v in values if not v > 0]
        if bad:
            raise DesignError(f"{option} {bad[0]:g} is not a positive size or count")
    if args.jobs < 1:
        raise DesignError(f"--jobs {args.jobs} is not a count of workers")
    if args.candidates is not None and args.candidates < 1:
        raise DesignError(f"--candidates {args.candidates} is not a count of candidates")
    # an output the search could not write is refused before it starts
    writable(args.out)
    if args.report:
        writable(args.report)
    corners = fit_corners()
    options = Options(tuple(args.widths), tuple(args.core_lengths), tuple(args.control_lengths), tuple(args.gm1))
    report = {"target": {"fc": args.fc, "q": args.q}, "candidates": args.candidates}
    start = time.monotonic()

    def finish(outcome, **found):
        if args.report:
            children = resource.getrusage(resource.RUSAGE_CHILDREN)
            own = resource.getrusage(resource.RUSAGE_SELF)
            report.update(outcome=outcome, wall_s=round(time.monotonic() - start, 1),
                          cpu_s=round(own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime, 1), **found)
            Path(args.report).write_text(json.dumps(report, indent=1) + "\n")

    try:
        screened = screen_target(args.fit, corners, args.fc, args.q, options)
    except SizingError as error:
        finish("refused", message=str(error))
        raise
    from .fit import check_fit_set
    from .hold import hold_fit_corners

    units = [(wn, round(2.0 * wn, 3), length) for wn in options.widths
             for length in {*options.core_lengths, *options.control_lengths}]
    check_fit_set(args.fit, corners + hold_fit_corners(), open_kit().name, units)
    try:
        # the screen judged the fit's own units; the search's narrower set is judged again
        if screened != (options, 2.0):
            reach(args.fit, corners, args.fc, args.q, options)
        area, design, law = search(args.fit, corners, args.fc, args.q, options, jobs=args.jobs, limit=args.candidates)
    except SizingError as error:
        failures = {rule: {"candidates": count, "best": best.value if best else None, "unit": best.unit if best else "",
                           "corner": best.corner if best else "", "limit": best.limit if best else ""}
                    for rule, (count, best) in error.failures.items()}
        finish("refused" if not failures else "no size", message=str(error), failures=failures)
        raise
    # the committed design is written only once a candidate met every rule
    from .estimates import block_size
    from .law import write_law
    from .sizing import predict

    _write_design(args.out, design, args.fc, args.q, area)
    write_law(args.out, law)
    print(f"{args.out}: area {area:.0f} um2, unit {design.wn}/{design.wp} um, L {design.length_core}/"
          f"{design.length_control} um, fingers {design.fingers}, Cf {design.cf * 1e12:.3f} pF")
    edges = range_edges(design, options, args.q)
    for edge in edges:
        print(f"edge: {edge}")
    predictions = predict(design, corners, args.fit, args.fc, args.q, width_um=block_size(design)[0])
    finish("sized", area_um2=round(area, 1), edges=edges,
           design={"fingers": design.fingers, "wn": design.wn, "wp": design.wp, "length_core": design.length_core,
                   "length_control": design.length_control, "cf": design.cf},
           corners={name: {"vddc_code": p.vddc_code, "vddq_code": p.vddq_code, "power_mw": round(p.power_mw, 4),
                           "fc": p.fc if p.fc == p.fc else None, "q": p.q if p.q == p.q else None,
                           "fixed": p.fixed} for name, p in predictions.items()})


def _positive(option, value):
    import math

    if not (math.isfinite(value) and value > 0):
        raise DesignError(f"{option} {value:g} is not a positive number")


def _target(args, design_path):
    """The design's own target; an --fc or --q that is no positive number or differs from it is refused."""
    for option, value in (("--fc", args.fc), ("--q", args.q)):
        if value is not None:
            _positive(option, value)
    fc, q = read_target(design_path)
    for option, value, own in (("--fc", args.fc, fc), ("--q", args.q, q)):
        if value is not None and abs(value - own) > 1e-9 * own:
            raise DesignError(f"{option} {value:g} differs from the target {own:g} of {design_path}")
    args.fc, args.q = fc, q
    from .sizing import screen_target

    screen_target(args.fit, fit_corners(), fc, q)
    return fc, q


def _predict(args):
    import json

    from .estimates import block_size
    from .rules import unreached
    from .sizing import predict, prediction_json

    if "cbpf3" in read_toml(args.design):
        return _predict_cbpf3(args)
    if args.wiring is not None:
        raise DesignError("--wiring names a cbpf3 wiring table; the biquad takes its wiring from its width")
    args.out = args.out or "build/rubiq/prediction.json"
    args.fit = args.fit or "build/rubiq/fit"
    fc, q = _target(args, args.design)
    writable(args.out)
    design = load_biquad(args.design)
    width, height = block_size(design)
    predictions = predict(design, fit_corners(), args.fit, fc, q, width_um=width)
    missed = [f"{name}: {why}" for name, p in predictions.items() for why in (unreached(p, fc, q),) if why]
    if missed:
        # the previous prediction stays as it was
        print(f"rubiq predict: target fc {fc / 1e6:g} MHz, Q {q:g} not reached; {args.out} kept", file=sys.stderr)
        for line in missed:
            print(f"  {line}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(prediction_json(design, predictions, args.fc, args.q, width * height), indent=1))
    print(f"{'corner':12} {'VDDC':>6} {'code':>4} {'VDDQ':>6} {'code':>4} {'fc MHz':>8} {'Q':>7} {'mW':>6} "
          f"{'gain dB':>7} {'noise uV':>8} {'dQ/dVDDQ':>8} {'Q 8-12':>6}")
    for name, p in predictions.items():
        if p.fixed:
            print(f"{name:12} {p.vddc:6.3f} {p.vddc_code:4d} {p.vddq:6.3f} {p.vddq_code:4d}   both knobs at the floor: "
                  f"T1 {p.t1 * 1e6:.1f} uS, T2 {p.t2 * 1e6:.1f} uS, {p.power_mw:.3f} mW")
            continue
        print(f"{name:12} {p.vddc:6.3f} {p.vddc_code:4d} {p.vddq:6.3f} {p.vddq_code:4d} {p.fc / 1e6:8.3f} {p.q:7.3f} "
              f"{p.power_mw:6.3f} {p.gain_db:7.2f} {p.noise_uvrms:8.1f} {p.dq_dvddq / 1e3:8.3f} {p.vddq_span_codes:6.1f}")
    print("dQ/dVDDQ per mV; Q 8-12 is the VDDQ span that holds Q between 8 and 12, in knob steps")
    roles = next((list(p.noise_pairs_uvrms) for p in predictions.values() if p.noise_pairs_uvrms), [])
    if roles:
        print(f"{'noise by pair':12} " + " ".join(f"{role:>6}" for role in roles))
        for name, p in predictions.items():
            if p.noise_pairs_uvrms:
                print(f"{name:12} " + " ".join(f"{p.noise_pairs_uvrms[role]:6.1f}" for role in roles))
        print("uV at the input over the -3 dB band; the shares add in squares to the noise column")
    print(args.out)


def _predict_cbpf3(args):
    import json

    from .cbpf3 import DRAWS, cbpf3_corners, load_cbpf3, predict, prediction_json, read_cbpf3_target, rules
    from .cbpf3_wiring import WIRING, read_wiring

    if args.q is not None:
        raise DesignError("--q names a biquad target; cbpf3 has a bandwidth in its design file")
    args.out = args.out or "build/rubiq/cbpf3_prediction.json"
    args.fit = args.fit or "build/rubiq/fit_cbpf3"
    if args.fc is not None:
        _positive("--fc", args.fc)
    fc, bw = read_cbpf3_target(args.design)
    if args.fc is not None and abs(args.fc - fc) > 1e-9 * fc:
        raise DesignError(f"--fc {args.fc:g} differs from the target {fc:g} of {args.design}")
    writable(args.out)
    design = load_cbpf3(args.design)
    args.wiring = args.wiring or str(WIRING)
    wiring = read_wiring(args.wiring, design)
    corners = cbpf3_corners()
    predictions = predict(design, corners, args.fit, fc, bw, wiring=wiring)
    checked = {c.name: rules(predictions[c.name], c, fc, bw) for c in corners if predictions[c.name].reached}
    found = prediction_json(design, predictions, checked, fc, bw, wiring={"table": args.wiring, "pairs": len(wiring)})
    Path(args.out).write_text(json.dumps(found, indent=1))
    print(f"{'corner':8} {'VDDC':>6} {'code':>4} {'VDDQ':>6} {'code':>4} {'fc MHz':>7} {'BW MHz':>7} {'flat dB':>7} "
          f"{'gain dB':>7} {'image dB':>8} {'mW':>6} {'radius':>6} {'worst':>6} {'share':>5} {'IRR dB':>6}")
    for name, p in predictions.items():
        if not p.reached:
            print(f"{name:8} not reached: {p.note}")
            continue
        print(f"{name:8} {p.vddc:6.3f} {p.vddc_code:4d} {p.vddq:6.3f} {p.vddq_code:4d} {p.fc / 1e6:7.3f} "
              f"{p.bw / 1e6:7.3f} {p.flatness_db:7.2f} {p.gain_db:7.2f} {p.image_db:8.1f} {p.power_mw:6.3f} "
              f"{p.cm_radius:6.3f} {p.cm_radius_worst:6.3f} {p.cap_share:5.2f} {p.irr_worst_db:6.1f}")
    print(f"radius: common-mode loop at the tuned supplies, worst: over VDDQ from 0 V; share: device over MIM "
          f"capacitance of the worst half node; IRR: worst of {DRAWS} Pelgrom draws at fc")
    failed = [(name, r) for name, found in checked.items() for r in found if not r.passed]
    for name, r in failed:
        print(f"FAIL {name:8} {r.rule:20} {r.value:10.4g} {r.unit:3} margin {r.margin:+.4g}  ({r.limit})")
    print(f"{len(failed)} sizing rules failed at the reached corners, "
          f"{sum(not p.reached for p in predictions.values())} corners not reached")
    print(args.out)


def _check(args):
    from .estimates import block_size
    from .rules import rules
    from .sizing import predict

    _target(args, args.design)
    design = load_biquad(args.design)
    corners = fit_corners()
    predictions = predict(design, corners, args.fit, args.fc, args.q, width_um=block_size(design)[0])
    failed = 0
    for corner in corners:
        prediction = predictions[corner.name]
        for result in rules(prediction, corner, args.q):
            verdict = "pass" if result.passed else "FAIL"
            failed += not result.passed
            print(f"{verdict} {corner.name:8} {result.rule:18} {result.value:10.4g} {result.unit:3} "
                  f"margin {result.margin:+.4g}  ({result.limit})")
    unstable = [c.name for c in corners if not predictions[c.name].stable_at_floor]
    if unstable:
        print(f"unstable: no VDDQ in the knob window gives a damped biquad at {', '.join(unstable)}")
    # a damped response with one node regenerative on its own still oscillates at power-up
    regenerative = [f"{c.name} (T1 {p.t1 * 1e6:.1f} uS, T2 {p.t2 * 1e6:.1f} uS)" for c in corners
                    for p in (predictions[c.name],) if p.t1 < 0 or p.t2 < 0]
    if regenerative:
        print(f"unstable: a node is regenerative at the tuned point at {', '.join(regenerative)}")
    print(f"{failed} rule{'s' if failed != 1 else ''} failed")
    return 1 if failed else 0


def _print_hold(law, held, bands):
    print("corner    T0 C   range C        codes C/Q   kc kq mV/C        Q min   Q max   fc err %  Q step  "
          "budget (tune+round+drift)   -40 to 125 C: Q min  Q max")
    for h in held:
        s = law.at(h.corner.temp, h.tuned.code_c)
        low, high = h.points[0].temp, h.points[-1].temp
        b, w, f = h.budget, h.whole, h.figures
        print(f"{h.corner.name:8} {h.corner.temp:6.1f} {low:6.1f} to {high:5.1f}  {h.tuned.code_c:4d} {h.tuned.code_q:4d}  "
              f"{1e3 * s.kc:+.4f} {1e3 * s.kq:+.4f}  {f['q_min']:7.3f} {f['q_max']:7.3f} {f['fc_error_pct']:8.3f}  "
              f"{f['q_step']:6.3f}  {b['total']:.4f} of {b['limit']:.4f} ({b['tuning']:.4f}+{b['rounding']:.4f}+"
              f"{b['drift']:.4f})  {w['q_min']:7.3f} {w['q_max']:7.3f}")
    print()
    print("process   T0 C   codes C/Q   kc kq mV/C        Q min   Q max   fc err %  Q step")
    for band in bands:
        s, f = law.at(band.t0, band.code_c), band.figures
        print(f"{band.process:8} {band.t0:6.1f}  {band.code_c:4d} {band.code_q:4d}  {1e3 * s.kc:+.4f} {1e3 * s.kq:+.4f}  "
              f"{f['q_min']:7.3f} {f['q_max']:7.3f} {f['fc_error_pct']:8.3f}  {f['q_step']:6.3f}")


def _hold(args):
    from .hold import design_hold, dq_dt, hold_fits, hold_rules
    from .law import read_law, write_law
    from .estimates import block_size, wiring_estimate

    _target(args, args.design)
    design = load_biquad(args.design)
    if args.write:
        writable(args.design)
    wiring = wiring_estimate(block_size(design)[0])
    law, held, bands = design_hold(args.fit, design, args.fc, args.q, wiring,
                                   law=None if args.write else read_law(args.design))
    _print_hold(law, held, bands)
    for h in held:
        slope = dq_dt(hold_fits(args.fit, h.corner), design, h.corner, h.tuned.vddc, h.tuned.vddq, wiring, h.corner.temp)
        print(f"{h.corner.name}: dQ/dT {slope:+.5f} per C with both knobs held at the tuned codes")
    if args.write:
        write_law(args.design, law)
        print(f"{args.design}: law written")
    failed = 0
    for result in hold_rules(held, bands, args.q):
        failed += not result.passed
        print(f"{'pass' if result.passed else 'FAIL'} {result.corner:8} {result.rule:12} {result.value:10.4g} "
              f"margin {result.margin:+.4g}  ({result.limit})")
    print(f"{failed} hold rule{'s' if failed != 1 else ''} failed")
    return 1 if failed else 0


def _gen1_limit(args):
    import math

    from .fit import load_fit
    from .estimates import block_size, wiring_estimate
    from .sizing import floor_boundary, tunable

    _target(args, args.design)
    _positive("--factor", args.factor)
    if args.factor > FACTOR_MAX:
        raise DesignError(f"--factor {args.factor:g} is more than {FACTOR_MAX:g} times the boundary width")
    design = load_biquad(args.design)
    wiring = wiring_estimate(block_size(design)[0])
    for corner in [find_corner(name) for name in args.corners] if args.corners else tunable(fit_corners()):
        fit = load_fit(Path(args.fit) / f"{corner.name}.json", corner)
        count, vddc = floor_boundary(fit, design, corner, args.fc, args.q, wiring)
        print(f"{corner.name}: node-1 GEN boundary {count:.2f} fingers with VDDQ {corner.vknob_min} V and VDDC "
              f"{vddc:.4f} V at fc; {args.factor} times is {math.ceil(args.factor * count)} fingers")


def _coupling(args):
    import os

    from .netlist import coupling_balance, couplings, worst_balance

    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise NetlistError("no netlist (give one, or run under signoff)")
    rows = coupling_balance(couplings(path, args.cell))
    print(f"{'coupling':18} {'fF':>8}   {'twin':18} {'fF':>8} {'apart':>7}")
    for pair, other, c, d, apart, judged in rows:
        print(f"{'-'.join(pair):18} {c * 1e15:8.3f}   {'-'.join(other):18} {d * 1e15:8.3f} {apart:6.1f}%"
              + ("" if judged else "  (both under the floor, not judged)"))
    pair, other, _, _, apart, _ = worst_balance(rows)
    print(f"worst pair: {'-'.join(pair)} against {'-'.join(other)}")
    print(f"imbalance_pct = {apart:.2f}")


def _wiring(args):
    for net, farad in sorted(wiring_capacitance(args.netlist, args.cell).items()):
        print(f"{net} = {farad * 1e15:.3f} fF")


def _datasheet(args):
    from .datasheet import DatasheetError, run_command

    try:
        written = run_command(args)
    except DatasheetError as error:
        print(f"rubiq datasheet: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] in (["boundary"], ["bench"], ["cbpf3-bench"]):
        from .benches import main as bench_main
        from .boundary import main as boundary_main
        from .cbpf3_benches import main as cbpf3_bench_main

        run = {"boundary": boundary_main, "bench": bench_main, "cbpf3-bench": cbpf3_bench_main}[argv[0]]
        try:
            return run(argv[1:])
        except (DesignError, CornerError, FitError, ModelError, NetlistError, HoldError) as error:
            print(f"rubiq {argv[0]}: {error}", file=sys.stderr)
            return 2
        except SimulationError as error:
            print(f"rubiq {argv[0]}: simulation failed: {error}", file=sys.stderr)
            return 1

    parser = argparse.ArgumentParser(prog="rubiq", description="Sizing tool for inverter-only Gm-C filters.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run, out, help_text in (
        ("schematic", _schematic, "build/xschem", "write xschem schematics and symbols"),
        ("layout", _layout, "build/gds", "write GDS layouts with klayout.db"),
    ):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("--primitives", default="design/primitives.toml")
        command.add_argument("--design", default="design/gmc_biquad.toml")
        command.add_argument("--cbpf3", default="design/cbpf3.toml", help="the complex bandpass design")
        command.add_argument("--out", default=out)
        command.add_argument("--kit", default="ihp-sg13g2")
        command.set_defaults(run=run)

    command = commands.add_parser("netlist", help="netlist the top schematics with xschem")
    command.add_argument("cells", nargs="*")
    command.add_argument("--schematics", default="build/xschem")
    command.add_argument("--out", default="build/netlist")
    command.add_argument("--design", default="design/gmc_biquad.toml")
    command.add_argument("--kit", default="ihp-sg13g2")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("fit", help="fit the inverter model at every corner from ngspice runs")
    command.add_argument("corners", nargs="*", help="corner names (default: every corner of the specification and sf, fs)")
    command.add_argument("--design", default="design/gmc_biquad.toml")
    command.add_argument("--out", default="build/rubiq/fit")
    command.add_argument("--work", default="build/rubiq/fit/work")
    command.add_argument("--lengths", type=float, nargs="*", help="more unit lengths to fit, in um")
    command.add_argument("--widths", type=float, nargs="*", help="more NMOS finger widths to fit, in um")
    command.add_argument("--hold-only", action="store_true", help="only the fits between the corners that the hold needs")
    command.add_argument("--limits", default=str(LIMITS), help="limits file whose corners and hold grid are fitted")
    command.add_argument("--units", nargs="*", metavar="WN/WP/L",
                         help="unit fingers in um, fitted instead of the design's (e.g. 0.3/0.6/2)")
    command.add_argument("--samples", type=int, default=30)
    command.add_argument("--jobs", type=int, default=2)
    command.set_defaults(run=_fit)

    command = commands.add_parser("size", help="least-area sizes for a target fc and Q")
    command.add_argument("--fc", type=float, default=100e6)
    command.add_argument("--q", type=float, default=10.0)
    command.add_argument("--fit", default="build/rubiq/fit_size", help="fit with every candidate length")
    command.add_argument("--out", default="design/gmc_biquad.toml")
    command.add_argument("--widths", type=float, nargs="+", default=[0.3, 0.4, 0.5], help="NMOS finger widths, um")
    command.add_argument("--core-lengths", type=float, nargs="+", default=[0.13, 0.18, 0.25])
    command.add_argument("--control-lengths", type=float, nargs="+", default=[0.13, 0.18, 0.25])
    command.add_argument("--gm1", type=int, nargs="+", default=[1, 2])
    command.add_argument("--jobs", type=int, default=2)
    command.add_argument("--report", help="a JSON summary of the outcome, its codes, power and times")
    command.add_argument("--candidates", type=int, help="judge at most this many candidates, the least in area first")
    command.set_defaults(run=_size)

    for name, run, help_text in (("predict", _predict, "tuned supplies, fc, Q, power, gain and noise at every corner"),
                                 ("check", _check, "every sizing rule at every corner, with margins")):
        command = commands.add_parser(name, help=help_text)
        if name == "check":
            command.add_argument("design", nargs="?", default="design/gmc_biquad.toml")
        else:
            command.add_argument("--design", default="design/gmc_biquad.toml")
            command.add_argument("--out", help="build/rubiq/prediction.json, or cbpf3_prediction.json for cbpf3")
            command.add_argument("--wiring", help="cbpf3 only: its extracted wiring table (design/cbpf3_wiring.toml)")
        command.add_argument("--fc", type=float, help="the design's target, which it must equal")
        command.add_argument("--q", type=float, help="the design's target, which it must equal")
        command.add_argument("--fit", default=None if name == "predict" else "build/rubiq/fit",
                             help="build/rubiq/fit, or build/rubiq/fit_cbpf3 for cbpf3")
        command.set_defaults(run=run)

    command = commands.add_parser("gen1-limit", help="node-1 GEN width at the stability boundary with VDDQ at the floor")
    command.add_argument("corners", nargs="*")
    command.add_argument("--design", default="design/gmc_biquad.toml")
    command.add_argument("--fit", default="build/rubiq/fit")
    command.add_argument("--fc", type=float, help="the design's target, which it must equal")
    command.add_argument("--q", type=float, help="the design's target, which it must equal")
    # at 1.3 times the sized block latches at power-up instead of oscillating, so the planted pair takes 1.2
    command.add_argument("--factor", type=float, default=1.2)
    command.set_defaults(run=_gen1_limit)

    commands.add_parser("bench", help="the project's own benches, run by signoff", add_help=False)
    commands.add_parser("cbpf3-bench", help="the complex bandpass's tune and model benches, run by signoff",
                        add_help=False)
    commands.add_parser("boundary", help="stability-boundary bench (signoff runs it at each corner)", add_help=False)

    command = commands.add_parser("coupling", help="extracted coupling of each pair of nets beside its mirrored twin")
    command.add_argument("netlist", nargs="?", help="extracted netlist (default: SIGNOFF_NETLIST)")
    command.add_argument("--cell", default="gmc_biquad")
    command.set_defaults(run=_coupling)

    command = commands.add_parser("hold", help="the knob temperature law and the predicted Q and fc over the hold range")
    command.add_argument("--design", default="design/gmc_biquad.toml")
    command.add_argument("--fit", default="build/rubiq/fit")
    command.add_argument("--fc", type=float, help="the design's target, which it must equal")
    command.add_argument("--q", type=float, help="the design's target, which it must equal")
    command.add_argument("--write", action="store_true", help="choose the law and write it into the design file")
    command.set_defaults(run=_hold)

    command = commands.add_parser("wiring", help="extracted wiring capacitance on each net")
    command.add_argument("netlist")
    command.add_argument("--cell", default="gmc_biquad")
    command.set_defaults(run=_wiring)

    command = commands.add_parser("datasheet", help="the block's datasheet and its plots from a signoff run")
    from .datasheet import add_arguments

    add_arguments(command)
    command.set_defaults(run=_datasheet)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (DesignError, KitError, SizeError, NetlistError, CornerError, FitError, ModelError, SizingError,
            HoldError) as error:
        print(f"rubiq {args.command}: {error}", file=sys.stderr)
        return 2
    except SimulationError as error:
        print(f"rubiq {args.command}: simulation failed: {error}", file=sys.stderr)
        return 1
