import json
import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .cbpf3 import cbpf3_corners, load_cbpf3, read_cbpf3_target, shape_target
from .cbpf3_wiring import GENERATOR, WIRING, read_wiring, wiring_drift
from .corners import CornerError
from .design import DesignError, read_toml, writable
from .law import TEMP_RANGE
from .quadrature import EDGE_SHARE, FLAT_SPAN, IMAGE_FLOOR, ON_POINT, QuadratureError, QuadratureSweep, band_figures, \
    centre_and_bandwidth, check_columns, error_pct, gain_db, positive_sense, shape_db, shift_frequency, with_image
from .search import SearchError, printed
from .spice import SimulationError, cpu_seconds, read_columns, run_ngspice, um

PREDICTION = "build/rubiq/cbpf3_prediction.json"
DESIGN = "design/cbpf3.toml"
CELL = "cbpf3"
# sweeps as bandwidths either side of fc_target and a step as a share of the bandwidth: the search's, the one
# at the end codes and in the model bench, and the reference that both were checked against
SEARCH = (1.0, 0.05)
FIGURES = (1.0, 0.02)
REFERENCE = (1.6, 0.005)
SAME_DIE = 1e-6  # relative, how far the end deck's signal at fc may sit from the search's at the same codes
OUTPUTS = ("i3", "q3")
HELD_MV = 100  # a node this far from balance at DC has latched
MAX_MOVES = 16
MAX_STEP = (16, 8)  # codes, the largest Newton step of VDDC and of VDDQ
SHAPE_FIRST = 0.5  # dB from the target shape, past which VDDQ moves alone
NEAR_FC = 0.03  # of fc_target: the phase and gain steps stop inside this and SHAPE_FIRST
JOINT_SCALE = (0.01, 0.1)  # of fc and in dB: the tool's weights of fc and shape when no code is confirmed

# signoff reads only finite numbers, so an image rejection past what the phasors resolve is printed at this
# ceiling: 20 log10(1 / IMAGE_FLOOR), 240 dB
CEILING_DB = -20 * math.log10(IMAGE_FLOOR)

# AC phase of the inqp and inqn sources; ini leads, so the signal sense has Q = -j I
SENSES = {"signal": (-90, 90), "image": (90, -90)}


# SWEEP

@dataclass(frozen=True)
class Sweep:
    low: float
    high: float
    points: int

    @classmethod
    def around(cls, fc, bw, span=FIGURES[0], step_share=FIGURES[1]):
        """A linear sweep over fc +- span bandwidths on which fc, the flatness window ends and the shape points
        fall on sweep points."""
        step = step_share * bw
        for offset in (span * bw, FLAT_SPAN, EDGE_SHARE * bw):
            if abs(offset / step - round(offset / step)) > 1e-6:
                raise DesignError(f"fc {fc:g} Hz and bw {bw:g} Hz put {offset:g} Hz off the sweep's {step:g} Hz grid")
        if fc - span * bw <= 0:
            raise DesignError(f"a sweep of {span:g} bandwidths under fc {fc:g} Hz reaches 0 Hz")
        steps = int(round(2 * span * bw / step))
        return cls(fc - span * bw, fc + span * bw, steps + 1)

    @classmethod
    def at(cls, frequency):
        return cls(frequency, frequency, 1)

    @property
    def frequency(self):
        return np.linspace(self.low, self.high, self.points)

    def command(self):
        return f"ac lin {self.points} {self.low:.10g} {self.high:.10g}"


# TESTBENCH

def replica(design, supply="vddc"):
    """Self-biased copy of one gin finger, which sets the input common mode at its trip point."""
    length = um(design.length_signal)
    return [f"XMNR vcm vcm 0 0 sg13_lv_nmos w={um(design.wn)} l={length} ng=1",
            f"XMPR vcm vcm {supply} {supply} sg13_lv_pmos w={um(design.wp)} l={length} ng=1"]


def ports(topology):
    return [topology.nets[base] + half for base in (*topology.inputs, *topology.nodes) for half in "pn"]


def block_lines(netlist, design, i_gain=1.0):
    """The block with its supplies, a 0 V source that carries the block's VDDC current apart from the
    replica's, and the quadrature drive in the signal sense. Every deck of a bench uses these lines in this
    order, so that a mismatch sample draws the same devices in each. i_gain scales the I drive alone."""
    amplitude = f"{0.5 * i_gain:.12g}"
    signal_p, signal_n = SENSES["signal"]
    return [f".include {netlist}", "Vc vddc 0 1.0", "Vblk vddc vddc_dut 0", "Vq vddq 0 1.0", *replica(design),
            f"Vinip inip vcm dc 0 ac {amplitude}", f"Vinin inin vcm dc 0 ac {amplitude} 180",
            f"Vinqp inqp vcm dc 0 ac 0.5 {signal_p}", f"Vinqn inqn vcm dc 0 ac 0.5 {signal_n}",
            f"Xdut {' '.join(ports(design.topology))} vddc_dut vddq 0 {CELL}", "Bt ptemp 0 V=temper"]


def differential(net):
    return f"v({net}p) - v({net}n)"


def ac_deck(header, lines, corner, settings, runs, topology, prefix="", op=True):
    """At each (VDDC code, VDDQ code) an operating point where op is set, then the AC runs, each a sense and a
    Sweep, the data files named with the prefix, the sense and the setting."""
    nodes = [topology.nets[node] for node in topology.nodes]
    columns = " ".join(f"real({differential(net)}) imag({differential(net)})" for net in OUTPUTS)
    deck = ["* rubiq cbpf3 bench: quadrature AC at each knob setting", header, *lines, ".control", "set numdgt=12"]
    for k, (code_c, code_q) in enumerate(settings):
        held = [f"p{k}_held_{net}" for net in nodes]
        deck += [f"alter vc dc = {corner.volts(code_c):.6f}", f"alter vq dc = {corner.volts(code_q):.6f}"]
        if op:
            deck += ["op", f"let p{k}_power = (v(vddc) * i(Vblk) - v(vddq) * i(Vq)) * 1e3", f"let p{k}_temp = v(ptemp)",
                     *[f"let {name} = abs({differential(net)}) * 1e3" for name, net in zip(held, nodes)],
                     f"print p{k}_power p{k}_temp {' '.join(held)}", "destroy all"]
        for sense, sweep in runs:
            phase_p, phase_n = SENSES[sense]
            deck += [f"alter @vinqp[acphase] = {phase_p}", f"alter @vinqn[acphase] = {phase_n}", sweep.command(),
                     f"wrdata {prefix}{sense}{k}.dat {columns}", "destroy all"]
    return "\n".join(deck + [".endc", ".end"]) + "\n"


# READING

@dataclass(frozen=True)
class SignalSweep:
    """Differential output phasors of the I and Q paths over a sweep for the signal drive, a being the amplitude
    of the I input."""
    frequency: np.ndarray
    signal_i: np.ndarray
    signal_q: np.ndarray
    amplitude: float = 1.0

    def __post_init__(self):
        check_columns(self, ("signal_i", "signal_q"))

    @property
    def wanted(self):
        return positive_sense(self.signal_i, self.signal_q, self.amplitude)


@dataclass
class Reading:
    code_c: int
    code_q: int
    sweep: SignalSweep
    power_mw: float
    held_mv: float  # largest differential DC of any node
    temp: float

    @property
    def latched(self):
        return self.held_mv > HELD_MV


def read_sense(path, sweep):
    """Frequencies and the I and Q output phasors of one data file, refused unless it holds the planned sweep."""
    frequency, data = read_columns(path, 2 * len(OUTPUTS))
    planned = sweep.frequency
    if len(frequency) != len(planned) or np.max(np.abs(frequency - planned)) > ON_POINT * planned[len(planned) // 2]:
        raise SimulationError(f"{path}: {len(frequency)} points from {frequency[0]:g} Hz, not the {len(planned)} "
                              f"planned from {planned[0]:g} Hz")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: holds a value that is not a finite number")
    return planned, data[:, 0] + 1j * data[:, 1], data[:, 2] + 1j * data[:, 3]


def read_readings(folder, log, settings, sweep, nodes, i_gain=1.0, prefix=""):
    """One Reading for each setting of a search deck, which sweeps the signal sense alone."""
    found = []
    for k, (code_c, code_q) in enumerate(settings):
        power, temp, *held = printed(log, [f"p{k}_power", f"p{k}_temp", *[f"p{k}_held_{net}" for net in nodes]])
        try:
            signal = SignalSweep(*read_sense(Path(folder) / f"{prefix}signal{k}.dat", sweep), i_gain)
        except QuadratureError as error:
            raise SimulationError(f"{folder}: setting {k}: {error}") from None
        found.append(Reading(code_c, code_q, signal, power, max(held), temp))
    return found


def measure_block(bench, settings, name, i_gain=1.0, sweep=None):
    """Readings of the signal sense at each (VDDC code, VDDQ code) on the search's sweep or another, from one
    deck in the bench's folder. Each deck's data files carry its name, so a file that a failed run did not
    write is never read from an earlier deck."""
    sweep = sweep or bench.sweep
    lines = block_lines(bench.netlist, bench.design, i_gain)
    prefix = f"{name}_"
    deck = ac_deck(bench.header, lines, bench.corner, settings, [("signal", sweep)], bench.design.topology, prefix)
    log = run_ngspice(deck, bench.folder, name)
    nodes = [bench.design.topology.nets[node] for node in bench.design.topology.nodes]
    readings = read_readings(bench.folder, log, settings, sweep, nodes, i_gain, prefix)
    for reading in readings:
        if abs(reading.temp - bench.corner.temp) > 1e-6:
            raise SimulationError(f"{bench.folder}: the deck ran at {reading.temp:g} C, not at the run's "
                                  f"{bench.corner.temp:g} C")
    return readings


def measure_end(bench, reading, name, i_gain=1.0):
    """At the codes of a search reading, the signal sense on the figures' sweep and both senses at fc_target
    as a QuadratureSweep of one point. The signal at fc must repeat the reading's, which shows that the deck
    drew the same die as the search."""
    lines = block_lines(bench.netlist, bench.design, i_gain)
    prefix = f"{name}_"
    point = Sweep.at(bench.fc)
    runs = [("signal", bench.figure_sweep), ("image", point)]
    deck = ac_deck(bench.header, lines, bench.corner, [(reading.code_c, reading.code_q)], runs,
                   bench.design.topology, prefix, op=False)
    run_ngspice(deck, bench.folder, name)
    frequency, signal_i, signal_q = read_sense(bench.folder / f"{prefix}signal0.dat", bench.figure_sweep)
    _, image_i, image_q = read_sense(bench.folder / f"{prefix}image0.dat", point)
    k = int(np.argmin(np.abs(frequency - bench.fc)))
    try:
        signal = SignalSweep(frequency, signal_i, signal_q, i_gain)
        both = QuadratureSweep(point.frequency, signal_i[k:k + 1], signal_q[k:k + 1], image_i, image_q, i_gain)
    except QuadratureError as error:
        raise SimulationError(f"{bench.folder}: {name}: {error}") from None
    searched = reading.sweep.wanted[int(np.argmin(np.abs(reading.sweep.frequency - bench.fc)))]
    if abs(both.wanted[0] - searched) > SAME_DIE * abs(searched):
        raise SimulationError(f"{bench.folder}: {name} reads {abs(both.wanted[0]):.9g} at fc, not the "
                              f"{abs(searched):.9g} of the search at the same codes")
    return signal, both


def tuned_figures(sweep, point, fc_target, bw_target):
    """The tune bench's figures: the band from a signal sweep, the image from a sweep of both senses that holds
    fc_target."""
    return with_image(band_figures(sweep, fc_target, bw_target), point, fc_target)


def capped(value):
    return min(value, CEILING_DB)


# START FROM THE TOOL

def read_prediction(path, corner, design_path, design):
    """The tool's entry for the corner, refused where the file is missing or garbled, was made for another
    target or other sizes, or did not reach its target at the corner."""
    try:
        table = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no prediction (run rubiq predict --design {design_path})") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DesignError(f"{path}: unreadable prediction ({error})") from None
    if not isinstance(table, dict) or table.get("kind") != "rubiq-cbpf3-prediction":
        raise DesignError(f"{path}: not a cbpf3 prediction of rubiq predict")

    target = table.get("target")
    own = read_cbpf3_target(design_path)
    wanted = {"fc": float(corner.params["fc_target"]), "bw": float(corner.params["bw_target"])}
    for (name, value), mine in zip(wanted.items(), own):
        if abs(mine - value) > 1e-9 * value:
            raise DesignError(f"{design_path}: target {name} {mine:.10g}, not the corner's {value:.10g}")
        made = target.get(name) if isinstance(target, dict) else None
        if not _number(made) or abs(made - value) > 1e-9 * value:
            raise DesignError(f"{path}: made for {name} {made}, not the target {value:.10g}")
    sizes = table.get("design")
    expected = {"fingers": design.fingers, "wn": design.wn, "wp": design.wp, "length_signal": design.length_signal,
                "length_control": design.length_control, "cf": design.cf}
    if sizes != expected:
        raise DesignError(f"{path}: made for other sizes than {design_path} (run rubiq predict again)")

    corners = table.get("corners")
    entry = corners.get(corner.name) if isinstance(corners, dict) else None
    if not isinstance(entry, dict):
        raise DesignError(f"{path}: no prediction for corner {corner.name}")
    if entry.get("reached") is not True:
        raise DesignError(f"{path}: the prediction at {corner.name} did not reach its target "
                          f"({entry.get('note') or 'no note'})")
    for knob in ("vddc", "vddq"):
        code = entry.get(f"{knob}_code")
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= corner.codes:
            raise DesignError(f"{path}: {knob}_code {code!r} at {corner.name} is not a code of 0 to {corner.codes}")
        if not _number(entry.get(knob)) or abs(entry[knob] - corner.volts(code)) > 1e-6:
            raise DesignError(f"{path}: {knob} {entry.get(knob)} at {corner.name} is not code {code}")
    return entry


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# GRID SEARCH

@dataclass
class Errors:
    """Signed distances of one reading from its aims; nan where none can be read."""
    fc: float  # Hz, centre less the target
    shape: float  # dB, shape less its target
    phase: float  # rad, of the wanted response at the shift g2/C should sit at, from its sign there
    gain: float  # dB, gain at the target fc less the tool's


def _limit(step, largest):
    return max(-largest, min(largest, step))


def _size(value):
    return abs(value) if math.isfinite(value) else math.inf


@dataclass
class Outcome:
    code_c: int
    code_q: int
    confirmed: bool  # neither neighbour of either knob lies nearer its target
    moves: int
    settings: int  # knob settings measured


class GridSearch:
    """Knob codes on the grid where VDDC sets fc and VDDQ the shape, for a block measured by
    measure(settings), which gives Errors for each (code_c, code_q).

    Each move measures both neighbours of each knob in one batch and takes a Newton step with their slopes,
    the VDDC step rounded first and the VDDQ step then taken at that VDDC code. The first steps aim the phase
    at the shift and the gain at fc. Both are smooth in the knobs wherever the band lies, whereas the centre
    of a peaked band is read around its highest hump and the shape has a second, over-damped crossing.
    The later steps aim fc and the shape, and the search ends where neither VDDC neighbour lies nearer the
    target fc and neither VDDQ neighbour nearer the target shape. A step that rounds to nothing, returns to
    codes already visited or has no finite slopes gives way to a move to the nearer neighbours.
    """

    def __init__(self, codes, measure, fc_target):
        self.codes, self.measure, self.fc_target = codes, measure, fc_target
        self.known = {}

    def read(self, settings):
        todo = [s for s in dict.fromkeys(settings) if s not in self.known]
        if todo:
            for setting, errors in zip(todo, self.measure(todo)):
                self.known[setting] = errors
        return [self.known[s] for s in settings]

    def clamp(self, code):
        return min(self.codes, max(0, code))

    def nearer(self, c, q):
        """Codes of the nearer neighbour of each knob, or the own codes where none is nearer."""
        along_c = [(k, q) for k in (c - 1, c + 1) if 0 <= k <= self.codes]
        along_q = [(c, k) for k in (q - 1, q + 1) if 0 <= k <= self.codes]
        self.read([(c, q), *along_c, *along_q])
        best_c = min([(c, q)] + along_c, key=lambda s: (_size(self.known[s].fc), s != (c, q)))[0]
        best_q = min([(c, q)] + along_q, key=lambda s: (_size(self.known[s].shape), s != (c, q)))[1]
        return best_c, best_q

    def slope(self, c, q, knob, part):
        """Change of an error part per code of one knob, from the neighbours either side where both exist."""
        def moved(step):
            return (c + step, q) if knob == "c" else (c, q + step)

        def value(setting):
            return getattr(self.known[setting], part)

        low, high = moved(-1), moved(1)
        if low in self.known and high in self.known:
            return (value(high) - value(low)) / 2
        if high in self.known:
            return value(high) - value((c, q))
        if low in self.known:
            return value((c, q)) - value(low)
        return math.nan

    def step(self, c, q, first, second):
        """Codes one Newton step from (c, q) that zero the parts first (by VDDC) and second (by VDDQ), or
        None where the slopes give none."""
        here = self.known[(c, q)]
        a, b = self.slope(c, q, "c", first), self.slope(c, q, "q", first)
        d, e = self.slope(c, q, "c", second), self.slope(c, q, "q", second)
        x, y = getattr(here, first), getattr(here, second)
        det = a * e - b * d
        if not all(map(math.isfinite, (a, b, d, e, x, y))) or det == 0 or e == 0:
            return None
        step_c = _limit(round((b * y - e * x) / det), MAX_STEP[0])
        step_q = _limit(round((-y - d * step_c) / e), MAX_STEP[1])
        return self.clamp(c + step_c), self.clamp(q + step_q)

    def fine(self, c, q):
        """A Newton step on fc and the shape, or on the shape alone with VDDC held where it lies further than
        SHAPE_FIRST from its target, because the centre of a peaked band is read around its highest hump."""
        here = self.known[(c, q)]
        if abs(here.shape) <= SHAPE_FIRST and math.isfinite(here.fc):
            return self.step(c, q, "fc", "shape")
        e = self.slope(c, q, "q", "shape")
        if not (math.isfinite(here.shape) and math.isfinite(e)) or e == 0:
            return None
        return c, self.clamp(q + _limit(round(-here.shape / e), MAX_STEP[1]))

    def near(self, errors):
        return _size(errors.fc) <= NEAR_FC * self.fc_target and _size(errors.shape) <= SHAPE_FIRST

    def least(self, settings):
        """The setting of least joint error, fc and shape each over its scale; the earliest of equals."""
        def joint(setting):
            errors = self.known[setting]
            return _size(errors.fc) / (JOINT_SCALE[0] * self.fc_target) + _size(errors.shape) / JOINT_SCALE[1]

        return min(settings, key=lambda s: (joint(s), settings.index(s)))

    def run(self, start):
        codes = (self.clamp(start[0]), self.clamp(start[1]))
        moves = 0

        # phase and gain, until fc and the shape can be read
        visited = [codes]
        while moves < MAX_MOVES:
            self.nearer(*codes)
            if self.near(self.known[codes]):
                break
            step = self.step(*codes, "phase", "gain")
            if step is None or step in visited:
                break
            codes = step
            visited.append(codes)
            moves += 1

        # fc and shape until the neighbours confirm both
        visited = [codes]
        while True:
            best = self.nearer(*codes)
            here = self.known[codes]
            if best == codes:
                if not (math.isfinite(here.fc) and math.isfinite(here.shape)):
                    raise SearchError(f"no band at codes {codes[0]}/{codes[1]} nor at their neighbours")
                return Outcome(*codes, True, moves, len(self.known))
            step = self.fine(*codes)
            if step is None or step == codes or step in visited:
                step = best
            moves += 1
            if step in visited or moves > MAX_MOVES:
                # nothing confirmed: the least joint error visited stands, and is printed as unconfirmed
                return Outcome(*self.least(visited), False, moves, len(self.known))
            codes = step
            visited.append(codes)


# ON THE BLOCK

@dataclass
class Bench:
    corner: object  # at the temperature of the run
    design: object
    header: str
    netlist: str
    folder: Path

    @property
    def fc(self):
        return float(self.corner.params["fc_target"])

    @property
    def bw(self):
        return float(self.corner.params["bw_target"])

    @property
    def sweep(self):
        return Sweep.around(self.fc, self.bw, *SEARCH)

    @property
    def figure_sweep(self):
        return Sweep.around(self.fc, self.bw, *FIGURES)


def find_cbpf3_corner(name):
    corners = cbpf3_corners()
    for corner in corners:
        if corner.name == name:
            return corner
    raise CornerError(f"corner {name!r} is not a cbpf3 corner (known: {', '.join(c.name for c in corners)})")


def bench_setup(corner_name, folder, design_path, netlist, header_path, temp=None):
    corner = find_cbpf3_corner(corner_name)
    run = corner if temp is None else replace(corner, temp=float(temp))
    return Bench(run, load_cbpf3(design_path), Path(header_path).read_text(), str(netlist), Path(folder))


@dataclass
class Tuned:
    reading: Reading
    figures: object
    shape_error_db: float
    outcome: Outcome
    start: tuple


def tune_block(bench, entry):
    """The block tuned on the knob grid from the tool's codes, each batch of settings one deck."""
    target = shape_target(bench.fc, bench.bw)
    gain_aim = entry.get("gain_db")
    if not _number(gain_aim):
        raise DesignError(f"the prediction at {bench.corner.name} has gain_db = {gain_aim}, not a finite number")
    readings, decks = {}, []

    def measure(settings):
        found = measure_block(bench, settings, f"tune{len(decks)}")
        decks.append(settings)
        errors = []
        for setting, reading in zip(settings, found):
            readings[setting] = reading
            errors.append(_errors(reading, bench, target, gain_aim))
        return errors

    search = GridSearch(bench.corner.codes, measure, bench.fc)
    start = (entry["vddc_code"], entry["vddq_code"])
    outcome = search.run(start)
    reading = readings[(outcome.code_c, outcome.code_q)]
    if reading.latched:
        raise SimulationError(f"{bench.folder}: the block holds {reading.held_mv:.4g} mV at DC at codes "
                              f"{outcome.code_c}/{outcome.code_q}, latched")
    signal, point = measure_end(bench, reading, "end")
    reading = replace(reading, sweep=signal)
    try:
        found = tuned_figures(signal, point, bench.fc, bench.bw)
    except QuadratureError as error:
        raise SimulationError(f"{bench.folder}: codes {outcome.code_c}/{outcome.code_q}: {error}") from None
    return Tuned(reading, found, _errors(reading, bench, target, gain_aim).shape, outcome, start)


def phase_at(sweep, frequency):
    """Phase in rad of the wanted response at a frequency inside the sweep, from the inverted response, so that
    it is zero at the shift of an ideal block (whose response there is negative and real)."""
    points = sweep.frequency
    if not points[0] <= frequency <= points[-1]:
        raise QuadratureError(f"the sweep does not reach {frequency:.6g} Hz")
    k = min(int(np.searchsorted(points, frequency)), len(points) - 1)
    k = max(k, 1)
    share = (frequency - points[k - 1]) / (points[k] - points[k - 1])
    value = -((1 - share) * sweep.wanted[k - 1] + share * sweep.wanted[k])
    if value == 0:
        raise QuadratureError(f"the response is zero at {frequency:.6g} Hz")
    return float(np.angle(value))


def _errors(reading, bench, target, gain_aim):
    """Distances of a reading from its aims; nan where the block latched or where a figure cannot be read."""
    if reading.latched:
        return Errors(math.nan, math.nan, math.nan, math.nan)
    found = []
    for measure in (lambda: centre_and_bandwidth(reading.sweep.frequency, reading.sweep.wanted)[0] - bench.fc,
                    lambda: shape_db(reading.sweep, bench.fc, bench.bw) - target,
                    lambda: phase_at(reading.sweep, shift_frequency(bench.fc, bench.bw)),
                    lambda: gain_db(reading.sweep, bench.fc) - gain_aim):
        try:
            found.append(measure())
        except QuadratureError:
            found.append(math.nan)
    return Errors(*found)


def predicted(entry, name, where):
    value = entry.get(name)
    if not (_number(value) and value > 0):
        raise DesignError(f"{where} has {name} = {value}, not a finite positive number")
    return float(value)


def model_bench(bench, entry):
    """The block at the tool's predicted codes, its centre and bandwidth against the tool's."""
    where = f"the prediction at {bench.corner.name}"
    fc_predicted, bw_predicted = predicted(entry, "fc", where), predicted(entry, "bw", where)
    reading = measure_block(bench, [(entry["vddc_code"], entry["vddq_code"])], "model", sweep=bench.figure_sweep)[0]
    if reading.latched:
        raise SimulationError(f"{bench.folder}: the block holds {reading.held_mv:.4g} mV at DC, latched")
    try:
        found = band_figures(reading.sweep, bench.fc, bench.bw)
    except QuadratureError as error:
        raise SimulationError(f"{bench.folder}: {error}") from None
    return {"reading": reading, "figures": found, "fc_predicted": fc_predicted, "bw_predicted": bw_predicted,
            "fc_error_pct": error_pct(found.fc, fc_predicted), "bw_error_pct": error_pct(found.bandwidth, bw_predicted)}


def check_wiring(path, netlist, design):
    """Refuse a wiring table that the extracted netlist no longer bears out, because the prediction took its
    node capacitance from the table."""
    drift = wiring_drift(read_wiring(path, design), netlist, design)
    if drift:
        shown = ", ".join(f"{'-'.join(pair)} {mine * 1e15:.3f} fF against {theirs * 1e15:.3f} fF"
                          for pair, mine, theirs in drift[:3])
        raise DesignError(f"{path}: {len(drift)} couplings differ from {netlist} ({shown}); run {GENERATOR} on "
                          f"this extraction and rubiq predict again")


# SWEEP AGAINST THE REFERENCE

AGREEMENT = 0.02  # of a row's margin, how far a figure of the coarse sweep may sit from the reference's
SWEPT = {"tune.fc_error_pct", "tune.bw_error_pct", "tune.flatness_db", "tune.gain_db", "model.fc_error_pct",
         "model.bw_error_pct"}


def swept_rows(limits):
    """Rows of the specification whose figure a sweep reads, as (name, figure, min, max); the image, the image
    rejection and the power are read at fc_target or at the operating point and do not depend on the sweep."""
    rows = []
    for entry in read_toml(limits).get("spec", []):
        if not isinstance(entry, dict) or entry.get("figure") not in SWEPT:
            continue
        bounds = [entry.get(key) for key in ("min", "max")]
        if all(bound is None for bound in bounds) or not all(bound is None or _number(bound) for bound in bounds):
            raise DesignError(f"{limits}: row {entry.get('name')!r} has no numeric min or max")
        rows.append((entry["name"], entry["figure"], *bounds))
    if {row[1] for row in rows} != SWEPT:
        raise DesignError(f"{limits}: no row for {', '.join(sorted(SWEPT - {row[1] for row in rows}))}")
    return rows


def swept_value(figure, band, entry):
    """A row's figure from the band of a sweep, the model rows against the tool's prediction."""
    if figure.startswith("model."):
        where = "the prediction"
        return {"model.fc_error_pct": lambda: error_pct(band.fc, predicted(entry, "fc", where)),
                "model.bw_error_pct": lambda: error_pct(band.bandwidth, predicted(entry, "bw", where))}[figure]()
    return getattr(band, figure.split(".", 1)[1])


def margin(value, low, high):
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def agreement(reference, coarse, rows, entry):
    """Each swept row as (name, reference figure, coarse figure, margin, share), the share being the distance
    of the two figures over the magnitude of the reference's margin, and nan where the margin is zero."""
    found = []
    for name, figure, low, high in rows:
        fine, rough = swept_value(figure, reference, entry), swept_value(figure, coarse, entry)
        room = margin(fine, low, high)
        share = abs(rough - fine) / abs(room) if room != 0 else math.nan
        found.append((name, fine, rough, room, share))
    return found


def agrees(rows):
    """True where every share is finite and at most AGREEMENT."""
    return all(math.isfinite(row[4]) and row[4] <= AGREEMENT for row in rows)


# PRINTED FIGURES

def print_tuned(bench, tuned):
    found, reading, outcome = tuned.figures, tuned.reading, tuned.outcome
    if not outcome.confirmed:
        print(f"search: no codes confirmed by their neighbours in {outcome.moves} moves; the least joint error "
              f"visited stands", file=sys.stderr)
    print(f"fc_error_pct = {found.fc_error_pct:.4f}")
    print(f"bw_error_pct = {found.bw_error_pct:.4f}")
    print(f"flatness_db = {found.flatness_db:.4f}")
    print(f"gain_db = {found.gain_db:.4f}")
    print(f"image_db = {capped(found.image_db):.3f}")
    print(f"irr_db = {capped(found.irr_db):.3f}")
    print(f"irr_at_ceiling = {int(found.irr_db >= CEILING_DB)}")
    print(f"power_mw = {reading.power_mw:.5f}")
    print(f"vddc = {bench.corner.volts(outcome.code_c):.4f}")
    print(f"vddq = {bench.corner.volts(outcome.code_q):.4f}")
    print(f"vddc_code = {outcome.code_c}")
    print(f"vddq_code = {outcome.code_q}")
    print(f"fc_mhz = {found.fc / 1e6:.5f}")
    print(f"bw_mhz = {found.bandwidth / 1e6:.5f}")
    print(f"shape_error_db = {tuned.shape_error_db:.4f}")
    print(f"held_mv = {reading.held_mv:.4g}")
    print(f"start_vddc_code = {tuned.start[0]}")
    print(f"start_vddq_code = {tuned.start[1]}")
    print(f"moves = {outcome.moves}")
    print(f"ac_settings = {outcome.settings}")
    print(f"confirmed = {int(outcome.confirmed)}")


def print_model(bench, entry, result):
    found, reading = result["figures"], result["reading"]
    print(f"vddc = {bench.corner.volts(reading.code_c):.4f}")
    print(f"vddq = {bench.corner.volts(reading.code_q):.4f}")
    print(f"vddc_code = {reading.code_c}")
    print(f"vddq_code = {reading.code_q}")
    print(f"fc_mhz = {found.fc / 1e6:.5f}")
    print(f"bw_mhz = {found.bandwidth / 1e6:.5f}")
    print(f"fc_predicted_mhz = {result['fc_predicted'] / 1e6:.5f}")
    print(f"bw_predicted_mhz = {result['bw_predicted'] / 1e6:.5f}")
    print(f"fc_error_pct = {result['fc_error_pct']:.4f}")
    print(f"bw_error_pct = {result['bw_error_pct']:.4f}")
    print(f"flatness_db = {found.flatness_db:.4f}")
    print(f"gain_db = {found.gain_db:.4f}")
    print(f"power_mw = {reading.power_mw:.5f}")


# COMMAND LINE

def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="rubiq cbpf3-bench", description="The complex bandpass benches, run by signoff.")
    parser.add_argument("bench", choices=["tune", "model"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--prediction", default=PREDICTION)
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--wiring", default=str(WIRING), help="the wiring table that the model bench checks against "
                                                              "the netlist")
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP") or None,
                        help="temperature of the run, where a row's conditions change the corner's")
    args = parser.parse_args(argv)
    missing = [name for name in ("corner", "out", "netlist", "header") if not getattr(args, name)]
    if missing:
        print(f"rubiq cbpf3-bench: no {', '.join(missing)} (run under signoff, or give them)", file=sys.stderr)
        return 2
    if args.temp is not None and not TEMP_RANGE[0] <= args.temp <= TEMP_RANGE[1]:
        print(f"rubiq cbpf3-bench: --temp {args.temp:g} lies outside the die temperatures {TEMP_RANGE[0]:g} to "
              f"{TEMP_RANGE[1]:g} C", file=sys.stderr)
        return 2
    # ngspice runs in the output folder, so relative paths are taken from here first
    for name in ("netlist", "header"):
        path = Path(getattr(args, name)).resolve()
        if not path.is_file() or path.stat().st_size == 0:
            print(f"rubiq cbpf3-bench: --{name} {getattr(args, name)} is missing or empty", file=sys.stderr)
            return 2
        setattr(args, name, str(path))
    writable(args.out, folder=True)
    bench = bench_setup(args.corner, args.out, args.design, args.netlist, args.header, args.temp)
    entry = read_prediction(args.prediction, bench.corner, args.design, bench.design)
    if args.bench == "tune":
        print_tuned(bench, tune_block(bench, entry))
    else:
        result = model_bench(bench, entry)
        check_wiring(args.wiring, args.netlist, bench.design)
        print_model(bench, entry, result)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0
