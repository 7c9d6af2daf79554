import json
import os
import sys
from pathlib import Path

from .corners import find_corner
from .design import load_biquad, writable
from .fit import load_fit
from .model import ModelError, biquad_boundary, crossing, nauta_boundary, unit_of, worst
from .primitives import InvPair
from .response import signed_q
from .netlist import capacitors
from .spice import SimulationError, biquad_netlist, cpu_seconds, pair_subckt, read_columns, run_ngspice

BENCH_VDD = 1.2
CM_SIZES = (1, 2, 3, 4, 6)
GEN_STEPS = 5
FREQUENCIES = (10e6, 2e9, 2000)


def _header(corner):
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    return "\n".join(corner.model_lines())


# LONE NAUTA TRANSCONDUCTOR

def nauta_deck(header, design, n_core, sizes):
    """One Nauta transconductor for each (n_cm, n_gen), with a floating AC test current across its outputs."""
    lines = ["* rubiq boundary: lone Nauta transconductors", header, f"Vdd vdd 0 {BENCH_VDD}",
             pair_subckt("core", InvPair(n_core, design.wn, design.wp, design.length_core)),
             f"XMNR vcm vcm 0 0 sg13_lv_nmos w={design.wn}u l={design.length_core}u ng=1",
             f"XMPR vcm vcm vdd vdd sg13_lv_pmos w={design.wp}u l={design.length_core}u ng=1"]
    counts = sorted({n for pair in sizes for n in pair})
    for n in counts:
        lines.append(pair_subckt(f"control{n}", InvPair(n, design.wn, design.wp, design.length_control)))
    probes = []
    for k, (n_cm, n_gen) in enumerate(sizes):
        lines += [f"Xcore{k} vcm vcm op{k} on{k} vdd 0 core",
                  f"Xcm{k} op{k} on{k} op{k} on{k} vdd 0 control{n_cm}",
                  f"Xgen{k} on{k} op{k} op{k} on{k} vdd 0 control{n_gen}",
                  f"Itest{k} op{k} on{k} dc 0 ac 1"]
        probes.append(f"v(on{k},op{k})")
    lines += [".control", "op", "ac lin 1 1 1", "wrdata nauta.dat " + " ".join(f"real({p})" for p in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nauta_sweep(header, design, folder):
    n_core = design.fingers["gm3"]
    sizes = [(n_cm, n_cm + step) for n_cm in CM_SIZES for step in range(GEN_STEPS)]
    run_ngspice(nauta_deck(header, design, n_core, sizes), folder, "nauta")
    _, data = read_columns(Path(folder) / "nauta.dat", len(sizes))
    # the test current flows from op to on inside the source, so this voltage is 1/G with G the conductance
    conductance = 1.0 / data[0]
    points = {}
    for n_cm in CM_SIZES:
        chosen = [(n_gen, g) for (cm, n_gen), g in zip(sizes, conductance) if cm == n_cm]
        boundary = crossing([n for n, _ in chosen], [g for _, g in chosen])
        if boundary is None:
            raise ModelError(f"no sign change of the output conductance for {n_cm} CM fingers in {[n for n, _ in chosen]}")
        points[n_cm] = {"gen": [n for n, _ in chosen], "conductance": [float(g) for _, g in chosen], "boundary": boundary}
    return n_core, points


# BIQUAD

def wiring_subckt(wiring):
    lines = [".subckt wiring inp inn out1p out1n out2p out2n vddc vddq vss"]
    lines += [f"Cw{k} {a} {b} {farad:.6g}" for k, (a, b, farad) in enumerate(wiring)]
    return "\n".join(lines + [".ends"])


def biquad_deck(header, design, counts, vddc, vddq, wiring=(), name="biquad"):
    lines = ["* rubiq boundary: schematic biquads swept in node-1 GEN fingers", header,
             f"Vc vddc 0 {vddc}", f"Vq vddq 0 {vddq}",
             f"XMNR vcm vcm 0 0 sg13_lv_nmos w={design.wn}u l={design.length_core}u ng=1",
             f"XMPR vcm vcm vddc vddc sg13_lv_pmos w={design.wp}u l={design.length_core}u ng=1",
             "Vinp inp vcm dc 0 ac 0.5", "Vinn inn vcm dc 0 ac 0.5 180"]
    probes = []
    lines.append(wiring_subckt(wiring))
    for n in counts:
        lines.append(biquad_netlist(design, f"bq{n}", {"gen1": n}))
        lines.append(f"Xbq{n} inp inn p{n} m{n} q{n} r{n} vddc vddq 0 bq{n}")
        lines.append(f"Xw{n} inp inn p{n} m{n} q{n} r{n} vddc vddq 0 wiring")
        probes += [f"real(v(p{n})-v(m{n}))", f"imag(v(p{n})-v(m{n}))"]
    start, stop, points = FREQUENCIES
    lines += [".control", "op", f"ac dec {points} {start:g} {stop:g}", f"wrdata {name}.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def biquad_sweep(header, design, folder, vddc, vddq, centre, tag, wiring=()):
    """Sweep node-1 GEN fingers over eight counts around centre, in steps of about 3% of it."""
    step = max(1, round(0.03 * centre))
    first = max(1, round(centre) - 3 * step)
    counts = [first + k * step for k in range(8)]
    run_ngspice(biquad_deck(header, design, counts, vddc, vddq, wiring, tag), folder, tag)
    frequency, data = read_columns(Path(folder) / f"{tag}.dat", 2 * len(counts))
    inverse_q, peaks = [], []
    for k, n in enumerate(counts):
        reading = signed_q(frequency, data[:, 2 * k] + 1j * data[:, 2 * k + 1])
        inverse_q.append(None if reading is None else 1.0 / reading.q)
        peaks.append(None if reading is None else reading.peak)
    # the first fall through zero decides; points past it may have lost their peak
    valid = []
    for n, value in zip(counts, inverse_q):
        if value is None:
            if any(v < 0 for _, v in valid):
                break
            raise ModelError(f"no resonance peak at {n} node-1 GEN fingers before the boundary")
        if value < 0 and not valid:
            raise ModelError(f"1/Q is negative already at {n} node-1 GEN fingers: the boundary lies below the sweep")
        valid.append((n, value))
        if value < 0:
            break
    boundary = crossing([n for n, _ in valid], [v for _, v in valid])
    if boundary is None:
        raise ModelError(f"1/Q does not change sign over {counts} node-1 GEN fingers")
    return {"vddc": vddc, "vddq": vddq, "gen1": counts, "inverse_q": inverse_q, "peak_hz": peaks, "boundary": boundary}


# BENCH

def run(corner_name, folder, design_path="design/gmc_biquad.toml", fit_dir="build/rubiq/fit", netlist=None):
    corner = find_corner(corner_name)
    design = load_biquad(design_path)
    fit = load_fit(Path(fit_dir) / f"{corner.name}.json", corner)
    # the extracted block gives each swept biquad its wiring capacitance; its devices are not resized
    wiring = capacitors(netlist, "gmc_biquad") if netlist else []
    header = _header(corner)
    folder = Path(folder)

    n_core, nauta = nauta_sweep(header, design, folder)
    errors = {}
    for n_cm, point in nauta.items():
        tool = nauta_boundary(fit, n_core, n_cm, BENCH_VDD, unit_of(design, "gm3"), unit_of(design, "cm1")).boundary
        point["tool"] = tool
        errors[f"nauta_cm{n_cm}"] = 100 * (tool - point["boundary"]) / point["boundary"]

    # equal supplies, then the Q knob at its floor where every node sits off its trip point
    biquads = {}
    for tag, vddq in (("equal", BENCH_VDD), ("floor", corner.vknob_min)):
        tool = biquad_boundary(fit, design, BENCH_VDD, vddq, wiring=wiring)
        sweep = biquad_sweep(header, design, folder / tag, BENCH_VDD, vddq, tool, "biquad", wiring)
        sweep["tool"] = tool
        biquads[tag] = sweep
        errors[f"biquad_{tag}"] = 100 * (tool - sweep["boundary"]) / sweep["boundary"]

    key, error = worst(errors)
    result = {"corner": corner.name, "vdd": BENCH_VDD, "wiring_caps": len(wiring), "n_core": n_core, "nauta": nauta, "biquad": biquads,
              "errors_pct": errors, "worst": key, "error_pct": error}
    (folder / "boundary.json").write_text(json.dumps(result, indent=1))
    return result


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="rubiq boundary", description="Stability boundary of the tool against ngspice.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--design", default="design/gmc_biquad.toml")
    parser.add_argument("--fit", default="build/rubiq/fit")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="extracted netlist for the wiring")
    args = parser.parse_args(argv)
    if not args.corner or not args.out:
        print("rubiq boundary: no corner or run folder (set --corner and --out, or run under signoff)", file=sys.stderr)
        return 2
    writable(args.out, folder=True)
    result = run(args.corner, args.out, args.design, args.fit, args.netlist)
    for key, value in result["errors_pct"].items():
        print(f"{key}_error_pct = {abs(value):.3f}")
    for tag, sweep in result["biquad"].items():
        print(f"biquad_{tag}_spice = {sweep['boundary']:.4f}")
        print(f"biquad_{tag}_tool = {sweep['tool']:.4f}")
    print(f"error_pct = {result['error_pct']:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0
