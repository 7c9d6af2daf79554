import itertools
import math
from dataclasses import asdict, dataclass

import numpy as np

from .model import ideal_point
from .response import EDGE_DB
from .topology import CBPF3, cbpf3_topology

FLAT_SPAN = 0.3e6  # Hz either side of fc_target
EDGE_SHARE = 0.5  # shape taken at fc -+ this share of the bandwidth
ON_POINT = 1e-6  # of fc_target, how far a sweep point or a sweep end may sit from where it is needed
IMAGE_FLOOR = 1e-12  # of the wanted output, below which an output counts as none
SYMMETRY = 1e-9  # of the largest entry, how far the Q path may differ from the mirror of the I path
GIN_RATIO = 2.8  # gin over g0, for about +3 dB at fc
PATHS = (("i1", "i2", "i3"), ("q1", "q2", "q3"))


class QuadratureError(ValueError):
    pass


# SWEEPS AND FIGURES

@dataclass(frozen=True)
class QuadratureSweep:
    """Differential output phasors of the I and Q paths over a sweep, for both quadrature drives.

    The signal drive is I = cos and Q = sin (phasors a and -j a) and the image drive is I = cos and Q = -sin
    (a and +j a), a being the amplitude of the I input.
    """
    frequency: np.ndarray
    signal_i: np.ndarray
    signal_q: np.ndarray
    image_i: np.ndarray
    image_q: np.ndarray
    amplitude: float = 1.0

    def __post_init__(self):
        check_columns(self, ("signal_i", "signal_q", "image_i", "image_q"))

    @property
    def wanted(self):
        """Positive-sense output for the signal drive over the positive-sense input, the filter's response."""
        return positive_sense(self.signal_i, self.signal_q, self.amplitude)

    @property
    def image_wanted(self):
        """Positive-sense output for the image drive, over the same input amplitude."""
        return positive_sense(self.image_i, self.image_q, self.amplitude)


def positive_sense(output_i, output_q, amplitude):
    """The positive-sense part of the complex output (I + jQ) over that of an input of amplitude a on I."""
    return (output_i + 1j * output_q) / (2 * amplitude)


def check_columns(sweep, names):
    """Refuse a sweep whose frequencies are not finite, positive and rising, or whose phasor columns do not hold
    one finite phasor a frequency; the columns are stored as arrays."""
    frequency = np.asarray(sweep.frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) == 0:
        raise QuadratureError("a sweep needs at least one frequency")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise QuadratureError("the sweep's frequencies must be finite, positive and rising")
    object.__setattr__(sweep, "frequency", frequency)
    for name in names:
        column = np.asarray(getattr(sweep, name), dtype=complex)
        if column.shape != frequency.shape:
            raise QuadratureError(f"{name} holds {column.size} phasors for {len(frequency)} frequencies")
        if not np.all(np.isfinite(column)):
            raise QuadratureError(f"{name} holds a phasor that is not a finite number")
        object.__setattr__(sweep, name, column)
    if not (math.isfinite(sweep.amplitude) and sweep.amplitude > 0):
        raise QuadratureError(f"the input amplitude {sweep.amplitude} is not a finite positive number")


@dataclass(frozen=True)
class Band:
    fc: float
    bandwidth: float
    fc_error_pct: float
    bw_error_pct: float
    flatness_db: float
    gain_db: float


@dataclass(frozen=True)
class Figures(Band):
    image_db: float
    irr_db: float  # inf where the image leaves no wanted output


def _decibel(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if frequency.ndim != 1 or magnitude.shape != frequency.shape or len(frequency) < 3:
        raise QuadratureError("a response needs at least three points, each with a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise QuadratureError("the response holds a value that is not a finite number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise QuadratureError("the sweep's frequencies must be positive and rise")
    if np.any(magnitude == 0):
        raise QuadratureError("the response is zero at some frequency")
    return frequency, 20 * np.log10(magnitude)


def _fall(frequency, level, start, step):
    """Frequency where level first falls through zero walking from start, or None."""
    k = start
    while 0 <= k + step < len(level):
        if level[k + step] < 0:
            a, b = level[k], level[k + step]
            return frequency[k] + (frequency[k + step] - frequency[k]) * a / (a - b)
        k += step
    return None


def band_edges(frequency, response):
    """The -3 dB edges of a response, 3 dB under its largest sampled gain, each interpolated linearly in dB
    against frequency. A sweep in which the response does not fall that far on both sides is refused."""
    frequency, decibel = _decibel(frequency, response)
    peak = int(np.argmax(decibel))
    level = decibel - (decibel[peak] - EDGE_DB)
    low, high = _fall(frequency, level, peak, -1), _fall(frequency, level, peak, 1)
    if low is None:
        raise QuadratureError(f"the response never falls 3 dB below its maximum under {frequency[peak]:.6g} Hz")
    if high is None:
        raise QuadratureError(f"the response never falls 3 dB below its maximum over {frequency[peak]:.6g} Hz")
    return float(low), float(high)


def centre_and_bandwidth(frequency, response):
    """Geometric mean of the -3 dB edges and their distance."""
    low, high = band_edges(frequency, response)
    return math.sqrt(low * high), high - low


def flatness_db(frequency, response, fc_target, span=FLAT_SPAN):
    """Largest minus smallest gain over fc_target +- span, with the gain at both ends interpolated in dB."""
    frequency, decibel = _decibel(frequency, response)
    low, high = fc_target - span, fc_target + span
    slack = ON_POINT * fc_target
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        raise QuadratureError(f"the sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover "
                              f"{low:.6g} to {high:.6g} Hz")
    inside = (frequency > low) & (frequency < high)
    window = np.concatenate(([np.interp(low, frequency, decibel)], decibel[inside],
                             [np.interp(high, frequency, decibel)]))
    return float(np.max(window) - np.min(window))


def error_pct(value, target):
    return 100 * abs(value - target) / target


def _point(frequency, fc_target):
    """Index of the sweep point at fc_target; the point figures read phasors there, never interpolated ones."""
    k = int(np.argmin(np.abs(frequency - fc_target)))
    if abs(frequency[k] - fc_target) > ON_POINT * fc_target:
        raise QuadratureError(f"the sweep has no point at {fc_target:.6g} Hz (nearest {frequency[k]:.9g} Hz)")
    return k


def _ratio_db(wanted, unwanted):
    wanted, unwanted = abs(wanted), abs(unwanted)
    if wanted == 0:
        raise QuadratureError("no wanted output to compare")

    # a matched filter leaves about 1e-16 of the signal in double-precision phasors, which is no output
    if unwanted <= IMAGE_FLOOR * wanted:
        return math.inf
    return 20 * math.log10(wanted / unwanted)


def gain_db(sweep: QuadratureSweep, fc_target):
    """I output over I input at fc_target, signal drive."""
    k = _point(sweep.frequency, fc_target)
    magnitude = abs(sweep.signal_i[k])
    if magnitude == 0:
        raise QuadratureError(f"the I output is zero at {fc_target:.6g} Hz")
    return 20 * math.log10(magnitude / sweep.amplitude)


def image_db(sweep: QuadratureSweep, fc_target):
    """Gain at +fc_target over gain at -fc_target: the I output for the signal drive over the I output for
    the image drive, both at fc_target."""
    k = _point(sweep.frequency, fc_target)
    return _ratio_db(sweep.signal_i[k], sweep.image_i[k])


def irr_db(sweep: QuadratureSweep, fc_target):
    """Wanted output at +fc for a signal at +fc over wanted output at +fc for an equal image at -fc; inf where
    the image leaves no wanted output at all."""
    k = _point(sweep.frequency, fc_target)
    return _ratio_db(sweep.wanted[k], sweep.image_wanted[k])


def band_figures(sweep, fc_target, bw_target):
    """Figures of the signal sense alone. The centre, bandwidth and flatness are read on the wanted response."""
    fc, bandwidth = centre_and_bandwidth(sweep.frequency, sweep.wanted)
    return Band(fc, bandwidth, error_pct(fc, fc_target), error_pct(bandwidth, bw_target),
                flatness_db(sweep.frequency, sweep.wanted, fc_target), gain_db(sweep, fc_target))


def with_image(band, both, fc_target):
    """The band's figures with the image and its rejection read at fc_target on a sweep of both senses."""
    return Figures(**asdict(band), image_db=image_db(both, fc_target), irr_db=irr_db(both, fc_target))


def figures(sweep: QuadratureSweep, fc_target, bw_target):
    """Tune-bench figures of a sweep of both senses."""
    return with_image(band_figures(sweep, fc_target, bw_target), sweep, fc_target)


def shape_db(sweep, fc, bw):
    """Mean gain at fc -+ half the bandwidth against the gain at fc, in dB, read on sweep points; it rises as the
    damping falls, and VDDQ is tuned on it."""
    frequency = sweep.frequency
    levels = []
    for point in (fc - EDGE_SHARE * bw, fc, fc + EDGE_SHARE * bw):
        k = int(np.argmin(np.abs(frequency - point)))
        if abs(frequency[k] - point) > ON_POINT * fc:
            raise QuadratureError(f"the sweep has no point at {point:.6g} Hz")
        magnitude = abs(sweep.wanted[k])
        if magnitude == 0:
            raise QuadratureError(f"the response is zero at {point:.6g} Hz")
        levels.append(20 * math.log10(magnitude))
    return (levels[0] + levels[2]) / 2 - levels[1]


def quadrature_sweep(point, frequency, outputs=("i3", "q3"), amplitude=1.0):
    """Output phasors of a node point for both drives; the half circuit's gain is the differential one."""
    topology = point.topology
    rows = [topology.index(node) for node in outputs]
    first, second = topology.inputs
    signal = point.voltages(frequency, {first: amplitude, second: -1j * amplitude})
    image = point.voltages(frequency, {first: amplitude, second: 1j * amplitude})
    return QuadratureSweep(frequency, signal[rows[0]], signal[rows[1]], image[rows[0]], image[rows[1]], amplitude)


# IDEAL PROTOTYPE

def shift_frequency(fc, bw):
    """Frequency shift wc / 2 pi that puts the geometric mean of the -3 dB edges at fc. The band is symmetric
    about the shift, so a shift of fc alone would read sqrt(fc^2 - (bw/2)^2)."""
    return math.sqrt(fc * fc + (bw / 2) ** 2)


def prototype_gm(fc, bw, node_c, shift=None, gin_ratio=GIN_RATIO):
    """Ideal gm by finger key of the third-order Butterworth prototype: end nodes damped by g0 = pi bw C,
    g1 = g0 / sqrt(2), and g2 = 2 pi shift C, the shift by default from shift_frequency."""
    g0 = math.pi * bw * node_c
    g2 = 2 * math.pi * (shift_frequency(fc, bw) if shift is None else shift) * node_c
    gm = {"gin": gin_ratio * g0, "g1": g0 / math.sqrt(2), "cm1": g0, "cm2": 0.0, "cm3": g0}
    for k in (1, 2, 3):
        gm[f"g2_{k}"] = g2
        gm[f"gen{k}"] = 0.0
    return gm


def ideal_prototype(fc, bw, node_c, shift=None, gin_ratio=GIN_RATIO, topology=CBPF3):
    return ideal_point(topology, prototype_gm(fc, bw, node_c, shift, gin_ratio), node_c)


# POLES

def complex_matrices(point, paths=PATHS):
    """Complex G and C of a node point whose Q path mirrors its I path: A - jB, where A is the I-path block
    and B the current leaving I nodes per volt on Q nodes. The Q path must hold A and -B."""
    topology = point.topology
    i_rows = [topology.index(node) for node in paths[0]]
    q_rows = [topology.index(node) for node in paths[1]]
    if len(i_rows) != len(q_rows) or sorted(i_rows + q_rows) != list(range(len(topology.nodes))):
        raise QuadratureError(f"{topology.name}: the paths must split the nodes into two halves of equal size")
    reduced = []
    for name, matrix in (("conductance", point.g), ("capacitance", point.c)):
        matrix = np.array(matrix, dtype=float)
        if not np.all(np.isfinite(matrix)):
            raise QuadratureError(f"{topology.name}: the {name} matrix holds a value that is not finite")
        a, b = matrix[np.ix_(i_rows, i_rows)], matrix[np.ix_(i_rows, q_rows)]
        tolerance = SYMMETRY * np.max(np.abs(matrix))
        if (np.max(np.abs(matrix[np.ix_(q_rows, q_rows)] - a)) > tolerance
                or np.max(np.abs(matrix[np.ix_(q_rows, i_rows)] + b)) > tolerance):
            raise QuadratureError(f"{topology.name}: the Q path's {name} does not mirror the I path's")
        reduced.append(a - 1j * b)
    return tuple(reduced)


def poles(point, paths=PATHS):
    """Complex poles (s where det(G_c + s C_c) = 0) in rad/s, by rising imaginary part."""
    g, c = complex_matrices(point, paths)
    try:
        found = np.linalg.eigvals(-np.linalg.solve(c, g))
    except np.linalg.LinAlgError:
        raise QuadratureError(f"{point.topology.name}: the capacitance matrix is singular") from None
    return found[np.argsort(found.imag)]


def shift_signs(topology):
    """Signs of the frequency-shift pairs into the I nodes, node 1 first, as cbpf3_topology takes them."""
    return tuple(topology.pair(f"g2_q{k}i").sign for k in (1, 2, 3))


def positive_shift_signs(gm, node_c):
    """Every choice of frequency-shift signs whose poles all lie at positive frequency, the condition of the
    slide on moving the poles in "A Study of the Configuration of Complex Bandpass Gm-C Filters"."""
    found = []
    for signs in itertools.product((1, -1), repeat=3):
        if np.all(poles(ideal_point(cbpf3_topology(signs), gm, node_c)).imag > 0):
            found.append(signs)
    return found
