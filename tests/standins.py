import json
import math
from pathlib import Path

from rubiq.corners import find_corner
from rubiq.design import load_biquad
from rubiq.search import Setup

ROOT = Path(__file__).parent.parent
TT = find_corner("tt")
STEP = 2e-3
GM0 = 2 * math.pi * 100e6 * 1e-12


def grid_block(vc0=1.0501, vq0=1.1006, slope=3.7, latch_above=9.0, node1=0.0, bandpass=False):
    """A behavioural gmc_biquad whose fc follows VDDC and whose 1/Q falls with VDDQ.

    gm = gm0 (VDDC - 0.5) / (vc0 - 0.5) puts fc at 100 MHz for VDDC = vc0, and 1/Q = 0.1 - slope (VDDQ - vq0)
    at that gm, which is the measured steepness (0.37 per mV at Q 10) for slope = 3.7 per volt. Above
    latch_above volts of VDDQ node 1 holds 200 mV at DC, as a latched block does, and node1 adds a
    conductance to node 1 alone, in units of gm0. With bandpass the damping of node 2 moves to node 1, so the
    output at node 1 is an exact second-order bandpass with fc = gm / (2 pi C) and Q = standin_q.
    """
    gm = f"({GM0:.6e} * (v(vddc) - 0.5) / {vc0 - 0.5:.6f})"
    t = f"({GM0 / 2:.6e} * (0.1 - {slope} * (v(vddq) - {vq0})))"
    t1, t2 = (f"2 * {t}", "0") if bandpass else (t, t)
    return [".subckt gmc_biquad inp inn out1p out1n out2p out2n vddc vddq vss",
            "C1 out1p vss 1p", "C2 out2p vss 1p", "R1 out1n vss 1", "R2 out2n vss 1", "Rc vddc vss 10k", "Rq vddq vss 10k",
            f"B1 out1p vss I = ({t1} + {node1 * GM0:.6e}) * v(out1p) + {gm} * v(out2p) + 1e-4 * (v(inp) - v(inn))",
            f"B2 out2p vss I = {t2} * v(out2p) - {gm} * v(out1p)",
            f"B3 vss out1n I = v(vddq) > {latch_above} ? 0.2 : 0", ".ends"]


def standin_q(vddc, vddq, vc0=1.0501, vq0=1.1006, slope=3.7):
    return (vddc - 0.5) / (vc0 - 0.5) / (0.1 - slope * (vddq - vq0))


def grid_slopes(vc0=1.0501, vq0=1.1006, slope=3.7):
    """fc and 1/Q per code of each knob of grid_block near its Q 10 point, as rubiq predict writes them."""
    fc_per_code = 100e6 * STEP / (vc0 - 0.5)
    return {"fc_per_code_c": fc_per_code, "fc_per_code_q": 0.0,
            "inverse_q_per_code_c": -0.1 * STEP / (vc0 - 0.5), "inverse_q_per_code_q": -slope * STEP}


def write_prediction(path, code_c, code_q, slopes=None, corner="tt", **entry):
    data = {"corners": {corner: {"reached": True, "fixed": False, "vddc_code": code_c, "vddq_code": code_q,
                                 "knob_slopes": slopes or grid_slopes(), **entry}}}
    path.write_text(json.dumps(data))
    return path


def standin_setup(folder, block_lines, corner=TT):
    """A bench set-up whose netlist is a behavioural block and whose header loads the corner's models."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "block.spice"
    netlist.write_text("\n".join(["* stand-in block", *block_lines]) + "\n")
    header = "\n".join(corner.model_lines())
    return Setup(corner, load_biquad(ROOT / "design" / "gmc_biquad.toml"), header, str(netlist), folder / "run")
