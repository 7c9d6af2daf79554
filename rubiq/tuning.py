import math
from dataclasses import dataclass

import numpy as np

from .model import biquad_point
from .response import signed_q


@dataclass
class Response:
    fc: float  # geometric mean of the -3 dB edges
    q: float  # signed by the slope of the unwrapped phase at the peak
    gain_db: float


MODEL_POINTS = 2000  # a decade, four times the benches' sweep


def measure(point, guess=None):
    """fc, signed Q and peak gain of the model response, read as the benches read a sweep."""
    guess = guess or point.w0 / (2 * math.pi)
    frequency = guess * 10 ** (np.arange(-MODEL_POINTS * 0.3, MODEL_POINTS * 0.3 + 1) / MODEL_POINTS)
    reading = signed_q(frequency, point.response(frequency))
    if reading is None:
        return None
    return Response(reading.fc, reading.q, reading.gain_db)


@dataclass
class Tuned:
    vddc: float
    vddq: float
    point: object
    response: Response
    reached: bool
    note: str = ""
    code_c: int = None  # knob codes from vknob_min, where the knobs sit on the grid
    code_q: int = None


def nearest_code(corner, root, distance):
    """The code on either side of a continuous root that gives the least distance from the target."""
    position = (root - corner.vknob_min) / corner.knob_step
    codes = sorted({min(corner.codes, max(0, code)) for code in (math.floor(position), math.ceil(position))})
    return min(codes, key=lambda code: distance(corner.volts(code)))


def _bisect(function, low, high, steps):
    """Root of an increasing function; returns the nearer end where the root lies outside."""
    f_low, f_high = function(low), function(high)
    if f_low > 0:
        return low, False
    if f_high < 0:
        return high, False
    for _ in range(steps):
        mid = (low + high) / 2
        if function(mid) < 0:
            low = mid
        else:
            high = mid
    return (low + high) / 2, True


def _polynomial(point):
    """fc and 1/Q from the characteristic polynomial; real poles give fc = 0 and an infinite 1/Q."""
    b2, b1, b0 = point.coefficients
    if b0 * b2 <= 0:
        return 0.0, math.inf
    return point.w0 / (2 * math.pi), b1 / (b0 * b2) ** 0.5


def tune(fit, design, corner, fc, q, wiring=(), steps=24, window=None, vddq=None, measured=True, grid=True):
    """VDDC for the centre frequency and VDDQ for Q inside the knob window of the corner.

    Newton on (log fc, 1/Q) with the polynomial w0 and Q finds the point; where it would leave the
    window, alternating bisections take over and report the knob that ran out. A fixed vddq tunes
    VDDC alone. With grid, both knobs then move to codes of the corner's knob step as the benches
    place them: the VDDC code nearest fc, then the VDDQ code nearest Q at that VDDC, twice. The
    result is measured on the response, as the benches measure it.
    """
    low, high = window or (corner.vknob_min, corner.vdd)
    scale = corner.cap_scale

    def point(vddc, vddq_):
        return biquad_point(fit, design, vddc, vddq_, cap_scale=scale, wiring=wiring)

    def errors(vddc, vddq_):
        f, inverse_q = _polynomial(point(vddc, vddq_))
        return math.log(max(f, 1.0) / fc), inverse_q - 1.0 / q

    reached_c = reached_q = True
    if vddq is None:
        vc = vq = (low + high) / 2
        solved = False
        for _ in range(12):
            e1, e2 = errors(vc, vq)
            if abs(e1) < 1e-6 and abs(e2) < 1e-6:
                solved = True
                break
            h = 1e-3
            a, c = [(x - y) / h for x, y in zip(errors(vc + h, vq), (e1, e2))]
            b, d = [(x - y) / h for x, y in zip(errors(vc, vq + h), (e1, e2))]
            det = a * d - b * c
            if det == 0:
                break
            dc, dq = (d * e1 - b * e2) / det, (a * e2 - c * e1) / det
            vc, vq = vc - max(-0.1, min(0.1, dc)), vq - max(-0.1, min(0.1, dq))
            if not (low <= vc <= high and low <= vq <= high):
                break
        if not solved:
            vq = (low + high) / 2
            for _ in range(3):
                vc, reached_c = _bisect(lambda v: errors(v, vq)[0], low, high, steps)
                # 1/Q falls with VDDQ through zero into the unstable region
                vq, reached_q = _bisect(lambda v: -errors(vc, v)[1], low, high, steps)
    else:
        vq = vddq
        vc, reached_c = _bisect(lambda v: errors(v, vq)[0], low, high, steps)

    code_c = code_q = None
    if grid and vddq is None:
        def fc_distance(vc_, vq_):
            return abs(_polynomial(point(vc_, vq_))[0] - fc)

        def q_distance(vc_, vq_):
            inverse_q = _polynomial(point(vc_, vq_))[1]
            return abs((1.0 / inverse_q if inverse_q else math.inf) - q)

        vc_root = vc
        for _ in range(2):
            code_c = nearest_code(corner, vc_root, lambda v: fc_distance(v, vq))
            vc = corner.volts(code_c)
            vq_root, reached_q = _bisect(lambda v: -errors(vc, v)[1], low, high, steps)
            code_q = nearest_code(corner, vq_root, lambda v: q_distance(vc, v))
            vq = corner.volts(code_q)
            vc_root, reached_c = _bisect(lambda v: errors(v, vq)[0], low, high, steps)
    final = point(vc, vq)
    if not measured:
        f, inverse_q = _polynomial(final)
        return Tuned(vc, vq, final, Response(f, 1.0 / inverse_q if inverse_q else math.inf, 0.0), reached_c and reached_q,
                     code_c=code_c, code_q=code_q)
    response = measure(final)
    note = []
    if response is None:
        # real poles or a peak outside an octave of w0: the polynomial figures stand, and nothing is reached
        f, inverse_q = _polynomial(final)
        response = Response(f, 1.0 / inverse_q if inverse_q else math.inf, -math.inf)
        note.append(f"no resonance peak at VDDC {vc:.3f} V, VDDQ {vq:.3f} V")
        reached_c = False
    if not reached_c:
        note.append(f"fc needs VDDC outside [{low}, {high}] V")
    if not reached_q:
        note.append(f"Q needs VDDQ outside [{low}, {high}] V")
    return Tuned(vc, vq, final, response, reached_c and reached_q, "; ".join(note), code_c, code_q)


def knob_slopes(fit, design, corner, vddc, vddq, wiring):
    """fc (Hz) and 1/Q per code of each knob at the tuned supplies, by central differences of one code."""
    step = corner.knob_step

    def state(vc, vq):
        return _polynomial(biquad_point(fit, design, vc, vq, cap_scale=corner.cap_scale, wiring=wiring))

    along_c = [(a - b) / 2 for a, b in zip(state(vddc + step, vddq), state(vddc - step, vddq))]
    along_q = [(a - b) / 2 for a, b in zip(state(vddc, vddq + step), state(vddc, vddq - step))]
    return {"fc_per_code_c": along_c[0], "fc_per_code_q": along_q[0],
            "inverse_q_per_code_c": along_c[1], "inverse_q_per_code_q": along_q[1]}
