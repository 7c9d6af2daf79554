import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .search import replica
from .spice import SimulationError, read_columns, run_ngspice

STEP = 0.2e-9  # s, fixed transient step and output grid
SETTLE = 400e-9  # about 12 time constants 2Q/w0 of the tuned filter
WINDOW = 600e-9  # 1.667 MHz bins: both tones and every odd-order product sit on a bin
AMPLITUDES = (0.01, 0.02)  # V, differential peak per tone
SLOPE_TOLERANCE = 0.5  # dB/dB either side of 3
FLOOR_MARGIN_DB = 20  # IM3 above the largest empty bin around the band
SPREAD_DB = 6  # least distance of the two amplitudes
# Newton tolerance sets the floor under IM3, which the empty bins do not show: at reltol 1e-4 a stand-in's IM3 at
# -80 dBc read 0.3 dB low. trtol is raised so that truncation error never cuts a step and the samples stay on the grid.
OPTIONS = ".options reltol=1e-5 abstol=1e-12 vntol=1e-6 trtol=1000"


@dataclass(frozen=True)
class Plan:
    step: float
    settle: int
    window: int
    low: int  # bin of the lower tone
    high: int  # bin of the upper tone

    @property
    def bin_hz(self):
        return 1 / (self.window * self.step)

    @property
    def tones(self):
        return self.low * self.bin_hz, self.high * self.bin_hz

    @property
    def products(self):
        """Bins of the lower and upper IM3 products, 2 f1 - f2 and 2 f2 - f1."""
        return 2 * self.low - self.high, 2 * self.high - self.low


def plan_tones(fc, q, step=STEP, settle=round(SETTLE / STEP), window=round(WINDOW / STEP)):
    """Tones on the bins nearest fc - BW/6 and fc + BW/6 of the target, at least two bins apart so that the
    bins between the odd-order products stay empty."""
    bin_hz = 1 / (window * step)
    centre = round(fc / bin_hz)
    offset = max(1, round(fc / q / 6 / bin_hz))
    plan = Plan(step, settle, window, centre - offset, centre + offset)
    # the floor is read two tone spacings beyond each product
    if plan.products[0] - 4 * offset < 1 or 2 * (plan.products[1] + 4 * offset) >= window:
        raise SimulationError(f"tones at bins {plan.low} and {plan.high} do not fit a window of {window} samples")
    return plan


# DECK

def two_tone_deck(header, netlist, design, vddc, vddq, plan, amplitudes=AMPLITUDES):
    """Two equal tones around the replica's common mode, one transient a drive level, node 1 written at every
    step of the window."""
    f1, f2 = plan.tones
    first = amplitudes[0] / 2
    stop = (plan.settle + plan.window) * plan.step
    lines = ["* rubiq iip3 bench: two tones at node 1 of the tuned block", header, f".include {netlist}", OPTIONS,
             f"Vc vddc 0 {vddc:.6f}", f"Vq vddq 0 {vddq:.6f}", *replica(design),
             f"Vp1 inp tonep 0 sin(0 {first:.6g} {f1:.9g})", f"Vp2 tonep vcm 0 sin(0 {first:.6g} {f2:.9g})",
             f"Vn1 inn tonen 0 sin(0 {-first:.6g} {f1:.9g})", f"Vn2 tonen vcm 0 sin(0 {-first:.6g} {f2:.9g})",
             "Xdut inp inn out1p out1n out2p out2n vddc vddq 0 gmc_biquad", ".control"]
    for k, amplitude in enumerate(amplitudes):
        half = amplitude / 2
        for source, sign, frequency in (("vp1", 1, f1), ("vp2", 1, f2), ("vn1", -1, f1), ("vn2", -1, f2)):
            lines.append(f"alter @{source}[sin] = [ 0 {sign * half:.6g} {frequency:.9g} ]")
        lines += [f"tran {plan.step:.6g} {stop:.6g} {plan.settle * plan.step:.6g} {plan.step:.6g}",
                  f"wrdata tones{k}.dat v(out1p)-v(out1n)", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# SPECTRUM

def window_samples(path, plan):
    """Node 1 over the window, as the simulator stepped it; every step inside the window must be the fixed step."""
    time, data = read_columns(path, 1)
    start = plan.settle * plan.step
    if len(time) < plan.window:
        raise SimulationError(f"{path}: {len(time)} samples, expected {plan.window}")
    time, data = time[:plan.window], data[:plan.window, 0]
    # the first steps of a run are short, so the grid sits a fraction of a step after the settling time
    steps = np.diff(time)
    if not np.all(np.isfinite(data)) or not start - 1e-3 * plan.step <= time[0] < start + plan.step or \
            np.max(np.abs(steps - plan.step)) > 1e-3 * plan.step:
        raise SimulationError(f"{path}: samples off a {plan.step:g} s grid from {start:g} s")
    return data


def levels(samples, plan):
    """Tone, IM3 and floor levels in dBV peak; the floor is the largest bin around the band that holds no odd-order
    product of the two tones."""
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
    lower, upper = plan.products
    spacing = plan.high - plan.low
    around = range(lower - 2 * spacing, upper + 2 * spacing + 1)
    empty = [b for b in around if (b - plan.low) % spacing]
    floor = max(spectrum[b] for b in empty)

    def db(value):
        return 20 * math.log10(max(value, 1e-30))

    return {"tone_low": db(spectrum[plan.low]), "tone_high": db(spectrum[plan.high]),
            "im3_low": db(spectrum[lower]), "im3_high": db(spectrum[upper]), "floor": db(floor)}


# EXTRAPOLATION

def extrapolate(amplitudes, measured):
    """IIP3 in dBV from the levels at two drive levels, the worse tone and the worse product at each.

    The fundamental is fitted by a line of slope 1 and IM3 by a line of slope 3, each through both levels, and
    IIP3 is their crossing: the mean of A + (tone - IM3) / 2 over the two levels.
    """
    if len(amplitudes) != 2 or len(measured) != 2:
        raise SimulationError("two drive levels are needed")
    inputs = [20 * math.log10(a) for a in amplitudes]
    spread = inputs[1] - inputs[0]
    if spread < SPREAD_DB:
        raise SimulationError(f"drive levels {spread:.2f} dB apart, at least {SPREAD_DB} dB needed")
    for a, row in zip(amplitudes, measured):
        for name in ("im3_low", "im3_high"):
            if row[name] - row["floor"] < FLOOR_MARGIN_DB:
                raise SimulationError(f"{name} at {1e3 * a:g} mV stands {row[name] - row['floor']:.1f} dB above "
                                      f"the floor, at least {FLOOR_MARGIN_DB} dB needed")
    slopes = {name: (measured[1][name] - measured[0][name]) / spread for name in ("im3_low", "im3_high")}
    slope = max(slopes.values(), key=lambda s: abs(s - 3))
    if abs(slope - 3) > SLOPE_TOLERANCE:
        raise SimulationError(f"IM3 rises at {slope:.3f} dB/dB, not within {SLOPE_TOLERANCE} of 3: no IIP3")
    points = [x + (min(row["tone_low"], row["tone_high"]) - max(row["im3_low"], row["im3_high"])) / 2
              for x, row in zip(inputs, measured)]
    return {"iip3_dbv": sum(points) / 2, "points": points, "slope": slope, "slope_low": slopes["im3_low"],
            "slope_high": slopes["im3_high"]}


# BENCH

def iip3_bench(bench, tuning, amplitudes=AMPLITUDES, step=STEP):
    """Two tones at the codes that the search tuned the block to; the settling and the window keep their
    length in time at any step."""
    code_c, code_q = tuning.point.code_c, tuning.point.code_q
    plan = plan_tones(bench.fc, bench.q, step, round(SETTLE / step), round(WINDOW / step))
    vddc, vddq = bench.corner.volts(code_c), bench.corner.volts(code_q)
    result = two_tone(bench.header, bench.netlist, bench.design, vddc, vddq, plan, bench.folder, amplitudes)
    return {**result, "vddc": vddc, "vddq": vddq, "code_c": code_c, "code_q": code_q}


def two_tone(header, netlist, design, vddc, vddq, plan, folder, amplitudes=AMPLITUDES, kit=None):
    run_ngspice(two_tone_deck(header, netlist, design, vddc, vddq, plan, amplitudes), folder, "tones", kit=kit)
    measured = [levels(window_samples(Path(folder) / f"tones{k}.dat", plan), plan) for k in range(len(amplitudes))]
    return {**extrapolate(amplitudes, measured), "plan": plan, "amplitudes": list(amplitudes), "levels": measured}


def print_iip3(result):
    plan = result["plan"]
    print(f"iip3_dbv = {result['iip3_dbv']:.3f}")
    print(f"slope = {result['slope']:.4f}")
    print(f"slope_low = {result['slope_low']:.4f}")
    print(f"slope_high = {result['slope_high']:.4f}")
    print(f"tone_low_mhz = {plan.tones[0] / 1e6:.4f}")
    print(f"tone_high_mhz = {plan.tones[1] / 1e6:.4f}")
    for k, (amplitude, row, point) in enumerate(zip(result["amplitudes"], result["levels"], result["points"])):
        print(f"drive{k}_dbv = {20 * math.log10(amplitude):.3f}")
        for name in ("tone_low", "tone_high", "im3_low", "im3_high", "floor"):
            print(f"drive{k}_{name}_dbv = {row[name]:.3f}")
        print(f"drive{k}_iip3_dbv = {point:.3f}")
    print(f"vddc = {result['vddc']:.4f}")
    print(f"vddq = {result['vddq']:.4f}")
    print(f"vddc_code = {result['code_c']}")
    print(f"vddq_code = {result['code_q']}")
