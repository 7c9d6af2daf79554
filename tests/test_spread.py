import json
import math
from pathlib import Path

import numpy as np
import pytest

from rubiq import fit as fitting
from rubiq.response import signed_q
from rubiq.corners import find_corner
from rubiq.design import load_biquad
from rubiq.fit import FitError, load_fit
from rubiq.model import unit_of
from rubiq import sizing
from rubiq.rules import rules
from rubiq.sizing import Prediction, _mismatch_sigma, _spreads
from rubiq.spice import SimulationError, biquad_netlist, read_columns, run_ngspice
from rubiq.tuning import Tuned, tune

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIT = ROOT / "build" / "rubiq" / "fit"
DESIGN = load_biquad(ROOT / "design" / "gmc_biquad.toml")
CORNER = find_corner("tt", ROOT / "signoff" / "gmc_biquad.limits.toml")

SAMPLES = 40  # seeds 1 to 40
SWEEP = (80e6, 125e6, 1801)  # 25 kHz steps; the peak is refined by a parabola through three samples
STEP = 2e-3  # V, one regulator code either side of the tuned supplies
# A sigma of 40 samples is uncertain by 1/sqrt(2 * 39) = 11% and the fit's finger sigma of 240 draws
# by 5%, so 25% is about two of their joint sigmas. The spread taken at the 1.2 V finger sigma and
# without the cross term of the knobs gave 0.71 (VDDC) and 0.57 (VDDQ) of this Monte Carlo.
TOLERANCE = 0.25


# MONTE CARLO OF THE SCHEMATIC BLOCK

def block_deck(library, vin, control):
    lines = ["* rubiq spread: schematic-level gmc_biquad at fixed supplies", f".lib cornerMOSlv.lib {library}",
             f".lib cornerCAP.lib cap_{CORNER.cap}", f".temp {CORNER.temp:g}", biquad_netlist(DESIGN, "gmc_biquad"),
             "Vc vddc 0 1", "Vq vddq 0 1", f"Vcm vcm 0 {vin:.6f}", "Vinp inp vcm dc 0 ac 0.5", "Vinn inn vcm dc 0 ac 0.5 180",
             "Xdut inp inn o1p o1n o2p o2n vddc vddq 0 gmc_biquad", ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def response_lines(vddc, vddq, name):
    start, stop, points = SWEEP
    return [f"alter Vc dc = {vddc:.6f}", f"alter Vq dc = {vddq:.6f}", f"ac lin {points} {start:g} {stop:g}",
            f"wrdata {name} real(v(o1p)-v(o1n)) imag(v(o1p)-v(o1n))", "destroy all"]


def log_fc_and_inverse_q(path):
    """log fc at the interpolated peak of the magnitude and 1/Q signed by the phase slope; a sweep without a
    peak inside fails."""
    frequency, data = read_columns(path, 2)
    reading = signed_q(frequency, data[:, 0] + 1j * data[:, 1])
    if reading is None:
        raise SimulationError(f"{path}: no resonance peak inside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.array([math.log(reading.peak), 1 / reading.q])


def knob_spreads(states, slopes):
    """Sigma of the knob moves that restore fc and Q in each sample, through the inverse of the knob slopes."""
    moves = np.linalg.solve(slopes, (states - states.mean(axis=0)).T).T
    return np.std(moves, axis=0, ddof=1)


@pytest.fixture(scope="module")
def measured(tmp_path_factory, kit):
    assert (FIT / "tt.json").is_file(), "run make fit before the tests"
    fit = load_fit(FIT / "tt.json", CORNER)
    # the schematic has no wiring, so the tool is tuned without it too
    tuned = tune(fit, DESIGN, CORNER, 100e6, 10, wiring=())
    vin = fit.tables(*unit_of(DESIGN, "gm1")).trip(tuned.vddc)
    folder = tmp_path_factory.mktemp("spread")

    offsets = {"c_up": (STEP, 0), "c_down": (-STEP, 0), "q_up": (0, STEP), "q_down": (0, -STEP)}
    control = [line for name, (dc, dq) in offsets.items()
               for line in response_lines(tuned.vddc + dc, tuned.vddq + dq, name)]
    run_ngspice(block_deck(f"mos_{CORNER.process}", vin, control), folder / "nominal", "nominal", kit=kit)
    state = {name: log_fc_and_inverse_q(folder / "nominal" / name) for name in offsets}
    slopes = np.column_stack([(state["c_up"] - state["c_down"]) / (2 * STEP), (state["q_up"] - state["q_down"]) / (2 * STEP)])

    seeds = " ".join(str(seed) for seed in range(1, SAMPLES + 1))
    control = [f"foreach seed {seeds}", "setseed $seed", "mc_source",
               *response_lines(tuned.vddc, tuned.vddq, "sample$seed"), "end"]
    run_ngspice(block_deck(f"mos_{CORNER.process}_mismatch", vin, control), folder / "mc", "mc", kit=kit)
    states = np.array([log_fc_and_inverse_q(folder / "mc" / f"sample{seed}") for seed in range(1, SAMPLES + 1)])
    simulated = knob_spreads(states, slopes)
    predicted = _spreads(fit, DESIGN, CORNER, tuned, ())
    return {"VDDC": (predicted[0], simulated[0]), "VDDQ": (predicted[1], simulated[1])}


# TOOL AGAINST THE MONTE CARLO

@pytest.mark.parametrize("knob", ["VDDC", "VDDQ"])
def test_spread_against_monte_carlo(measured, knob):
    predicted, simulated = measured[knob]
    assert predicted == pytest.approx(simulated, rel=TOLERANCE), (
        f"{knob}: tool {1e3 * predicted:.2f} mV, Monte Carlo of {SAMPLES} samples {1e3 * simulated:.2f} mV")


def test_knob_spreads_follow_the_slopes():
    # 1/Q rises with VDDC as fast as it falls with VDDQ, so a pure fc error moves both knobs
    slopes = np.array([[3.0, 0.0], [3.5, -3.5]])
    states = np.array([[0.01, 0.0], [-0.01, 0.0]])
    spread = knob_spreads(states, slopes)
    assert spread[0] == pytest.approx(0.01 * math.sqrt(2) / 3.0)
    assert spread[1] == pytest.approx(spread[0])
    # the sense of a slope does not change a sigma, its size does
    assert knob_spreads(states, -slopes) == pytest.approx(spread)
    assert knob_spreads(states, 2 * slopes) == pytest.approx(spread / 2)


@pytest.mark.parametrize("state", [
    lambda vddc, vddq, scale: np.array([math.nan, math.inf]),  # real poles: no fc and no Q
    lambda vddc, vddq, scale: np.array([math.log(1e8), 0.1]),  # knobs without effect
])
def test_spread_without_a_figure_fails_its_rules(monkeypatch, state):
    monkeypatch.setattr(sizing, "_log_fc_and_inverse_q", lambda fit, design, corner, vddc, vddq, wiring, scale=None:
                        state(vddc, vddq, scale))
    tuned = Tuned(1.0, 1.0, None, None, True)
    sigma_vddc, sigma_vddq = _spreads(Sweep("spread_sweep.json"), DESIGN, CORNER, tuned, ())
    assert math.isnan(sigma_vddc) and math.isnan(sigma_vddq)
    prediction = Prediction(
        corner="tt", vddc=1.0, vddq=1.0, reached=True, note="", fc=1e8, q=10.0, gain_db=1.0, power_mw=0.5,
        noise_uvrms=400.0, a_cm=0.3, a_cm_worst=0.6, a_cm_worst_vddq=0.0, t1=5e-5, t2=5e-5, cm1=0.5, cm2=0.5,
        dq_dvddq=500.0, vddq_span_mv=8.0, sigma_vddc_mv=1e3 * sigma_vddc, sigma_vddq_mv=1e3 * sigma_vddq,
        parasitic_ratio=6.0, q_budget={}, stable_at_floor=True)
    failed = {r.rule for r in rules(prediction, CORNER, 10.0) if not r.passed}
    assert failed == {"vddc_spread", "vddq_spread"}


# FINGER SIGMA FROM THE FIT

class Sweep:
    """Stand-in for a fit that holds only the mismatch tables of one case file."""

    def __init__(self, case):
        self.path = CASES / case
        self.data = json.loads(self.path.read_text())

    def mismatch(self, wn, wp, length):
        return self.data


def test_finger_sigma_at_each_supply():
    sigma = _mismatch_sigma(Sweep("spread_sweep.json"), DESIGN, 1.0, 1.1)
    assert sigma["gm3"] == pytest.approx(0.06) and sigma["cm1"] == pytest.approx(0.06)
    assert sigma["gen1"] == pytest.approx(0.05) and sigma["gen2"] == pytest.approx(0.05)
    # the knobs swapped give the control pairs the core's sigma and the other way round
    swapped = _mismatch_sigma(Sweep("spread_sweep.json"), DESIGN, 1.1, 1.0)
    assert swapped["gm3"] == pytest.approx(0.05) and swapped["gen1"] == pytest.approx(0.06)


def test_supply_just_past_the_sweep():
    fit = Sweep("spread_sweep.json")
    assert _mismatch_sigma(fit, DESIGN, 1.3, 1.3)["gm3"] == pytest.approx(0.04)
    with pytest.raises(FitError, match="outside the mismatch sweep"):
        _mismatch_sigma(fit, DESIGN, 1.301, 1.0)
    with pytest.raises(FitError, match="outside the mismatch sweep"):
        _mismatch_sigma(fit, DESIGN, 1.0, 0.899)


@pytest.mark.parametrize("case, message", [
    ("spread_no_sweep.json", "no mismatch over supply"),
    ("spread_garbled_sweep.json", "garbled"),
    ("spread_unreadable_sweep.json", "unreadable"),
])
def test_sweep_missing_or_garbled(case, message):
    with pytest.raises(FitError, match=message):
        _mismatch_sigma(Sweep(case), DESIGN, 1.0, 1.0)


def _sweep_from_log(monkeypatch, tmp_path, case):
    log = (CASES / case).read_text()
    monkeypatch.setattr(fitting, "run_ngspice", lambda *args, **kwargs: log)
    monkeypatch.setattr(fitting, "VDD_GRID", [1.0])
    return fitting._supply_sweep(CORNER, [(0.3, 0.6, 0.25)], [[0.5]], tmp_path, None, 2)["0.300/0.600/0.250"]


def test_fit_sweep_log_read(monkeypatch, tmp_path):
    sweep = _sweep_from_log(monkeypatch, tmp_path, "spread_log_good.txt")
    values = np.array([1e-5, 1.1e-5, 0.9e-5, 1e-5] * 4)
    assert sweep["draws"] == 2 * fitting.COPIES
    assert sweep["gm_sigma"] == pytest.approx([np.std(values / values.mean(), ddof=1)])


@pytest.mark.parametrize("case, message", [
    ("spread_log_garbled.txt", "unreadable line"),
    ("spread_log_short.txt", "1 of 2 supply mismatch samples"),
])
def test_fit_sweep_log_garbled_or_short(monkeypatch, tmp_path, case, message):
    with pytest.raises(SimulationError, match=message):
        _sweep_from_log(monkeypatch, tmp_path, case)
