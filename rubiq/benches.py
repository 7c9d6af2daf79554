import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .corners import find_corner
from .design import DesignError, load_biquad, read_target, writable
from .iip3 import STEP as IIP3_STEP, iip3_bench, print_iip3
from .law import TEMP_RANGE, hold_range, read_law
from .noise import noise_bench, print_noise
from .response import signed_q
from .search import (PREDICTION, Start, bench_lines, kick_source, printed, read_start, replica, setup,
                     tune_block)
from .spice import SimulationError, cpu_seconds, read_columns, run_ngspice

MODEL_BAND = (0.5, 2.0)  # of the predicted fc, at 500 points a decade


def ac_deck(header, netlist, design, vddc, vddq, fc):
    start, stop = (fc * share for share in MODEL_BAND)
    return "\n".join([
        "* rubiq model bench: extracted gmc_biquad at the predicted supplies", header,
        f".include {netlist}", f"Vc vddc 0 {vddc:.6f}", f"Vq vddq 0 {vddq:.6f}", *replica(design),
        "Vinp inp vcm dc 0 ac 0.5", "Vinn inn vcm dc 0 ac 0.5 180",
        "Xdut inp inn out1p out1n out2p out2n vddc vddq 0 gmc_biquad",
        ".control", "op", f"ac dec 500 {start:.6g} {stop:.6g}",
        "wrdata response.dat real(v(out1p)-v(out1n)) imag(v(out1p)-v(out1n))", ".endc", ".end"]) + "\n"


def predicted(table, name, where, signed=False):
    """A figure read from the tool's prediction, refused unless it is a finite number of its sign. Q alone
    may be negative, for a block the tool predicts to be regenerative."""
    value = table.get(name)
    number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    if not (number and (value != 0 if signed else value > 0)):
        raise DesignError(f"{where} has {name} = {value}, not a finite {'nonzero' if signed else 'positive'} number")
    return float(value)


def model_bench(corner_name, folder, prediction_path, design_path, netlist, header_path):
    corner = find_corner(corner_name)
    design = load_biquad(design_path)
    try:
        table = json.loads(Path(prediction_path).read_text())
        prediction = table["corners"][corner.name]
    except FileNotFoundError:
        raise SimulationError(f"{prediction_path}: no prediction (run rubiq predict)") from None
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise SimulationError(f"{prediction_path}: no prediction for {corner.name} ({error})") from None
    if not isinstance(prediction, dict):
        raise SimulationError(f"{prediction_path}: the prediction for {corner.name} is not a table")
    if not prediction.get("reached", False) or prediction.get("fixed"):
        raise SimulationError(f"{prediction_path}: the prediction at {corner.name} did not reach its target "
                              f"({prediction.get('note') or 'a knob at the window floor'})")

    # the prediction must be made for the design's own target
    target = table.get("target")
    if not isinstance(target, dict):
        raise DesignError(f"{prediction_path}: no target (run rubiq predict)")
    for name, own in zip(("fc", "q"), read_target(design_path)):
        value = predicted(target, name, f"{prediction_path}: the target")
        if abs(value - own) > 1e-9 * own:
            raise DesignError(f"{prediction_path}: made for {name} {value:.10g}, not the target {own:.10g} of "
                              f"{design_path}")
    for name in ("vddc", "vddq", "fc", "q"):
        predicted(prediction, name, f"{prediction_path}: the prediction at {corner.name}", signed=name == "q")

    header = Path(header_path).read_text()
    run_ngspice(ac_deck(header, netlist, design, prediction["vddc"], prediction["vddq"], prediction["fc"]), folder, "model")
    frequency, data = read_columns(Path(folder) / "response.dat", 2)
    reading = signed_q(frequency, data[:, 0] + 1j * data[:, 1])
    if reading is None:
        low, high = (prediction["fc"] * share for share in MODEL_BAND)
        raise SimulationError(f"{folder}: no resonance peak between {low:g} and {high:g} Hz")
    fc, q = reading.fc, reading.q
    return {"fc": fc, "q": q, "fc_predicted": prediction["fc"], "q_predicted": prediction["q"],
            "vddc": prediction["vddc"], "vddq": prediction["vddq"],
            "vddc_code": prediction.get("vddc_code"), "vddq_code": prediction.get("vddq_code"),
            "fc_error_pct": 100 * abs(fc - prediction["fc"]) / prediction["fc"],
            "q_error_pct": 100 * abs(q - prediction["q"]) / abs(prediction["q"])}


# TUNING ON THE EXTRACTED BLOCK

def print_tuning(bench, tuning):
    point = tuning.point
    if tuning.fallback:
        print(f"search: bisection over the whole window, because {tuning.fallback}")
    print(f"fc_error_pct = {100 * abs(point.fc - bench.fc) / bench.fc:.4f}")
    print(f"fc_mhz = {point.fc / 1e6:.4f}")
    print(f"q = {point.q:.4f}")
    print(f"power_mw = {point.power_mw:.5f}")
    print(f"gain_db = {point.gain_db:.4f}")
    print(f"vddc = {bench.corner.volts(point.code_c):.4f}")
    print(f"vddq = {bench.corner.volts(point.code_q):.4f}")
    print(f"vddc_code = {point.code_c}")
    print(f"vddq_code = {point.code_q}")
    print(f"held_mv = {point.held_mv:.5g}")
    print(f"ac_sweeps = {tuning.sweeps}")
    print(f"fallback = {1 if tuning.fallback else 0}")
    if tuning.start:
        print(f"start_vddc_code = {tuning.start[0]}")
        print(f"start_vddq_code = {tuning.start[1]}")


# POWER-UP AND KICKS

RAMP = 100e-9  # each supply from 0 V
STAGGER = 100e-9  # VDDQ held at 0 V until VDDC is up
SETTLE = 150e-9  # after VDDQ is up, for the common modes
KICK_FROM_OP = 10e-9  # a held point starts at its operating point, so the kick comes at once
STEP = 0.5e-9  # transient step, raised from 0.2 ns after the reference runs of doc/benches.rst
FLAGGED_Q = 4.0  # times the target: a ringing block of this Q must still read over the limit
KICK_MV, RINGING_LIMIT_MV = 20.0, 1.0  # the kick, counted whole as ringing, and the specification's limit
READ_TAUS = 2  # the ringing is read over the last two time constants of the window


def envelope_tau(fc, q_target):
    """Envelope time constant 2Q/w0 at the largest Q of the specification's band (1.2 times the target)."""
    return 2 * 1.2 * q_target / (2 * math.pi * fc)


def window_taus():
    """Time constants at 1.2 times the target Q that a kick on a block of FLAGGED_Q times the target needs to
    decay under the limit, counting the whole kick as ringing."""
    return math.ceil(math.log(KICK_MV / RINGING_LIMIT_MV) * FLAGGED_Q / 1.2 - 1e-9)


@dataclass(frozen=True)
class Window:
    kick: float  # s
    stop: float
    read_from: float

    @classmethod
    def after(cls, kick, tau):
        stop = kick + window_taus() * tau
        return cls(kick, stop, stop - READ_TAUS * tau)


FIGURES = ("ring1", "ring2", "kick1", "kick2", "end1", "end2", "held1", "held2")


def transient_lines(window, step, tag):
    """Differential peak-to-peak over the read window, and the node common modes and differential outputs at
    the kick and at the end, each measure named with the tag."""
    stop, start = f"{window.stop:.6g}", f"{window.read_from:.6g}"
    return [f"tran {step:.4g} {stop}",
            "let d1 = v(out1p) - v(out1n)", "let d2 = v(out2p) - v(out2n)",
            "let c1 = (v(out1p) + v(out1n)) / 2", "let c2 = (v(out2p) + v(out2n)) / 2",
            f"meas tran {tag}_ring1 pp d1 from={start} to={stop}", f"meas tran {tag}_ring2 pp d2 from={start} to={stop}",
            f"meas tran {tag}_kick1 find c1 at={window.kick:.6g}", f"meas tran {tag}_kick2 find c2 at={window.kick:.6g}",
            f"meas tran {tag}_end1 find c1 at={stop}", f"meas tran {tag}_end2 find c2 at={stop}",
            f"meas tran {tag}_held1 find d1 at={stop}", f"meas tran {tag}_held2 find d2 at={stop}", "destroy all"]


def transient_rows(log, tags):
    return [printed(log, [f"{tag}_{name}" for name in FIGURES]) for tag in tags]


# pin currents in uA, each positive out of the block: Vblk carries the VDDC pin alone and Vq the VDDQ pin
PIN_CURRENTS = ["let vddc_out = -i(vblk) * 1e6", "let vddq_out = i(vq) * 1e6"]


POWERUP_WAVES = "powerup.dat"  # time and value of each supply and output, for the datasheet's plot
POWERUP_NAMES = ("vddc", "vddq", "out1p", "out1n", "out2p", "out2n")


def powerup_deck(header, lines, vddc, vddq, window, step):
    """VDDC from 0 V, then VDDQ once VDDC is up, with the greatest current out of the VDDC pin."""
    up = RAMP + STAGGER
    measures = transient_lines(window, step, "up")
    deck = ["* rubiq startup bench: power-up with VDDC first at the tuned supplies", header, *lines, ".control",
            f"alter @vc[pwl] = [ 0 0 {RAMP:.4g} {vddc:.6f} ]",
            f"alter @vq[pwl] = [ 0 0 {STAGGER:.4g} 0 {up:.4g} {vddq:.6f} ]",
            *measures[:-1], *PIN_CURRENTS, f"meas tran up_vddc_out max vddc_out from=0 to={window.stop:.6g}",
            f"wrdata {POWERUP_WAVES} " + " ".join(f"v({name})" for name in POWERUP_NAMES), measures[-1]]
    return "\n".join(deck + [".endc", ".end"]) + "\n"


def powerup_window(bench):
    return Window.after(RAMP + STAGGER + SETTLE, envelope_tau(bench.fc, bench.q))


def worst_transients(rows, cm):
    """Largest ringing, common-mode shift at the kick and at the end, and held output over transients, each
    row (ring1, ring2, kick1, kick2, end1, end2, held1, held2) in volts against the DC common modes cm."""
    return {"ringing_mv": 1e3 * max(max(r[0], r[1]) for r in rows),
            "settle_mv": 1e3 * max(max(abs(r[2] - cm[0]), abs(r[3] - cm[1])) for r in rows),
            "cm_shift_mv": 1e3 * max(max(abs(r[4] - cm[0]), abs(r[5] - cm[1])) for r in rows),
            "latch_mv": 1e3 * max(max(abs(r[6]), abs(r[7])) for r in rows)}


def vddc_out_ua(log, tag="up"):
    """Greatest current out of the VDDC pin over a power-up, in uA. The deck starts with both supplies at 0 V,
    so a block that only ever draws reads zero, and a negative zero is taken as zero."""
    return printed(log, [f"{tag}_vddc_out"])[0] + 0.0


def startup_bench(bench, prediction_path=PREDICTION, step=STEP):
    """Tuned as the tune bench tunes, then powered up from 0 V with VDDC first and kicked once the supplies and
    common modes have settled."""
    tuning = tune_block(bench, prediction_path)
    point, window = tuning.point, powerup_window(bench)
    lines = bench_lines(bench.netlist, bench.design, kick_at=window.kick)
    deck = powerup_deck(bench.header, lines, bench.corner.volts(point.code_c), bench.corner.volts(point.code_q),
                        window, step)
    log = run_ngspice(deck, bench.folder, "powerup")
    figures = worst_transients(transient_rows(log, ("up",)), (point.cm1, point.cm2))
    figures["vddc_out_ua"] = vddc_out_ua(log)
    return tuning, window, figures


def print_startup(bench, tuning, window, figures):
    print_tuning(bench, tuning)
    for name in ("ringing_mv", "settle_mv", "cm_shift_mv", "latch_mv", "vddc_out_ua"):
        print(f"{name} = {figures[name]:.4g}")
    print(f"ramp_ns = {RAMP * 1e9:.1f}")
    print(f"stagger_ns = {STAGGER * 1e9:.1f}")
    print(f"kick_ns = {window.kick * 1e9:.1f}")
    print(f"stop_ns = {window.stop * 1e9:.1f}")
    print(f"read_from_ns = {window.read_from * 1e9:.1f}")


# SUPPLY ORDER STUDY

LEAD = 10e-6  # the first supply is up this long before the second starts
OUTPUT_SIEMENS = 10.0  # the VDDC regulator's output stage when it conducts
ORDERS = {"reverse": ("q", True), "floating": ("q", False), "forward": ("c", True)}  # first supply, VDDC sinks
ORDER_FIGURES = {"vddc_out_peak": "vddc_out_peak_ua", "vddc_out_held": "vddc_out_held_ua",
                 "vddq_out_held": "vddq_out_held_ua", "rail_peak": "rail_peak_v", "rail_held": "rail_held_v",
                 "vddc_out": "vddc_out_ua"}


def order_lines(netlist, design, kick_at, sinks):
    """The bench's lines with the VDDC regulator (vreg) behind an output stage that either sinks or only
    sources. The replica runs from vreg, so the rail between the stage and the block carries the block alone."""
    plus, minus = kick_source(kick_at)
    drive = "v(vreg, vddc)"
    output = f"{OUTPUT_SIEMENS:g} * {drive}" if sinks else f"{drive} > 0 ? {OUTPUT_SIEMENS:g} * {drive} : 0"
    return [f".include {netlist}", "Vc vreg 0 0", f"Breg vreg vddc I = {output}", "Vblk vddc vddc_dut 0", "Vq vddq 0 0",
            *replica(design, "vreg"), f"Vinp inp vcm dc 0 {plus}", f"Vinn inn vcm dc 0 {minus}",
            "Xdut inp inn out1p out1n out2p out2n vddc_dut vddq 0 gmc_biquad"]


def order_deck(header, lines, first, vddc, vddq, window, step, tag):
    """One supply up at once and the other LEAD later, with the pin currents and the VDDC rail read just before
    the second one starts, then the kick and the bench's transient figures."""
    second = "q" if first == "c" else "c"
    volts = {"c": vddc, "q": vddq}
    lead = f"{LEAD:.6g}"
    measures = transient_lines(window, step, tag)
    deck = [f"* rubiq supply order study: {'VDDC' if first == 'c' else 'VDDQ'} first by {LEAD * 1e6:g} us", header,
            *lines, ".control",
            f"alter @v{first}[pwl] = [ 0 0 {RAMP:.4g} {volts[first]:.6f} ]",
            f"alter @v{second}[pwl] = [ 0 0 {lead} 0 {LEAD + RAMP:.6g} {volts[second]:.6f} ]",
            *measures[:-1], *PIN_CURRENTS,
            f"meas tran {tag}_vddc_out_peak max vddc_out from=0 to={lead}",
            f"meas tran {tag}_vddc_out_held find vddc_out at={lead}",
            f"meas tran {tag}_vddq_out_held find vddq_out at={lead}",
            f"meas tran {tag}_rail_peak max v(vddc) from=0 to={lead}",
            f"meas tran {tag}_rail_held find v(vddc) at={lead}",
            f"meas tran {tag}_vddc_out max vddc_out from=0 to={window.stop:.6g}", measures[-1]]
    return "\n".join(deck + [".endc", ".end"]) + "\n"


def order_study(bench, prediction_path=PREDICTION, step=STEP):
    """Tuned as the tune bench tunes, then three long power-ups: VDDQ first with a VDDC regulator that sinks
    and with one that cannot, and VDDC first with VDDQ held at 0 V."""
    tuning = tune_block(bench, prediction_path)
    point = tuning.point
    window = Window.after(LEAD + RAMP + SETTLE, envelope_tau(bench.fc, bench.q))
    vddc, vddq = bench.corner.volts(point.code_c), bench.corner.volts(point.code_q)
    results = {}
    for tag, (first, sinks) in ORDERS.items():
        lines = order_lines(bench.netlist, bench.design, window.kick, sinks)
        log = run_ngspice(order_deck(bench.header, lines, first, vddc, vddq, window, step, tag), bench.folder, tag,
                          timeout=3600)
        values = printed(log, [f"{tag}_{name}" for name in ORDER_FIGURES])
        results[tag] = {figure: value + 0.0 for figure, value in zip(ORDER_FIGURES.values(), values)}
        results[tag].update(worst_transients(transient_rows(log, (tag,)), (point.cm1, point.cm2)))
    return tuning, window, results


def print_order(bench, tuning, window, results):
    print_tuning(bench, tuning)
    print(f"lead_us = {LEAD * 1e6:g}")
    print(f"kick_ns = {window.kick * 1e9:.1f}")
    print(f"stop_ns = {window.stop * 1e9:.1f}")
    for tag, figures in results.items():
        for name, value in figures.items():
            print(f"{tag}_{name} = {value:.4g}")


# HOLD AFTER TUNING

HOLD_BAND = (0.8, 1.25)  # of the target fc: the -3 dB edges of Q 5 with fc 5% off
LATCHED_MV = 100  # either output this far off balance at the operating point reads as latched


FIXED_BAND = (0.3, 3.0)  # of the target fc, for the knobs held over the whole range, where fc moves far
FIXED_POINTS = 12  # temperatures across the whole range with the knobs held


def hold_ac_deck(header, lines, points, corner, fc, band=HOLD_BAND, name="point", per_decade=500):
    """AC response and DC balance at each (T, VDDC code, VDDQ code), the models re-run at each temperature."""
    low, high = (fc * share for share in band)
    deck = ["* rubiq hold bench: AC at each hold point", header, *lines, ".control", "set numdgt=12"]
    for k, (t, code_c, code_q) in enumerate(points):
        deck += [f"option temp={t:.4f}", f"alter vc dc = {corner.volts(code_c):.6f}",
                 f"alter vq dc = {corner.volts(code_q):.6f}", "op",
                 f"let held{k} = max(abs(v(out1p) - v(out1n)), abs(v(out2p) - v(out2n))) * 1e3", f"print held{k}",
                 "destroy all", f"ac dec {per_decade} {low:.6g} {high:.6g}",
                 f"wrdata {name}{k}.dat real(v(out1p)-v(out1n)) imag(v(out1p)-v(out1n))", "destroy all"]
    return "\n".join(deck + [".endc", ".end"]) + "\n"


def fixed_rows(bench, lines, t0, code_c, code_q):
    """Q and fc over the whole range with both knobs held at the codes tuned at T0, as if the law were off; a
    point whose peak leaves the sweep gives no figure, as the datasheet's plot shows it."""
    low, high = TEMP_RANGE
    temps = [low + (high - low) * k / (FIXED_POINTS - 1) for k in range(FIXED_POINTS)]
    points = [(t, code_c, code_q) for t in temps]
    log = run_ngspice(hold_ac_deck(bench.header, lines, points, bench.corner, bench.fc, FIXED_BAND, "fixed", 100),
                      bench.folder, "fixed")
    held = printed(log, [f"held{k}" for k in range(len(points))])
    rows = []
    for k, (point, held_mv) in enumerate(zip(points, held)):
        frequency, data = read_columns(bench.folder / f"fixed{k}.dat", 2)
        reading = signed_q(frequency, data[:, 0] + 1j * data[:, 1])
        rows.append(None if reading is None else hold_row(bench.corner, point, reading, held_mv))
    return temps, rows


def hold_kick_deck(header, lines, points, corner, window, step):
    """Kicked transient from the held operating point at each (T, VDDC code, VDDQ code)."""
    deck = ["* rubiq hold bench: kicked transients at held points", header, *lines, ".control"]
    for k, (t, code_c, code_q) in enumerate(points):
        deck += [f"option temp={t:.4f}", f"alter vc dc = {corner.volts(code_c):.6f}",
                 f"alter vq dc = {corner.volts(code_q):.6f}", *transient_lines(window, step, f"kick{k}")]
    return "\n".join(deck + [".endc", ".end"]) + "\n"


def worst_point(rows, q_target):
    """Index of the point whose 1/Q lies farthest from the target's; a negative Q lies farther than any
    positive one."""
    return max(range(len(rows)), key=lambda k: abs(1 / rows[k]["q"] - 1 / q_target))


def kick_points(points, rows, q_target, sample):
    """Points to kick: both ends and the worst Q, or the worst Q alone for a mismatch sample."""
    worst = points[worst_point(rows, q_target)]
    return [worst] if sample else [points[0], worst, points[-1]]


def hold_spans(corner, corner_temp, seed):
    """Temperature spans of a run by name: the hold range, and the whole range from the corner's own
    temperature without mismatch."""
    spans = {"hold": float(corner.params["hold_c"])}
    if seed is None and corner.temp == corner_temp:
        spans["wide"] = TEMP_RANGE[1] - TEMP_RANGE[0]
    return spans


def merged(lists):
    return sorted(set().union(*lists.values()))


def hold_reading(folder, k, t, fc):
    frequency, data = read_columns(folder / f"point{k}.dat", 2)
    reading = signed_q(frequency, data[:, 0] + 1j * data[:, 1])
    if reading is None:
        low, high = (fc * share for share in HOLD_BAND)
        raise SimulationError(f"{folder}: no resonance peak at {t:g} C between {low:g} and {high:g} Hz")
    return reading


def hold_row(corner, point, reading, held_mv):
    t, code_c, code_q = point
    # a latched block is no filter: its Q counts as negative, as the tune bench counts it
    q = -abs(reading.q) if held_mv > LATCHED_MV else reading.q
    return {"temp": t, "vddc": corner.volts(code_c), "vddq": corner.volts(code_q), "fc": reading.fc, "q": q,
            "held_mv": held_mv}


def kick_rings(kicks, rows):
    """Ringing in mV at each kicked point, the larger of the two outputs."""
    return {point: 1e3 * max(row[0], row[1]) for point, row in zip(kicks, rows)}


def hold_figures(t0, span, rows, kicked, rings, fc):
    """Printed figures of one span: its rows, the kicks and the worst Q, fc error and ringing."""
    low, high = hold_range(t0, span)
    return {"low": low, "high": high, "rows": rows,
            "kicked": [p[0] for p in kicked], "rings": [rings[p] for p in kicked],
            "q_min": min(r["q"] for r in rows), "q_max": max(r["q"] for r in rows),
            "fc_error_pct": max(100 * abs(r["fc"] - fc) / fc for r in rows),
            "ringing_mv": max(rings[p] for p in kicked)}


def hold_start(bench, law, prediction_path):
    """The tool's codes at the corner moved on the law to the run's temperature, with the law's knob slopes
    there: where the search starts when a row's conditions change the temperature."""
    start = read_start(prediction_path, bench.corner)
    if start is None or bench.corner.temp == bench.corner_temp:
        return start
    code_c, code_q = law.start(bench.corner, start.code_c, start.code_q, bench.corner_temp, bench.corner.temp)
    slopes = law.at(bench.corner.temp, code_c)
    return Start(code_c, code_q, slopes.fc_per_code, slopes.inverse_q_per_code)


def hold_bench(bench, design_path, prediction_path=PREDICTION, step=STEP):
    """Tuned once at the run's temperature T0, then over T0 +- hold_c with the controller's codes (the hold
    rows). From the corner's own temperature the whole temperature range is taken too (the stretch rows, as if
    the controller never retuned). A mismatch sample is kicked at its worst Q only."""
    corner, law = bench.corner, read_law(design_path)
    tuning = tune_block(bench, prediction_path, hold_start(bench, law, prediction_path))
    t0, code_c, code_q = tuning.point.temp, tuning.point.code_c, tuning.point.code_q
    if abs(t0 - corner.temp) > 1e-6:
        raise SimulationError(f"{bench.folder}: the decks ran at {t0} C, not at the run's {corner.temp} C")
    spans = hold_spans(corner, bench.corner_temp, bench.seed)
    lists = {name: law.points(corner, code_c, code_q, t0, span) for name, span in spans.items()}
    points = merged(lists)
    lines = bench_lines(bench.netlist, bench.design, kick_at=KICK_FROM_OP)

    log = run_ngspice(hold_ac_deck(bench.header, lines, points, corner, bench.fc), bench.folder, "ac")
    held = printed(log, [f"held{k}" for k in range(len(points))])
    measured = {point: hold_row(corner, point, hold_reading(bench.folder, k, point[0], bench.fc), held_mv)
                for k, (point, held_mv) in enumerate(zip(points, held))}

    kicked = {name: kick_points(chosen, [measured[point] for point in chosen], bench.q, bench.seed is not None)
              for name, chosen in lists.items()}
    kicks = merged(kicked)
    window = Window.after(KICK_FROM_OP, envelope_tau(bench.fc, bench.q))
    log = run_ngspice(hold_kick_deck(bench.header, lines, kicks, corner, window, step), bench.folder, "kick")
    rings = kick_rings(kicks, transient_rows(log, [f"kick{k}" for k in range(len(kicks))]))

    slopes = law.at(t0, code_c)
    result = {"t0": t0, "code_c": code_c, "code_q": code_q, "law": (slopes.kc, slopes.kq), "tuning": tuning}
    if "wide" in spans:
        result["fixed"] = fixed_rows(bench, lines, t0, code_c, code_q)
    for name, chosen in lists.items():
        result[name] = hold_figures(t0, spans[name], [measured[point] for point in chosen], kicked[name], rings,
                                    bench.fc)
    return result


def print_hold(result):
    kc, kq = result["law"]
    print(f"t0 = {result['t0']:g}")
    print(f"vddc_code = {result['code_c']}")
    print(f"vddq_code = {result['code_q']}")
    print(f"ac_sweeps = {result['tuning'].sweeps}")
    print(f"kc_mv_per_c = {1e3 * kc:.4f}")
    print(f"kq_mv_per_c = {1e3 * kq:.4f}")
    # the hold range without a prefix, the whole range with wide_
    for name, prefix in (("hold", ""), ("wide", "wide_")):
        if name not in result:
            continue
        part = result[name]
        print(f"{prefix}t_low = {part['low']:g}")
        print(f"{prefix}t_high = {part['high']:g}")
        for k, row in enumerate(part["rows"]):
            print(f"{prefix}point{k}_temp = {row['temp']:.3f}")
            print(f"{prefix}point{k}_vddc = {row['vddc']:.3f}")
            print(f"{prefix}point{k}_vddq = {row['vddq']:.3f}")
            print(f"{prefix}point{k}_fc_mhz = {row['fc'] / 1e6:.4f}")
            print(f"{prefix}point{k}_q = {row['q']:.4f}")
        names = ("low", "worst", "high") if len(part["kicked"]) == 3 else ("worst",)
        for kick, t, ring in zip(names, part["kicked"], part["rings"]):
            print(f"{prefix}kick_{kick}_temp = {t:.3f}")
            print(f"{prefix}kick_{kick}_mv = {ring:.4g}")
        print(f"{prefix}q_min = {part['q_min']:.4f}")
        print(f"{prefix}q_max = {part['q_max']:.4f}")
        print(f"{prefix}fc_error_pct = {part['fc_error_pct']:.4f}")
        print(f"{prefix}ringing_mv = {part['ringing_mv']:.4g}")
    # the knobs held at the tuned codes over the whole range; no figure is judged from these
    temps, rows = result.get("fixed", ([], []))
    for k, (t, row) in enumerate(zip(temps, rows)):
        print(f"fixed_point{k}_temp = {t:.3f}")
        print(f"fixed_point{k}_fc_mhz = {'none' if row is None else format(row['fc'] / 1e6, '.4f')}")
        print(f"fixed_point{k}_q = {'none' if row is None else format(row['q'], '.4f')}")


# COMMAND LINE

def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="rubiq bench", description="The project's own benches, run by signoff.")
    parser.add_argument("bench", choices=["tune", "startup", "order", "model", "hold", "noise", "iip3"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--prediction", default=PREDICTION)
    parser.add_argument("--design", default="design/gmc_biquad.toml")
    parser.add_argument("--step", type=float, help="transient step in seconds, for the reference runs")
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP") or None,
                        help="temperature of the run, where a row's conditions change the corner's")
    parser.add_argument("--seed", type=int, default=os.environ.get("SIGNOFF_SEED") or None,
                        help="the mismatch sample of the run")
    args = parser.parse_args(argv)
    missing = [name for name in ("corner", "out", "netlist", "header") if not getattr(args, name)]
    if missing:
        print(f"rubiq bench: no {', '.join(missing)} (run under signoff, or give them)", file=sys.stderr)
        return 2
    if args.step is not None and not (math.isfinite(args.step) and 0 < args.step <= 1e-9):
        print(f"rubiq bench: --step {args.step:g} is not a transient step of at most 1 ns", file=sys.stderr)
        return 2
    if args.temp is not None and not TEMP_RANGE[0] <= args.temp <= TEMP_RANGE[1]:
        print(f"rubiq bench: --temp {args.temp:g} lies outside the die temperatures {TEMP_RANGE[0]:g} to "
              f"{TEMP_RANGE[1]:g} C", file=sys.stderr)
        return 2
    # ngspice runs in the output folder, so relative paths are taken from here first
    for name in ("netlist", "header", "prediction"):
        path = Path(getattr(args, name)).resolve()
        if name != "prediction" and (not path.is_file() or path.stat().st_size == 0):
            print(f"rubiq bench: --{name} {getattr(args, name)} is missing or empty", file=sys.stderr)
            return 2
        setattr(args, name, str(path))
    writable(args.out, folder=True)
    bench = setup(args.corner, args.out, args.design, args.netlist, args.header, args.temp, args.seed)
    if args.bench == "tune":
        print_tuning(bench, tune_block(bench, args.prediction))
    elif args.bench == "startup":
        print_startup(bench, *startup_bench(bench, args.prediction, args.step or STEP))
    elif args.bench == "order":
        print_order(bench, *order_study(bench, args.prediction, args.step or STEP))
    elif args.bench == "hold":
        print_hold(hold_bench(bench, args.design, args.prediction, args.step or STEP))
    elif args.bench == "noise":
        print_noise(noise_bench(bench, tune_block(bench, args.prediction)))
    elif args.bench == "iip3":
        print_iip3(iip3_bench(bench, tune_block(bench, args.prediction), step=args.step or IIP3_STEP))
    else:
        result = model_bench(args.corner, args.out, args.prediction, args.design, args.netlist, args.header)
        print(f"vddc = {result['vddc']:.4f}")
        print(f"vddq = {result['vddq']:.4f}")
        print(f"vddc_code = {result['vddc_code']}")
        print(f"vddq_code = {result['vddq_code']}")
        print(f"fc_mhz = {result['fc'] / 1e6:.4f}")
        print(f"q = {result['q']:.4f}")
        print(f"fc_predicted_mhz = {result['fc_predicted'] / 1e6:.4f}")
        print(f"q_predicted = {result['q_predicted']:.4f}")
        print(f"fc_error_pct = {result['fc_error_pct']:.3f}")
        print(f"q_error_pct = {result['q_error_pct']:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0
