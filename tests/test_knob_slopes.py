import math
from pathlib import Path

import numpy as np
import pytest

from rubiq.search import replica
from rubiq.response import signed_q
from rubiq.corners import find_corner
from rubiq.design import load_biquad, read_target
from rubiq.fit import load_fit
from rubiq.model import biquad_point, crossing, unit_of
from rubiq.rules import q_band
from rubiq.sizing import predict_corner
from rubiq.spice import SimulationError, biquad_netlist, read_columns, run_ngspice
from rubiq.tuning import _polynomial

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIT = ROOT / "build" / "rubiq" / "fit"
DESIGN_PATH = ROOT / "design" / "gmc_biquad.toml"
DESIGN = load_biquad(DESIGN_PATH)
CORNER = find_corner("tt", ROOT / "signoff" / "gmc_biquad.limits.toml")

SWEEP = (80e6, 125e6, 1801)  # 25 kHz steps, so the peak sample sits within 0.25% of a half bandwidth
SLOPE_MV = 2  # one regulator code either side of the tuned VDDQ
SPAN_MV = (-8, -4, 0, 4, 8)  # brackets both ends of the Q band at tt, where the model puts them 11 mV apart
GAP_WINDOW = 0.05  # V, trip points of the fit that the Q budget takes its gm gap from


# MEASUREMENT

def simulated_q(path):
    """Signed Q of the differential response in one wrdata file; a sweep without a peak inside fails."""
    frequency, data = read_columns(path, 2)
    reading = signed_q(frequency, data[:, 0] + 1j * data[:, 1])
    if reading is None:
        raise SimulationError(f"{path}: no resonance peak inside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return reading.q


def vddq_at(volts, qs, level):
    """VDDQ where Q rises through level, by linear interpolation of 1/Q between the sweep points."""
    found = crossing(list(volts), [1 / q - 1 / level for q in qs])
    if found is None:
        raise SimulationError(f"Q does not rise through {level:g} over {[round(v, 4) for v in volts]} V "
                              f"(Q {[round(q, 3) for q in qs]})")
    return found


def knob_deck(vddc, copies):
    """One block for each tag, with its own VDDQ and any extra elements on its output nodes."""
    start, stop, points = SWEEP
    lines = ["* rubiq knob slopes: schematic-level gmc_biquad copies at one VDDC", *CORNER.model_lines(),
             biquad_netlist(DESIGN, "gmc_biquad"), f"Vc vddc 0 {vddc:.6f}", *replica(DESIGN),
             "Vinp inp vcm dc 0 ac 0.5", "Vinn inn vcm dc 0 ac 0.5 180"]
    probes = []
    for tag, (vddq, extra) in copies.items():
        lines += [f"Vq_{tag} vddq_{tag} 0 {vddq:.6f}",
                  f"Xdut_{tag} inp inn {tag}_1p {tag}_1n {tag}_2p {tag}_2n vddc vddq_{tag} 0 gmc_biquad", *extra]
        probes.append(f"real(v({tag}_1p)-v({tag}_1n)) imag(v({tag}_1p)-v({tag}_1n))")
    lines += [".control", "op", f"ac lin {points} {start:g} {stop:g}"]
    lines += [f"wrdata {tag}.dat {probe}" for tag, probe in zip(copies, probes)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_copies(vddc, copies, folder, kit):
    run_ngspice(knob_deck(vddc, copies), folder, "knob", kit=kit)
    return {tag: simulated_q(Path(folder) / f"{tag}.dat") for tag in copies}


# MODEL AND SIMULATION AT THE TUNED POINT

@pytest.fixture(scope="module")
def model():
    assert (FIT / "tt.json").is_file(), "run make fit before the tests"
    fit = load_fit(FIT / "tt.json", CORNER)
    fc, q = read_target(DESIGN_PATH)
    # the simulated block has no wiring, so the model is given none; its figures belong to the tuned knob
    # codes, which is where the block is simulated
    prediction = predict_corner(fit, DESIGN, CORNER, fc, q, wiring=())
    assert prediction.reached, prediction.note
    return fit, prediction


def point_of(fit, vddc, vddq, **changes):
    return biquad_point(fit, DESIGN, vddc, vddq, cap_scale=CORNER.cap_scale, wiring=(), **changes)


def model_q(point):
    return 1 / _polynomial(point)[1]


def gm_gap(fit, vddc, vddq):
    """Worst gm gap between table lookup and the fit's own ngspice trip points near either supply."""
    gap = 0.0
    for unit in {unit_of(DESIGN, role) for role in DESIGN.pairs}:
        tables, trip = fit.tables(*unit), fit.trip_table(*unit)
        for vdd, vtrip, gm in zip(trip["vdd"], trip["vtrip"], trip["gm_inv"]):
            if min(abs(vdd - vddc), abs(vdd - vddq)) <= GAP_WINDOW + 1e-9:
                gap = max(gap, abs(tables.inverter(vdd, vtrip, vtrip)["gm"] / gm - 1))
    return gap


@pytest.fixture(scope="module")
def simulated(model, tmp_path_factory, kit):
    fit, prediction = model
    vddq = prediction.vddq
    copies = {f"s{k}": (vddq + 1e-3 * mv, []) for k, mv in enumerate(SPAN_MV)}
    copies["down"] = (vddq - 1e-3 * SLOPE_MV, [])
    copies["up"] = (vddq + 1e-3 * SLOPE_MV, [])

    # the GEN gm gap of the Q budget as a floating conductance across each node pair: the differential
    # half circuit sees twice its value, and at DC both sides sit at one common mode, so no bias moves
    gap = gm_gap(fit, prediction.vddc, vddq)
    base = point_of(fit, prediction.vddc, vddq)
    boosted = point_of(fit, prediction.vddc, vddq, gm_scale={"gen1": 1 + gap, "gen2": 1 + gap})
    extra = [f"Ggen{i} gen_{i}p gen_{i}n gen_{i}p gen_{i}n {(boosted.g[i - 1][i - 1] - base.g[i - 1][i - 1]) / 2:.6e}"
             for i in (1, 2)]
    copies["gen"] = (vddq, extra)

    q = run_copies(prediction.vddc, copies, tmp_path_factory.mktemp("knob"), kit)
    q["centre"] = q[f"s{SPAN_MV.index(0)}"]
    return {"q": q, "gap": gap, "base": base, "boosted": boosted}


# KNOB SLOPE

def test_q_knob_slope(model, simulated):
    _, prediction = model
    q = simulated["q"]
    slope = (q["up"] - q["down"]) / (2e-3 * SLOPE_MV)
    print(f"dQ/dVDDQ at VDDC {prediction.vddc:.3f} V, VDDQ {prediction.vddq:.3f} V: model {prediction.dq_dvddq:.1f}/V, "
          f"ngspice {slope:.1f}/V (Q {q['down']:.4f} to {q['up']:.4f})")
    assert slope > 0 and prediction.dq_dvddq > 0
    # dQ/dVDDQ = -Q^2 d(1/Q)/dVDDQ, so a 1% Q error counts twice. An error of 1% of 1/Q that swings from one
    # sign at Q 8 to the other at Q 12 moves d(1/Q)/dVDDQ by (1/8 + 1/12) / (1/8 - 1/12) = 5 times 1%, and
    # 10% holds both
    assert prediction.dq_dvddq == pytest.approx(slope, rel=0.10)


# VDDQ SPAN OF THE Q BAND

def test_vddq_span_of_q_band(model, simulated):
    fit, prediction = model
    volts = [prediction.vddq + 1e-3 * mv for mv in SPAN_MV]
    qs = [simulated["q"][f"s{k}"] for k in range(len(SPAN_MV))]
    low, high = (vddq_at(volts, qs, level) for level in q_band(10.0))
    span = 1e3 * (high - low)

    # the same five points of the model, interpolated alike, must give the model's own span
    model_qs = [model_q(point_of(fit, prediction.vddc, v)) for v in volts]
    sampled = 1e3 * (vddq_at(volts, model_qs, q_band(10.0)[1]) - vddq_at(volts, model_qs, q_band(10.0)[0]))
    print(f"VDDQ span of Q {q_band(10.0)[0]:g} to {q_band(10.0)[1]:g}: model {prediction.vddq_span_mv:.2f} mV "
          f"(sampled {sampled:.2f} mV), ngspice {span:.2f} mV from {1e3 * low:.2f} to {1e3 * high:.2f} mV")
    assert sampled == pytest.approx(prediction.vddq_span_mv, rel=0.01)
    # each end moves by 1% of its 1/Q over the slope of 1/Q, and at worst in opposite directions that is
    # (1/8 + 1/12) / (1/8 - 1/12) = 5 times 1%, so 10% leaves room for a slope error of the same size
    assert prediction.vddq_span_mv == pytest.approx(span, rel=0.10)


# Q BUDGET

# The fit_gm term is reported on its own and is a change of the half-circuit conductance alone, which a floating
# conductance across each node pair reproduces exactly without moving the bias. The capacitance term cannot be
# rebuilt alike: without wiring its wiring part is zero, and its device part scales the fitted gate-drain terms,
# which are not reciprocal and so cannot be drawn as capacitors.

def test_q_budget_fit_gm(model, simulated):
    fit, prediction = model
    reported = prediction.q_budget["fit_gm"]
    base, boosted = simulated["base"], simulated["boosted"]
    signed = 100 * (model_q(boosted) / model_q(base) - 1)
    q = simulated["q"]
    change = 100 * (q["gen"] / q["centre"] - 1)
    print(f"fit_gm at gm gap {100 * simulated['gap']:.3f}%: model {reported:.4f}% ({signed:+.4f}% signed), "
          f"ngspice {change:+.4f}% (Q {q['centre']:.4f} to {q['gen']:.4f})")
    # the gap found here must be the one the budget used, or the comparison below is of two different things
    assert abs(signed) == pytest.approx(reported, rel=1e-6)
    assert math.copysign(1, change) == math.copysign(1, signed)
    # Q changes by the share -Q dT1 C22 / sqrt(b0 b2), with dT1 the same in both. The 1% Q error
    # adds to the error of sqrt(C22 / C11 / gm3 / gm4), which the half-circuit matrix test holds to 5% through
    # C and 2% through G, so 10% covers the sum
    assert reported == pytest.approx(abs(change), rel=0.10)


# MEASUREMENT TESTS

@pytest.mark.parametrize("case, message", [("knob_no_peak.dat", "no resonance peak"),
                                           ("knob_absent.dat", "no data written"),
                                           ("wrdata_garbled.dat", "unreadable")])
def test_simulated_q_refused(case, message):
    with pytest.raises(SimulationError, match=message):
        simulated_q(CASES / case)


def test_simulated_q_of_written_response(tmp_path):
    frequency = np.linspace(80e6, 125e6, 1801)
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * 1e8
    for q in (10.0, -10.0):
        response = -s * w0 / (s * s + s * w0 / q + w0 * w0)
        rows = np.column_stack([frequency, response.real, frequency, response.imag])
        np.savetxt(tmp_path / "response.dat", rows)
        assert simulated_q(tmp_path / "response.dat") == pytest.approx(q, rel=1e-3)


def test_vddq_at_just_inside_and_past_sweep():
    volts = [1.0, 1.004, 1.008]
    assert vddq_at(volts, [7.0, 9.0, 12.01], 12.0) == pytest.approx(1.008, abs=1e-5)
    assert vddq_at(volts, [7.0, 9.0, 12.0], 12.0) == pytest.approx(1.008)
    assert vddq_at(volts, [7.99, 9.0, 11.0], 8.0) == pytest.approx(1.0, abs=5e-5)
    with pytest.raises(SimulationError, match="does not rise through 12"):
        vddq_at(volts, [7.0, 9.0, 11.99], 12.0)
    with pytest.raises(SimulationError, match="does not rise through 8"):
        vddq_at(volts, [8.01, 9.0, 11.0], 8.0)


def test_vddq_at_refuses_a_falling_q():
    # a knob whose Q falls with VDDQ has its sense swapped, and no crossing is read from it
    with pytest.raises(SimulationError, match="does not rise"):
        vddq_at([1.0, 1.004, 1.008], [12.5, 10.0, 7.5], 8.0)
    share = (1 / 7.5 - 1 / 8) / (1 / 7.5 - 1 / 10)
    assert vddq_at([1.0, 1.004, 1.008], [7.5, 10.0, 12.5], 8.0) == pytest.approx(1.0 + 0.004 * share)
