import json
import os
import sys
from pathlib import Path

from .boundary import signed_q
from .corners import find_corner
from .design import load_biquad
from .spice import SimulationError, read_columns, run_ngspice, um

SWEEP = (40e6, 250e6, 8401)


def replica(design):
    """Self-biased copy of one core finger on VDDC, which sets the input common mode."""
    length = um(design.length_core)
    return [f"XMNR vcm vcm 0 0 sg13_lv_nmos w={um(design.wn)} l={length} ng=1",
            f"XMPR vcm vcm vddc vddc sg13_lv_pmos w={um(design.wp)} l={length} ng=1"]


def ac_deck(header, netlist, design, vddc, vddq):
    start, stop, points = SWEEP
    return "\n".join([
        "* rubiq model bench: extracted gmc_biquad at the predicted supplies", header,
        f".include {netlist}", f"Vc vddc 0 {vddc:.6f}", f"Vq vddq 0 {vddq:.6f}", *replica(design),
        "Vinp inp vcm dc 0 ac 0.5", "Vinn inn vcm dc 0 ac 0.5 180",
        "Xdut inp inn out1p out1n out2p out2n vddc vddq 0 gmc_biquad",
        ".control", "op", f"ac lin {points} {start:g} {stop:g}",
        "wrdata response.dat real(v(out1p)-v(out1n)) imag(v(out1p)-v(out1n))", ".endc", ".end"]) + "\n"


def model_bench(corner_name, folder, prediction_path, design_path, netlist, header_path):
    corner = find_corner(corner_name)
    design = load_biquad(design_path)
    try:
        prediction = json.loads(Path(prediction_path).read_text())["corners"][corner.name]
    except FileNotFoundError:
        raise SimulationError(f"{prediction_path}: no prediction (run rubiq predict)") from None
    except (KeyError, json.JSONDecodeError) as error:
        raise SimulationError(f"{prediction_path}: no prediction for {corner.name} ({error})") from None
    header = Path(header_path).read_text()
    run_ngspice(ac_deck(header, netlist, design, prediction["vddc"], prediction["vddq"]), folder, "model")
    frequency, data = read_columns(Path(folder) / "response.dat", 2)
    q, fc = signed_q(frequency, data[:, 0] + 1j * data[:, 1])
    if q is None:
        raise SimulationError(f"{folder}: no resonance peak between {SWEEP[0]:g} and {SWEEP[1]:g} Hz")
    return {"fc": fc, "q": q, "fc_predicted": prediction["fc"], "q_predicted": prediction["q"],
            "fc_error_pct": 100 * abs(fc - prediction["fc"]) / prediction["fc"],
            "q_error_pct": 100 * abs(q - prediction["q"]) / abs(prediction["q"])}


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="rubiq bench", description="The project's own benches, run by signoff.")
    parser.add_argument("bench", choices=["model"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--prediction", default="build/rubiq/prediction.json")
    parser.add_argument("--design", default="design/gmc_biquad.toml")
    args = parser.parse_args(argv)
    missing = [name for name in ("corner", "out", "netlist", "header") if not getattr(args, name)]
    if missing:
        print(f"rubiq bench: no {', '.join(missing)} (run under signoff, or give them)", file=sys.stderr)
        return 2
    result = model_bench(args.corner, args.out, args.prediction, args.design, args.netlist, args.header)
    print(f"fc_mhz = {result['fc'] / 1e6:.4f}")
    print(f"q = {result['q']:.4f}")
    print(f"fc_predicted_mhz = {result['fc_predicted'] / 1e6:.4f}")
    print(f"q_predicted = {result['q_predicted']:.4f}")
    print(f"fc_error_pct = {result['fc_error_pct']:.3f}")
    print(f"q_error_pct = {result['q_error_pct']:.3f}")
    return 0
