import math
from dataclasses import dataclass

import numpy as np

EDGE_DB = 10 * math.log10(2)


class ResponseError(ValueError):
    pass


@dataclass
class Reading:
    fc: float  # geometric mean of the -3 dB edges, or the peak where the sweep holds no band
    q: float  # fc over the -3 dB band, negative for a right-half-plane pole pair
    gain_db: float  # at the interpolated peak
    peak: float  # frequency of the interpolated peak
    band: tuple = None  # (low, high) -3 dB edges, where both lie inside the sweep


def _checked(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape or len(frequency) < 5:
        raise ResponseError("a response needs at least five points, each with a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ResponseError("the sweep holds a value that is not a finite number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ResponseError("the sweep's frequencies must be positive and rise")
    if np.any(response == 0):
        raise ResponseError("the response is zero at some frequency")
    return frequency, response


def _vertex(x, y):
    """Vertex of the parabola through three points."""
    (x0, x1, x2), (y0, y1, y2) = x, y
    d0, d2 = x0 - x1, x2 - x1
    s0, s2 = (y0 - y1) / d0, (y2 - y1) / d2
    a = (s2 - s0) / (d2 - d0)
    b = s0 - a * d0
    if a >= 0:
        return x1, y1
    offset = min(max(-b / (2 * a), d0), d2)
    return x1 + offset, y1 + b * offset + a * offset * offset


def _edge(log_f, level, start, step):
    """Log frequency where level first falls through zero from the peak at start, or None."""
    k = start
    while 0 <= k + step < len(level):
        if level[k + step] < 0:
            a, b = level[k], level[k + step]
            return log_f[k] + (log_f[k + step] - log_f[k]) * a / (a - b)
        k += step
    return None


def _slope(frequency, phase, at):
    """dphi/domega at a frequency, from a cubic through the five points around it (fewer at an end)."""
    k = int(np.argmin(np.abs(frequency - at)))
    span = slice(max(0, k - 2), min(len(phase), k + 3))
    omega = 2 * math.pi * (frequency[span] - at)
    return float(np.polyfit(omega, phase[span], min(3, len(omega) - 1))[-2])


def signed_q(frequency, response, ends=False):
    """Centre frequency and Q of a bandpass sweep, as every bench and the tool read them.

    The peak is the vertex of a parabola through the three highest points in dB against log frequency. fc
    is the geometric mean of the -3 dB edges, each interpolated linearly between points, and |Q| is fc over
    their distance. The sign is that of the slope of the unwrapped phase at the peak: a rising phase is a
    right-half-plane pole pair ("Analysis and Design of Inverter-Type Gm-C Bandpass Filter", section 3.2).
    Without both edges in the sweep, fc is the peak and |Q| is -(fc / 2) dphi/df there. Where the peak lies
    at an end of the sweep there is no resonance to read: None, or with ends the reading at that end.
    """
    frequency, response = _checked(frequency, response)
    log_f = np.log(frequency)
    decibel = 20 * np.log10(np.abs(response))
    phase = np.unwrap(np.angle(response))
    k = int(np.argmax(decibel))
    if k == 0 or k == len(decibel) - 1:
        if not ends:
            return None
        peak = float(frequency[k])
        return Reading(peak, -peak * _slope(frequency, phase, peak) * math.pi, float(decibel[k]), peak)
    log_peak, peak_db = _vertex(log_f[k - 1:k + 2], decibel[k - 1:k + 2])
    peak = math.exp(log_peak)
    slope = _slope(frequency, phase, peak)

    level = decibel - (peak_db - EDGE_DB)
    low, high = _edge(log_f, level, k, -1), _edge(log_f, level, k, 1)
    if low is None or high is None:
        return Reading(peak, -peak * slope * math.pi, float(peak_db), peak)
    low, high = math.exp(low), math.exp(high)
    fc = math.sqrt(low * high)
    q = fc / (high - low)
    return Reading(fc, q if slope <= 0 else -q, float(peak_db), peak, (low, high))
