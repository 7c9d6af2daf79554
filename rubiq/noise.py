import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .fit import BOLTZMANN, load_fit
from .model import biquad_point, small_signals, unit_of
from .estimates import block_size, wiring_estimate
from .search import bench_lines
from .spice import SimulationError, read_columns, run_ngspice
from .tuning import measure

EDGE_DB = 10 * math.log10(2)  # the -3 dB points, where the power gain is half its peak
SPAN = 0.75  # sweep reaches this many bandwidths either side of fc, so both edges lie inside
POINTS = 201  # over the sweep, about 130 of them inside the band


class NoiseError(SimulationError):
    pass


# IN-BAND NOISE

@dataclass
class Band:
    flo: float
    fhi: float
    fc: float
    q: float
    gain_db: float  # at the peak
    input_uvrms: float
    output_uvrms: float
    pairs: dict = None  # each source's share of input_uvrms, where the sources are known

    @property
    def bandwidth(self):
        return self.fhi - self.flo


def sweep(fc, q):
    """Frequencies that the bench and the tool both integrate over, centred on the tuned fc."""
    if not (fc > 0 and 1.0 < q < math.inf):
        raise NoiseError(f"no -3 dB band to integrate over (fc {fc:g} Hz, Q {q:g})")
    half = SPAN * fc / q
    return np.linspace(fc - half, fc + half, POINTS)


def _edge(frequency, level, k, step):
    """Frequency where level first falls through zero walking from sample k in the direction of step."""
    j = k
    while 0 <= j + step < len(frequency):
        if level[j + step] <= 0:
            a, b = level[j], level[j + step]
            return float(frequency[j] + (frequency[j + step] - frequency[j]) * a / (a - b))
        j += step
    return None


def _integral(frequency, values, low, high):
    """Trapezoidal integral of sampled values over [low, high], the ends interpolated linearly."""
    inside = (frequency > low) & (frequency < high)
    x = np.concatenate([[low], frequency[inside], [high]])
    y = np.concatenate([[np.interp(low, frequency, values)], values[inside], [np.interp(high, frequency, values)]])
    return float(np.sum((x[1:] - x[:-1]) * (y[1:] + y[:-1]) / 2))


def in_band(frequency, gain, density, sources=None):
    """Input-referred noise over the -3 dB band of the gain.

    density is the output noise in V^2/Hz and gain the complex transfer from the differential input to the
    same output, both sampled at frequency. Each frequency is referred to the input by its own gain, as the
    paper's derivation refers node-1 currents by 1/gm1 ("Analysis and Design of Inverter-Type Gm-C Bandpass
    Filter", section 3.3). sources maps a name to its own output density, for the share of each.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain, density = np.asarray(gain, dtype=complex), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 3 or gain.shape != frequency.shape or density.shape != frequency.shape:
        raise NoiseError("frequency, gain and noise must be sampled at the same points, at least three")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must rise")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise NoiseError("gain or noise holds a value that is not a finite number, or a negative density")

    power = np.abs(gain) ** 2
    if np.any(power <= 0):
        raise NoiseError("the gain is zero at some frequency")
    decibel = 10 * np.log10(power)
    k = int(np.argmax(decibel))
    level = decibel - (decibel[k] - EDGE_DB)
    flo, fhi = _edge(frequency, level, k, -1), _edge(frequency, level, k, 1)
    if flo is None or fhi is None:
        raise NoiseError(f"the -3 dB band is not inside {frequency[0]:g} to {frequency[-1]:g} Hz "
                         f"(peak at {frequency[k]:g} Hz)")

    referred = _integral(frequency, density / power, flo, fhi)
    fc = math.sqrt(flo * fhi)
    pairs = None
    if sources:
        pairs = {name: 1e6 * math.sqrt(_integral(frequency, np.asarray(part, dtype=float) / power, flo, fhi))
                 for name, part in sources.items()}
    return Band(flo, fhi, fc, fc / (fhi - flo), float(decibel[k]), 1e6 * math.sqrt(referred),
                1e6 * math.sqrt(_integral(frequency, density, flo, fhi)), pairs)


# THE TOOL'S MODEL

def model_spectra(fit, design, point, vddc, vddq, frequency):
    """Gain and output noise density of each pair role at node 1, from the half-circuit matrices.

    Each pair's noise current, 4 k T gamma n gm, is injected at the pair's own output node of each half.
    gamma is fitted from .noise of the unit inverter at its supply's trip point, so it holds every noise
    source of the device model at 100 MHz. The two halves are independent, so the differential density is
    twice that of one half.
    """
    temp = fit.data["corner"]["temp"] + 273.15
    transfer = node_transfer(point, frequency)
    parts = {}
    for role, (vdd, node, small) in small_signals(fit, design, point, vddc, vddq).items():
        gamma = fit.at_trip(*unit_of(design, role), vdd)["gamma"]
        current = 4 * BOLTZMANN * temp * gamma * design.fingers[role] * small["gm"]
        parts[role] = 2 * np.abs(transfer[:, node - 1]) ** 2 * current
    return point.response(frequency), parts


def node_transfer(point, frequency):
    """Node-1 half voltage per ampere injected at node 1 and at node 2, from (G + jwC)^-1, at each frequency."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    admittance = np.asarray(point.g)[None, :, :] + 1j * omega[:, None, None] * np.asarray(point.c)[None, :, :]
    return np.linalg.inv(admittance)[:, 0, :]


def model_noise(fit, design, point, vddc, vddq, fc, q):
    """The tool's in-band input-referred noise at one operating point, with each pair's share."""
    frequency = sweep(fc, q)
    gain, parts = model_spectra(fit, design, point, vddc, vddq, frequency)
    return in_band(frequency, gain, sum(parts.values()), parts)


def closed_form(point, currents, fc, q):
    """The paper's closed form over the band (section 3.3), with gm1 squared and both halves.

    currents holds the noise current density of one half at node 1 and node 2. The node-2 term passes
    through gm4, the transconductor from node 2 to node 1, and node 2 is taken as lossless.
    """
    bandwidth = fc / q
    node2 = (point.gm4 / (math.pi * point.c[1][1])) ** 2 / (4 * fc * fc - bandwidth * bandwidth)
    return math.sqrt(2 * bandwidth * (currents[0] + node2 * currents[1]) / point.g_input ** 2)


# BENCH

def noise_deck(header, lines, vddc, vddq, low, high):
    """AC and .noise from the differential input to node 1 at the tuned supplies."""
    return "\n".join([
        "* rubiq noise bench: in-band noise at node 1 of the tuned block", header, *lines, ".control",
        f"alter vc dc = {vddc:.6f}", f"alter vq dc = {vddq:.6f}",
        f"ac lin {POINTS} {low:.6e} {high:.6e}",
        "wrdata gain.dat real(v(out1p) - v(out1n)) imag(v(out1p) - v(out1n))",
        # the input source only names the gain that ngspice refers inoise by; the bench refers onoise itself
        f"noise v(out1p, out1n) vinp lin {POINTS} {low:.6e} {high:.6e}",
        "setplot noise1", "wrdata noise.dat onoise_spectrum", ".endc", ".end"]) + "\n"


def read_spectra(folder):
    """Gain and output noise density from the bench's two wrdata files, checked against each other."""
    frequency, data = read_columns(Path(folder) / "gain.dat", 2)
    noise_frequency, noise = read_columns(Path(folder) / "noise.dat", 1)
    if len(noise_frequency) != len(frequency) or not np.allclose(noise_frequency, frequency, rtol=1e-7):
        raise SimulationError(f"{folder}: the AC and noise sweeps differ ({len(frequency)} and "
                              f"{len(noise_frequency)} points)")
    return frequency, data[:, 0] + 1j * data[:, 1], noise[:, 0] ** 2


def tool_noise(corner, design, vddc, vddq, root="."):
    """The tool's figure at the bench's supplies, with the corner's fit and the wiring estimate of rubiq predict."""
    fit = load_fit(Path(root) / "build" / "rubiq" / "fit" / f"{corner.name}.json", corner)
    wiring = wiring_estimate(block_size(design)[0])
    point = biquad_point(fit, design, vddc, vddq, cap_scale=corner.cap_scale, wiring=wiring)
    response = measure(point) if point.w0 > 0 else None
    if response is None:
        raise NoiseError(f"the model has no resonance at {corner.name}, VDDC {vddc:.3f} V, VDDQ {vddq:.3f} V")
    return model_noise(fit, design, point, vddc, vddq, response.fc, response.q)


def measure_noise(bench, point):
    """In-band noise of the block at the tuned codes, over a sweep centred on the tuned fc."""
    if not point.q > 1:
        raise NoiseError(f"{bench.folder}: the block tuned to Q {point.q:g}, which has no -3 dB band")
    frequency = sweep(point.fc, point.q)
    lines = bench_lines(bench.netlist, bench.design)
    vddc, vddq = bench.corner.volts(point.code_c), bench.corner.volts(point.code_q)
    run_ngspice(noise_deck(bench.header, lines, vddc, vddq, frequency[0], frequency[-1]), bench.folder, "noise")
    frequency, gain, density = read_spectra(bench.folder)
    return in_band(frequency, gain, density)


def noise_bench(bench, tuning, root="."):
    """The extracted block tuned as the tune bench tunes it, its in-band input-referred noise from .noise, and
    the tool's figure at the same supplies."""
    point = tuning.point
    band = measure_noise(bench, point)
    vddc, vddq = bench.corner.volts(point.code_c), bench.corner.volts(point.code_q)
    model = tool_noise(bench.corner, bench.design, vddc, vddq, root)
    return {"vddc_code": point.code_c, "vddq_code": point.code_q, "vddc": vddc, "vddq": vddq, "band": band,
            "model": model, "model_error_pct": 100 * abs(model.input_uvrms - band.input_uvrms) / band.input_uvrms}


def print_noise(result):
    band, model = result["band"], result["model"]
    print(f"vddc_code = {int(result['vddc_code'])}")
    print(f"vddq_code = {int(result['vddq_code'])}")
    print(f"vddc = {result['vddc']:.4f}")
    print(f"vddq = {result['vddq']:.4f}")
    print(f"fc_mhz = {band.fc / 1e6:.4f}")
    print(f"q = {band.q:.4f}")
    print(f"flo_mhz = {band.flo / 1e6:.4f}")
    print(f"fhi_mhz = {band.fhi / 1e6:.4f}")
    print(f"gain_db = {band.gain_db:.3f}")
    print(f"output_uvrms = {band.output_uvrms:.2f}")
    print(f"input_uvrms = {band.input_uvrms:.2f}")
    print(f"model_fc_mhz = {model.fc / 1e6:.4f}")
    print(f"model_q = {model.q:.4f}")
    print(f"model_input_uvrms = {model.input_uvrms:.2f}")
    for role, value in model.pairs.items():
        print(f"model_{role}_uvrms = {value:.2f}")
    print(f"model_error_pct = {result['model_error_pct']:.3f}")
