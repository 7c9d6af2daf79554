import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from rubiq.search import replica
from rubiq.corners import find_corner
from rubiq.design import load_biquad
from rubiq.fit import BOLTZMANN, load_fit
from rubiq.model import BiquadPoint, biquad_point
from rubiq.noise import (POINTS, NoiseError, closed_form, in_band, measure_noise, model_noise,
                         node_transfer, read_spectra, sweep)
from rubiq.search import printed, tune_block
from rubiq.sizing import _noise
from rubiq.spice import SimulationError, biquad_netlist, read_columns, run_ngspice
from rubiq.tuning import Tuned, measure
from standins import grid_slopes, standin_setup, write_prediction

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = load_biquad(ROOT / "design" / "gmc_biquad.toml")
TT = find_corner("tt")
KELVIN = 27 + 273.15


# INTEGRATION AND REFERRAL

def bandpass(f0=100e6, q=10.0, gm1=1e-4, c=1e-12, t2=0.0, gm3=None):
    """Half circuit of a Gm-C biquad with all damping at node 1 (node 2 lossless unless t2 is given)."""
    gm = 2 * math.pi * f0 * c
    return BiquadPoint(0.6, 0.6, [[gm / q, gm], [-(gm3 or gm), t2]], [[c, 0.0], [0.0, c]], 0.6, gm1, 0.0)


def spectra(point, frequency, currents):
    """Gain and output density of both halves for noise current densities injected at node 1 and node 2."""
    transfer = node_transfer(point, frequency)
    parts = {f"node{k + 1}": 2 * np.abs(transfer[:, k]) ** 2 * current for k, current in enumerate(currents)}
    return point.response(frequency), parts


def test_band_edges_and_flat_noise_are_exact():
    # a node-1 current refers to the input by 1/gm1 at every frequency, so its input density is flat
    point, current = bandpass(), 4 * BOLTZMANN * KELVIN * 50e-6
    frequency = sweep(100e6, 10.0)
    gain, parts = spectra(point, frequency, (current, 0.0))
    band = in_band(frequency, gain, parts["node1"])
    # exact for a second-order bandpass: fhi - flo = f0 / Q and flo fhi = f0^2
    assert band.bandwidth == pytest.approx(10e6, rel=1e-4)
    assert band.fc == pytest.approx(100e6, rel=1e-6)
    assert band.q == pytest.approx(10.0, rel=1e-4)
    hand = math.sqrt(2 * current * 10e6) / 1e-4
    assert band.input_uvrms == pytest.approx(1e6 * hand, rel=1e-4)
    # peak gain gm1 / T1: 1e-4 / 62.83e-6
    assert band.gain_db == pytest.approx(20 * math.log10(1e-4 / (2 * math.pi * 100e6 * 1e-12 / 10)), abs=1e-3)


def test_output_noise_against_a_direct_integral():
    point, current = bandpass(), 1e-22
    frequency = sweep(100e6, 10.0)
    gain, parts = spectra(point, frequency, (current, 0.0))
    band = in_band(frequency, gain, parts["node1"])
    fine = np.linspace(band.flo, band.fhi, 200001)
    w, c, gm, t = 2 * math.pi * fine, 1e-12, 2 * math.pi * 100e6 * 1e-12, 2 * math.pi * 100e6 * 1e-12 / 10
    density = 2 * current / (t ** 2 + (w * c - gm ** 2 / (w * c)) ** 2)
    assert band.output_uvrms == pytest.approx(1e6 * math.sqrt(np.trapezoid(density, fine)), rel=1e-4)


def test_node_two_noise_is_referred_at_each_frequency():
    # through gm4 / (jw C2) and back by the gain, a node-2 current has input density (gm4 / w C2 gm1)^2 i^2,
    # whose integral over the band is BW / f0^2 exactly; referred by the gain at fc alone it would not be
    point, current = bandpass(), 1e-22
    frequency = sweep(100e6, 10.0)
    gain, parts = spectra(point, frequency, (0.0, current))
    band = in_band(frequency, gain, parts["node2"])
    gm = 2 * math.pi * 100e6 * 1e-12
    hand = 2 * current * (gm / (2 * math.pi * 1e-12)) ** 2 / 1e-4 ** 2 * 10e6 / 100e6 ** 2
    assert band.input_uvrms == pytest.approx(1e6 * math.sqrt(hand), rel=1e-4)


@pytest.mark.parametrize("centre", [98e6, 102e6], ids=["low", "high"])
def test_off_centre_band_either_side(centre):
    # the sweep is centred on a guess 2 MHz off the true fc, once on each side
    point, current = bandpass(), 1e-22
    frequency = sweep(centre, 10.0)
    gain, parts = spectra(point, frequency, (current, 0.0))
    band = in_band(frequency, gain, parts["node1"])
    assert band.fc == pytest.approx(100e6, rel=1e-5)
    assert band.input_uvrms == pytest.approx(1e6 * math.sqrt(2 * current * 10e6) / 1e-4, rel=1e-4)


@pytest.mark.parametrize("centre, inside", [(102.8e6, True), (102.9e6, False), (97.8e6, True), (97.75e6, False)])
def test_band_edge_just_inside_and_outside_the_sweep(centre, inside):
    # the edges lie at 95.125 and 105.125 MHz and the sweep spans 0.925 to 1.075 of its centre, so the lower
    # edge leaves it above a centre of 102.84 MHz and the upper edge below 97.79 MHz
    point = bandpass()
    frequency = sweep(centre, 10.0)
    gain, parts = spectra(point, frequency, (1e-22, 0.0))
    if inside:
        assert in_band(frequency, gain, parts["node1"]).fc == pytest.approx(100e6, rel=1e-5)
    else:
        with pytest.raises(NoiseError, match="not inside"):
            in_band(frequency, gain, parts["node1"])


def test_shares_add_in_squares():
    point = bandpass()
    frequency = sweep(100e6, 10.0)
    gain, parts = spectra(point, frequency, (3e-22, 1e-22))
    band = in_band(frequency, gain, sum(parts.values()), parts)
    assert math.hypot(*band.pairs.values()) == pytest.approx(band.input_uvrms, rel=1e-9)
    assert band.pairs["node1"] > band.pairs["node2"]


@pytest.mark.parametrize("fc, q", [(100e6, 1.0), (100e6, -10.0), (0.0, 10.0), (100e6, math.nan)])
def test_no_band_is_refused(fc, q):
    with pytest.raises(NoiseError, match="no -3 dB band"):
        sweep(fc, q)


def test_unusable_spectra_are_refused():
    frequency = sweep(100e6, 10.0)
    gain, parts = spectra(bandpass(), frequency, (1e-22, 0.0))
    with pytest.raises(NoiseError, match="same points"):
        in_band(frequency, gain, parts["node1"][:-1])
    with pytest.raises(NoiseError, match="rise"):
        in_band(frequency[::-1], gain, parts["node1"])
    with pytest.raises(NoiseError, match="finite"):
        in_band(frequency, gain, np.where(frequency > 100e6, np.nan, parts["node1"]))
    with pytest.raises(NoiseError, match="negative"):
        in_band(frequency, gain, -parts["node1"])


# THE PAPER'S CLOSED FORM

@pytest.mark.parametrize("gm1", [1e-4, 2.5e-5])
def test_model_meets_the_closed_form_at_equal_transconductors(gm1):
    # the closed form takes the band as symmetric about fc, which is 1/(4 Q^2) = 0.25% off the node-2 term
    point, currents = bandpass(gm1=gm1), (3e-22, 2e-22)
    frequency = sweep(100e6, 10.0)
    gain, parts = spectra(point, frequency, currents)
    band = in_band(frequency, gain, sum(parts.values()))
    assert band.input_uvrms == pytest.approx(1e6 * closed_form(point, currents, 100e6, 10.0), rel=0.003)


@pytest.mark.parametrize("gm3_scale", [0.8, 1.25])
def test_node_two_passes_through_gm4(gm3_scale):
    # gm3 != gm4 in both orders: the node-2 term follows gm4, the transconductor from node 2 to node 1
    f0, c = 100e6, 1e-12
    gm4 = 2 * math.pi * f0 * c / math.sqrt(gm3_scale)
    point = BiquadPoint(0.6, 0.6, [[gm4 * math.sqrt(gm3_scale) / 10, gm4], [-gm4 * gm3_scale, 0.0]],
                        [[c, 0.0], [0.0, c]], 0.6, 1e-4, 0.0)
    frequency = sweep(f0, 10.0)
    gain, parts = spectra(point, frequency, (0.0, 1e-22))
    band = in_band(frequency, gain, parts["node2"])
    assert band.fc == pytest.approx(f0, rel=1e-5)
    assert band.input_uvrms == pytest.approx(1e6 * closed_form(point, (0.0, 1e-22), f0, 10.0), rel=0.003)
    swapped = BiquadPoint(0.6, 0.6, [[point.g[0][0], -point.g[1][0]], [-point.g[0][1], 0.0]], point.c, 0.6, 1e-4, 0.0)
    assert abs(closed_form(swapped, (0.0, 1e-22), f0, 10.0) / closed_form(point, (0.0, 1e-22), f0, 10.0) - 1) > 0.1


# THE BENCH'S DECK ON A STAND-IN

GM0 = 2 * math.pi * 100e6 * 1e-12
GM1 = 1e-4
NOISY = (50e3, 200e3)  # ohm, the only noise of the stand-in: a resistor on node 1 and one on node 2


def standin_block(vc0=1.0501, vq0=1.1006, slope=3.7):
    """A behavioural gmc_biquad, as the tune bench's stand-in: fc follows VDDC and all damping sits on node 1.

    A resistor on each node carries thermal noise, and a noiseless source takes its conductance back out,
    so the tuned point is that of the stand-in without them and node 2 stays lossless. The n outputs mirror
    the p outputs without noise, so a bench that reads one output half for the gain or the noise is 2 off.
    """
    gm = f"({GM0:.6e} * (v(vddc) - 0.5) / {vc0 - 0.5:.6f})"
    damping = f"({GM0:.6e} * (0.1 - {slope} * (v(vddq) - {vq0})))"
    r1, r2 = NOISY
    return [".subckt gmc_biquad inp inn out1p out1n out2p out2n vddc vddq vss",
            "C1 out1p vss 1p", "C2 out2p vss 1p", "B1n out1n vss V = -v(out1p)", "B2n out2n vss V = -v(out2p)",
            "Rc vddc vss 10k", "Rq vddq vss 10k", f"Rn1 out1p vss {r1:g}", f"Rn2 out2p vss {r2:g}",
            f"B1 out1p vss I = ({damping} - {1 / r1:.6e}) * v(out1p) + {gm} * v(out2p) + {GM1:g} * (v(inp) - v(inn))",
            f"B2 out2p vss I = -{1 / r2:.6e} * v(out2p) - {gm} * v(out1p)", ".ends"]


def standin_bench(folder):
    """The noise bench's search and deck on the stand-in, started from its own codes and knob slopes."""
    bench = standin_setup(folder, standin_block())
    prediction = write_prediction(folder / "prediction.json", 125, 150, grid_slopes())
    tuning = tune_block(bench, prediction)
    point = tuning.point
    tuned = {"vddc": TT.volts(point.code_c), "vddq": TT.volts(point.code_q)}
    return tuned, measure_noise(bench, point)


def test_bench_deck_against_hand_values(tmp_path, kit):
    tuned, band = standin_bench(tmp_path)
    gm = GM0 * (tuned["vddc"] - 0.5) / (1.0501 - 0.5)
    damping = GM0 * (0.1 - 3.7 * (tuned["vddq"] - 1.1006))
    f0, bandwidth = gm / (2 * math.pi * 1e-12), damping / (2 * math.pi * 1e-12)
    assert band.fc == pytest.approx(f0, rel=1e-3)
    assert band.bandwidth == pytest.approx(bandwidth, rel=2e-3)
    assert band.gain_db == pytest.approx(20 * math.log10(2 * GM1 / damping), abs=0.01)

    # differential input of 1 V: node-1 noise is flat at the input, node-2 noise falls as (f0 / f)^2 there
    r1, r2 = NOISY
    node1 = 4 * BOLTZMANN * KELVIN / r1 * bandwidth / GM1 ** 2
    node2 = 4 * BOLTZMANN * KELVIN / r2 * (gm / (2 * math.pi * 1e-12)) ** 2 / GM1 ** 2 * bandwidth / f0 ** 2
    assert band.input_uvrms == pytest.approx(1e6 * math.sqrt(node1 + node2), rel=0.01)
    # node 1 alone is kT/C of 1 pF (64 uVrms) times 2 / pi and the share of the damping that Rn1 carries,
    # over the peak gain squared: 18.4 of the 20.6 uVrms seen
    share = 1 / (r1 * damping)
    assert math.sqrt(node1) == pytest.approx(math.sqrt(BOLTZMANN * KELVIN / 1e-12 * 2 / math.pi * share) * damping / GM1,
                                             rel=1e-9)


# THE TOOL AGAINST THE SCHEMATIC-LEVEL BLOCK

VDDC, VDDQ = 1.076, 1.066  # the codes the noise bench tuned the extracted block to at tt (138 and 133)


def read_raw(path):
    """Vectors of an ngspice ascii raw file, by name."""
    lines = Path(path).read_text().splitlines()
    try:
        start, values = lines.index("Variables:"), next(k for k, line in enumerate(lines) if line.startswith("Values:"))
    except (ValueError, StopIteration):
        raise SimulationError(f"{path}: no variables or values") from None
    names = [line.split()[1] for line in lines[start + 1:values]]
    numbers = [float(line.split()[-1]) for line in lines[values + 1:] if line.strip()]
    if not names or len(numbers) % len(names):
        raise SimulationError(f"{path}: {len(numbers)} values for {len(names)} vectors")
    table = np.array(numbers).reshape(-1, len(names))
    return {name: table[:, k] for k, name in enumerate(names)}


@pytest.fixture(scope="module")
def schematic(tmp_path_factory, kit):
    """.noise of the schematic-level block at the bench's tt supplies, with each device's contribution."""
    fit = load_fit(ROOT / "build" / "rubiq" / "fit" / "tt.json", TT)
    point = biquad_point(fit, DESIGN, VDDC, VDDQ, cap_scale=TT.cap_scale)
    response = measure(point)
    model = model_noise(fit, DESIGN, point, VDDC, VDDQ, response.fc, response.q)
    frequency = sweep(response.fc, response.q)
    lines = ["* noise of the schematic-level gmc_biquad", *TT.model_lines(), biquad_netlist(DESIGN),
             f"Vc vddc 0 {VDDC}", f"Vq vddq 0 {VDDQ}", *replica(DESIGN), "Vinp inp vcm dc 0 ac 0.5",
             "Vinn inn vcm dc 0 ac 0.5 180", "Xdut inp inn out1p out1n out2p out2n vddc vddq 0 gmc_biquad", ".control",
             f"ac lin {POINTS} {frequency[0]:.6e} {frequency[-1]:.6e}",
             "wrdata gain.dat real(v(out1p) - v(out1n)) imag(v(out1p) - v(out1n))",
             f"noise v(out1p, out1n) vinp lin {POINTS} {frequency[0]:.6e} {frequency[-1]:.6e} 1",
             "setplot noise1", "set filetype=ascii", "write noise.raw", ".endc", ".end"]
    folder = tmp_path_factory.mktemp("schematic")
    run_ngspice("\n".join(lines) + "\n", folder, "noise", kit=kit)
    gain_frequency, data = read_columns(folder / "gain.dat", 2)
    vectors = read_raw(folder / "noise.raw")
    assert np.allclose(vectors["frequency"], gain_frequency, rtol=1e-7)
    # each device's total is the vector named after its model, without a mechanism suffix
    pairs = {}
    for name, density in vectors.items():
        found = re.fullmatch(r"onoise_n\.xdut\.x(\w+)\.xm[np][ab]\.nsg13_lv_[np]mos", name)
        if found:
            pairs[found.group(1)] = pairs.get(found.group(1), 0.0) + density ** 2
    band = in_band(gain_frequency, data[:, 0] + 1j * data[:, 1], vectors["onoise_spectrum"] ** 2, pairs)
    return model, band


def test_tool_against_schematic_noise(schematic):
    # seen: 469.5 uVrms from the tool against 467.5 from .noise, fc and Q within 0.02%
    model, band = schematic
    assert model.q == pytest.approx(band.q, rel=0.01)
    assert model.input_uvrms == pytest.approx(band.input_uvrms, rel=0.02)


def test_each_pair_against_schematic_noise(schematic):
    # seen: every pair within 0.7%, gm3 and gm4 the largest at 213 uVrms and gm1 the least at 71 uVrms
    model, band = schematic
    assert set(band.pairs) == set(model.pairs)
    for role, value in band.pairs.items():
        assert model.pairs[role] == pytest.approx(value, rel=0.03), role


def test_prediction_carries_the_shares():
    fit = load_fit(ROOT / "build" / "rubiq" / "fit" / "tt.json", TT)
    point = biquad_point(fit, DESIGN, VDDC, VDDQ, cap_scale=TT.cap_scale)
    response = measure(point)
    total, pairs = _noise(fit, DESIGN, Tuned(VDDC, VDDQ, point, response, True), response)
    assert 1e6 * total == pytest.approx(math.sqrt(sum(v * v for v in pairs.values())), rel=1e-9)
    assert set(pairs) == set(DESIGN.fingers)


# UNREADABLE OUTPUT

@pytest.mark.parametrize("case, message", [
    ("noise_garbled.dat", "unreadable"),
    ("noise_short.dat", "differ"),
    ("noise_shifted.dat", "differ"),
    ("noise_empty.dat", "empty"),
    (None, "no data written"),
])
def test_unusable_noise_output_fails(tmp_path, case, message):
    shutil.copy(CASES / "noise_gain.dat", tmp_path / "gain.dat")
    if case:
        shutil.copy(CASES / case, tmp_path / "noise.dat")
    with pytest.raises(SimulationError, match=message):
        read_spectra(tmp_path)


def test_good_output_reads(tmp_path):
    shutil.copy(CASES / "noise_gain.dat", tmp_path / "gain.dat")
    shutil.copy(CASES / "noise_good.dat", tmp_path / "noise.dat")
    frequency, gain, density = read_spectra(tmp_path)
    assert len(frequency) == 5 and density[0] == pytest.approx(9.49447573e-08 ** 2)
    assert gain[0] == pytest.approx(-0.385893675 - 0.483184937j)


@pytest.mark.parametrize("name, message", [("q_tuned", "unreadable"), ("fc_tuned", "prints no")])
def test_unusable_log_fails(name, message):
    log = (CASES / "noise_log_garbled.txt").read_text()
    with pytest.raises(SimulationError, match=message):
        printed(log, ["vddc", name])
