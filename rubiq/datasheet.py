import csv
import hashlib
import io
import json
import math
import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from .benches import POWERUP_NAMES, POWERUP_WAVES
from .design import DesignError, load_biquad, read_target
from .law import read_law
from .primitives import InvPair, MimPair
from .response import signed_q

CELL = "gmc_biquad"
PIN_ROLES = {
    "inp": "differential input, positive",
    "inn": "differential input, negative",
    "out1p": "node 1, bandpass output, positive",
    "out1n": "node 1, bandpass output, negative",
    "out2p": "node 2, lowpass output, positive",
    "out2n": "node 2, lowpass output, negative",
    "vddc": "centre-frequency knob supply",
    "vddq": "Q knob supply",
    "vss": "ground, substrate ring and every NMOS source",
}
DIRECTIONS = {"I": "input", "O": "output", "B": "supply"}
PLOTS = ("response", "spread", "hold", "boundary", "powerup")
VERDICTS = ("PASS", "FAIL", "PARTIAL", "OPEN")

# sign of a figure of values.csv by its unit
UNIT_SIGNS = {"mW": "positive", "uVrms": "positive", "um2": "positive", "%": "non-negative", "mV": "non-negative"}
# sign of a printed figure by the end of its name
NAME_SIGNS = (("_mw", "positive"), ("_uvrms", "positive"), ("_mhz", "positive"), ("_ns", "non-negative"),
              ("_pct", "non-negative"), ("_mv", "non-negative"))
# the tool's figures at each corner of prediction.json
TOOL_FIGURES = (("vddc", "positive"), ("vddq", "positive"), ("fc", "positive"), ("q", None), ("power_mw", "positive"),
                ("noise_uvrms", "positive"), ("sigma_vddc_mv", "positive"), ("sigma_vddq_mv", "positive"))
ITEM_TEXT = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^()]*)\) at (?P<where>.+?)"
                       r"(?:; \d+ values from \S+ to \S+(?:, \d+ outside)?)?")


class DatasheetError(Exception):
    pass


# NUMBERS

def number(text, where, sign=None):
    if isinstance(text, bool):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    if sign == "positive" and value <= 0:
        raise DatasheetError(f"{where}: {text!r} is not a positive number")
    if sign == "non-negative" and value < 0:
        raise DatasheetError(f"{where}: {text!r} is negative")
    return value


def code(text, where, codes):
    value = number(text, where)
    if value != int(value) or not 0 <= value <= codes:
        raise DatasheetError(f"{where}: {text!r} is not a knob code from 0 to {codes}")
    return int(value)


def sign_of(name):
    return next((sign for suffix, sign in NAME_SIGNS if name.endswith(suffix)), None)


def close(a, b, tolerance=1e-9):
    return math.isclose(a, b, rel_tol=tolerance, abs_tol=tolerance)


def microns(text, where):
    if not text.endswith("u"):
        raise DatasheetError(f"{where}: {text!r} is not a size in um")
    return number(text[:-1], where, "positive")


# FORMATTING

def fmt(value, digits=4):
    if value is None:
        return ""
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {fmt(row['min'], 6)}")
    if "max" in row:
        parts.append(f"at most {fmt(row['max'], 6)}")
    return ", ".join(parts)


def parse_limit(text, where):
    found = {}
    for part in text.split(","):
        match = re.fullmatch(r"\s*at (least|most) (\S+)\s*", part)
        if not match:
            raise DatasheetError(f"{where}: cannot read the limit {text!r}")
        found["min" if match.group(1) == "least" else "max"] = number(match.group(2), where)
    return found


def margin(row, value):
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise DatasheetError(f"row {row.get('name')} has no limit")
    return min(sides)


def worst(row, entries):
    return min(entries, key=lambda entry: margin(row, entry["value"]))


def table(head, rows):
    """A simple reStructuredText table, in which an empty first cell would continue the line above."""
    cells = [[str(c) for c in row] for row in [head, *rows]]
    if any(not row[0] for row in cells):
        raise DatasheetError("a table line has no first cell")
    widths = [max(len(row[k]) for row in cells) for k in range(len(head))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(c.ljust(w) for c, w in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def heading(text, mark="-"):
    return f"{text}\n{mark * len(text)}"


def read_log_text(text):
    """The 'name = value' lines of a run log, the last one of each name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and re.fullmatch(r"[A-Za-z_]\w*", words[0]):
            found[words[0]] = words[2]
    return found


def parse_netlist(text, where):
    """Each subcircuit of a SPICE netlist: its pins, its *.PININFO directions and its element lines."""
    subcircuits, current, lines = {}, None, []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += line[1:].split()
            continue
        words = line.split()
        if not words or (words[0].startswith("*") and words[0] != "*.PININFO"):
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise DatasheetError(f"{where}: cannot read the line {line!r}")
            current = {"pins": words[2:], "info": {}, "lines": []}
            subcircuits[words[1]] = current
            lines = current["lines"]
        elif words[0].lower() == ".ends":
            current, lines = None, []
        elif current is not None and words[0] == "*.PININFO":
            for pin in words[1:]:
                name, _, direction = pin.partition(":")
                current["info"][name] = direction
        elif current is not None:
            lines.append(words)
    return subcircuits


def git_commit(root):
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"{root}: no git commit (give --commit)")
    return result.stdout.strip()


# RUN

class Run:
    """A signoff run of the block with the design and the prediction it was made from, each checked against
    the others before any figure is taken."""

    def __init__(self, build, root, config_path, commit):
        self.build, self.root, self.config_path, self.commit = build, root, config_path, commit
        self.digests = {}
        self.config, self.corners, self.rows = self.read_config(config_path)
        self.name = self.config.get("name", Path(config_path).name.split(".")[0])
        self.folder = build / "signoff" / self.name
        self.corner_names = [corner["name"] for corner in self.corners]
        self.read_knobs()
        self.read_design()
        self.read_prediction()
        self.read_report()
        self.read_netlist()
        self.read_values()
        self.statuses = self.row_statuses()

    # FILES

    def show(self, path):
        path = Path(path)
        return str(path.relative_to(self.root)) if path.is_relative_to(self.root) else str(path)

    def read_bytes(self, path):
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"{self.show(path)} is missing")
        data = path.read_bytes()
        self.digests[path] = hashlib.sha256(data).hexdigest()
        return data

    def text(self, path):
        return self.read_bytes(path).decode(errors="replace")

    def json(self, path):
        try:
            return json.loads(self.text(path))
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{self.show(path)}: not JSON ({error.msg}, line {error.lineno})") from None

    def toml(self, path):
        try:
            return tomllib.loads(self.text(path))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{self.show(path)}: not TOML ({error})") from None

    def log(self, path):
        return read_log_text(self.text(path))

    def log_value(self, log, name, path):
        if name not in log:
            raise DatasheetError(f"{self.show(path)}: prints no {name}")
        return number(log[name], f"{self.show(path)}: {name}", sign_of(name))

    def log_code(self, log, name, path):
        if name not in log:
            raise DatasheetError(f"{self.show(path)}: prints no {name}")
        return code(log[name], f"{self.show(path)}: {name}", self.codes)

    def columns(self, path):
        """Frequency and response of an ngspice wrdata file of one real and one imaginary part."""
        try:
            data = np.loadtxt(io.StringIO(self.text(path)), ndmin=2)
        except ValueError as error:
            raise DatasheetError(f"{self.show(path)}: cannot read ({error})") from None
        if data.shape[0] < 3 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
            raise DatasheetError(f"{self.show(path)}: expected 4 finite columns on at least 3 lines")
        return data[:, 0], data[:, 1] + 1j * data[:, 3]

    def table_rows(self, path):
        lines = [line.strip() for line in self.text(path).splitlines() if line.strip().startswith("|")]
        if len(lines) < 2:
            raise DatasheetError(f"{self.show(path)}: no table")
        head = [cell.strip() for cell in lines[0].strip("|").split("|")]
        rows = []
        for line in lines[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) != len(head):
                raise DatasheetError(f"{self.show(path)}: cannot read the line {line!r}")
            rows.append(dict(zip(head, cells)))
        return rows

    def spec(self, *parts):
        return self.folder.joinpath("spec", *parts)

    def bench_runs(self, bench):
        folder = self.spec(bench)
        if not folder.is_dir():
            return {}
        return {path.name: path for path in sorted(folder.iterdir()) if path.is_dir()}

    def log_of(self, folder):
        for name in ("command.log", "run.log"):
            if (folder / name).is_file():
                return folder / name
        raise DatasheetError(f"{self.show(folder)}: no run.log or command.log")

    def command_of(self, folder):
        """The command of a bench run, with the run's own folders written from build/ on."""
        log = self.log_of(folder)
        text = self.text(log.with_name(log.name + ".cmd")).strip()
        text = re.sub(r"^cd (?!\S*/build/signoff/)\S+ && ", "", text)
        text = re.sub(r"(?<!\S)/\S*?/(build/signoff/)", r"\1", text)
        return re.sub(rf"/{re.escape(folder.name)}(?=[/ ]|$)", "/<run>", text)

    # CONFIGURATION AND DESIGN

    def read_config(self, path):
        """Corners and rows of a signoff configuration, its include first, as signoff reads them."""
        config = self.toml(self.root / path)
        included = self.toml(self.root / config["include"]) if "include" in config else {}
        corners = included.get("corner", []) + config.get("corner", [])
        rows = included.get("spec", []) + config.get("spec", [])
        if not corners or not rows:
            raise DatasheetError(f"{path}: no [[corner]] or no [[spec]]")
        for corner in corners:
            if not isinstance(corner.get("name"), str) or not isinstance(corner.get("params"), dict):
                raise DatasheetError(f"{path}: a [[corner]] has no name or no params")
        for row in rows:
            if not isinstance(row.get("name"), str) or not re.fullmatch(r"\w+\.\w+", str(row.get("figure"))):
                raise DatasheetError(f"{path}: a [[spec]] row has no name or no figure of the form bench.name")
            for key in ("min", "max"):
                if key in row:
                    row[key] = number(row[key], f"{path}: row {row['name']} {key}")
        return config, corners, rows

    def read_knobs(self):
        found = {}
        for key in ("vknob_min", "knob_step", "vdd", "hold_c"):
            values = {number(corner["params"].get(key, corner.get(key)), f"{self.config_path}: {corner['name']} {key}",
                             "positive") for corner in self.corners}
            if len(values) != 1:
                raise DatasheetError(f"{self.config_path}: the corners differ in {key}")
            found[key] = values.pop()
        self.floor, self.step, self.ceiling, self.hold = (found[key] for key in ("vknob_min", "knob_step", "vdd",
                                                                                 "hold_c"))
        if self.ceiling <= self.floor:
            raise DatasheetError(f"{self.config_path}: vdd {self.ceiling:g} V is not above vknob_min {self.floor:g} V")
        self.codes = int(math.floor((self.ceiling - self.floor) / self.step + 1e-6))

    def supply(self, volts, knob_code, where):
        """A tuned supply checked against its code on the knob grid."""
        if abs(self.floor + knob_code * self.step - volts) > self.step / 2:
            raise DatasheetError(f"{where}: {volts:g} V is not code {knob_code} of the knob grid")
        return volts

    def read_design(self):
        path = self.root / "design" / f"{CELL}.toml"
        self.design_path = self.show(path)
        self.read_bytes(path)
        try:
            self.biquad = load_biquad(path)
            self.target = read_target(path)
            self.law = read_law(path)
        except DesignError as error:
            raise DatasheetError(str(error)) from None
        fc, q = self.target
        for corner in self.corners:
            where = f"{self.config_path}: {corner['name']}"
            theirs = (number(corner["params"].get("fc_target"), f"{where} fc_target", "positive"),
                      number(corner["params"].get("q_target"), f"{where} q_target", "positive"))
            if not (close(theirs[0], fc) and close(theirs[1], q)):
                raise DatasheetError(f"{self.design_path}: targets {fc / 1e6:g} MHz and Q {q:g}, but the run tuned "
                                     f"{corner['name']} to {theirs[0] / 1e6:g} MHz and Q {theirs[1]:g} "
                                     f"({self.config_path})")
        for entry in self.law.entries:
            if max(entry.code_c, entry.code_q) > self.codes:
                raise DatasheetError(f"{self.design_path}: the law's codes {entry.code_c} / {entry.code_q} at "
                                     f"{entry.t0:g} C lie outside codes 0 to {self.codes}")

    def read_prediction(self):
        path = self.build / "rubiq" / "prediction.json"
        where = self.prediction_path = self.show(path)
        prediction = self.json(path)
        target = prediction.get("target") if isinstance(prediction, dict) else None
        if not isinstance(target, dict):
            raise DatasheetError(f"{where}: no target")
        fc = number(target.get("fc"), f"{where}: target.fc", "positive")
        q = number(target.get("q"), f"{where}: target.q", "positive")
        if not (close(fc, self.target[0]) and close(q, self.target[1])):
            raise DatasheetError(f"{where}: made for {fc / 1e6:g} MHz and Q {q:g}, but {self.design_path} targets "
                                 f"{self.target[0] / 1e6:g} MHz and Q {self.target[1]:g}")

        # sizes
        design = prediction.get("design")
        fingers = design.get("fingers") if isinstance(design, dict) else None
        if not isinstance(fingers, dict):
            raise DatasheetError(f"{where}: no design fingers")
        for role in sorted(set(fingers) | set(self.biquad.fingers)):
            theirs, ours = fingers.get(role), self.biquad.fingers.get(role)
            if isinstance(theirs, bool) or theirs != ours:
                raise DatasheetError(f"{where}: made for {role} = {theirs} fingers, but {self.design_path} has {ours}")
        for key in ("wn", "wp", "length_core", "length_control", "cf"):
            theirs = number(design.get(key), f"{where}: design.{key}", "positive")
            if not close(theirs, getattr(self.biquad, key)):
                raise DatasheetError(f"{where}: made for {key} = {theirs:g}, but {self.design_path} has "
                                     f"{getattr(self.biquad, key):g}")

        # the tool's figures at each corner of the run
        corners = prediction.get("corners")
        self.tool = {}
        for name in self.corner_names:
            corner = corners.get(name) if isinstance(corners, dict) else None
            if not isinstance(corner, dict):
                raise DatasheetError(f"{where}: no corner {name}")
            at = f"{where}: corners.{name}."
            values = {key: number(corner.get(key), at + key, sign) for key, sign in TOOL_FIGURES}
            for knob in ("vddc", "vddq"):
                values[f"{knob}_code"] = code(corner.get(f"{knob}_code"), at + f"{knob}_code", self.codes)
                self.supply(values[knob], values[f"{knob}_code"], at + knob)
            self.tool[name] = values

    def read_report(self):
        path = self.folder / "report.json"
        where = self.report_path = self.show(path)
        report = self.json(path)
        if not isinstance(report, dict):
            raise DatasheetError(f"{where}: not a signoff report")
        if report.get("verdict") not in VERDICTS:
            raise DatasheetError(f"{where}: no verdict (one of {', '.join(VERDICTS)})")
        if report.get("name") != self.name:
            raise DatasheetError(f"{where}: a run of {report.get('name')!r}, not of {self.name}")
        not_run = report.get("not_run", [])
        checks = report.get("checks")
        check = checks.get("spec") if isinstance(checks, dict) else None
        if not isinstance(not_run, list) or "spec" in not_run or not isinstance(check, dict):
            raise DatasheetError(f"{where}: no spec check")
        items, notes = check.get("items"), check.get("notes")
        if not isinstance(items, list) or not all(
                isinstance(item, dict) and all(isinstance(item.get(key), str) for key in ("name", "status", "text"))
                for item in items):
            raise DatasheetError(f"{where}: checks.spec.items is not a list of items with name, status and text")
        if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
            raise DatasheetError(f"{where}: checks.spec.notes is not a list of notes")
        for key in ("figures", "inputs"):
            if not isinstance(report.get(key), dict):
                raise DatasheetError(f"{where}: no {key}")
        self.verdict, self.items, self.notes = report["verdict"], items, notes
        self.figures, self.inputs = report["figures"], report["inputs"]

    def read_netlist(self):
        """The netlist that the run compared the layout against, checked against the report's record of it and
        against the design's sizes."""
        template = self.config.get("library", {}).get("schematic")
        if not isinstance(template, str) or "{cell}" not in template:
            raise DatasheetError(f"{self.config_path}: [library] names no schematic netlist")
        key = template.format(cell=CELL)
        path = self.build / Path(key).relative_to("build") if key.startswith("build/") else self.root / key
        data = self.read_bytes(path)
        recorded = self.inputs.get(key)
        if recorded is None:
            raise DatasheetError(f"{self.report_path}: records no sha256 of {key}")
        if hashlib.sha256(data).hexdigest() != recorded:
            raise DatasheetError(f"{self.show(path)}: not the netlist of the run (its sha256 differs from the one "
                                 f"in {self.report_path})")
        where = self.netlist_path = self.show(path)
        self.netlist = parse_netlist(data.decode(errors="replace"), where)
        if CELL not in self.netlist:
            raise DatasheetError(f"{where}: no subcircuit {CELL}")
        for cell, primitive in self.biquad.cells().items():
            if cell not in self.netlist:
                raise DatasheetError(f"{where}: no subcircuit {cell}")
            for words in self.netlist[cell]["lines"]:
                params = dict(word.split("=", 1) for word in words if "=" in word)
                model = next((word for word in reversed(words) if "=" not in word), "")
                self.check_device(cell, primitive, model, params, where)

    def check_device(self, cell, primitive, model, params, where):
        if isinstance(primitive, InvPair):
            unit = primitive.wn if "nmos" in model else primitive.wp if "pmos" in model else None
            if unit is None:
                raise DatasheetError(f"{where}: {cell} holds a {model}, which no inverter pair has")
            fingers = code(params.get("ng"), f"{where}: {cell} ng", 10 ** 6)
            width = microns(params.get("w", ""), f"{where}: {cell} w")
            length = microns(params.get("l", ""), f"{where}: {cell} l")
            if fingers != primitive.fingers or not close(width, fingers * unit, 1e-3) or not close(
                    length, primitive.length, 1e-3):
                raise DatasheetError(f"{where}: {cell} has {fingers} fingers of {width / fingers:g}/{length:g} um, "
                                     f"but {self.design_path} gives {primitive.fingers} of {unit:g}/"
                                     f"{primitive.length:g} um")
        elif isinstance(primitive, MimPair):
            sides = [microns(params.get(key, ""), f"{where}: {cell} {key}") for key in ("w", "l")]
            if not all(close(side, primitive.side, 1e-3) for side in sides):
                raise DatasheetError(f"{where}: {cell} has a MIM side of {sides[0]:g} um, but {self.design_path} "
                                     f"gives {primitive.side:g} um")

    def read_values(self):
        path = self.spec("values.csv")
        where = self.values_path = self.show(path)
        units = {row["name"]: row.get("unit", "") for row in self.rows}
        values = {}
        reader = csv.DictReader(io.StringIO(self.text(path), newline=""))
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{where}: no row, where, value, unit and netlist columns")
        for line in reader:
            at = f"{where} line {reader.line_num}"
            if None in line.values() or None in line:
                raise DatasheetError(f"{at}: cannot read the line")
            name = line["row"]
            if name not in units:
                raise DatasheetError(f"{at}: row {name} is in no configuration")
            if line["unit"] != units[name]:
                raise DatasheetError(f"{at}: row {name} in {line['unit']!r}, but the configuration gives "
                                     f"{units[name]!r}")
            if line["netlist"] != "layout":
                raise DatasheetError(f"{at}: row {name} at {line['where']} was simulated on the {line['netlist']} "
                                     f"netlist, not on the extracted layout")
            value = number(line["value"], f"{at} ({name} at {line['where']})", UNIT_SIGNS.get(line["unit"]))
            values.setdefault(name, []).append({"where": line["where"], "text": line["value"], "value": value,
                                                "unit": line["unit"]})
        self.values = values

    def row_statuses(self):
        """Status of each row from the report, checked against values.csv and the configuration."""
        items = {item["name"]: item for item in self.items}
        notes = {}
        for note in self.notes:
            match = re.fullmatch(r"stretch row ([\w.+-]+), ([a-z ]+?): (.*)", note)
            if match:
                notes[match.group(1)] = (match.group(2), match.group(3))
        statuses = {}
        for row in self.rows:
            name, stretch = row["name"], bool(row.get("stretch"))
            entries = self.values.get(name, [])
            if stretch:
                if name not in notes:
                    raise DatasheetError(f"{self.report_path}: the report has no row {name}")
                word, text = notes[name]
            else:
                if name not in items:
                    raise DatasheetError(f"{self.report_path}: the report has no row {name}")
                said, text = items[name]["status"], items[name]["text"]
                if said not in ("pass", "fail", "error"):
                    raise DatasheetError(f"{self.report_path}: row {name} has the status {said!r}")
                word = "met" if said == "pass" else "missed" if entries else "not measured"
            if word not in ("met", "missed", "not measured"):
                raise DatasheetError(f"{self.report_path}: row {name} is {word!r}")
            figure = self.figures.get(f"spec.{name}")
            if word == "not measured":
                if entries or figure is not None:
                    raise DatasheetError(f"{self.values_path}: row {name} has values, but {self.report_path} says it "
                                         f"was not measured")
                statuses[name] = {"word": word, "stretch": stretch, "reason": text}
                continue
            if not entries:
                raise DatasheetError(f"{self.values_path}: no row {name}")
            least = worst(row, entries)
            if (margin(row, least["value"]) < 0) != (word == "missed"):
                raise DatasheetError(f"{self.values_path}: row {name} is {word} in {self.report_path}, but its values "
                                     f"say otherwise")
            self.check_item(row, text, least, figure)
            statuses[name] = {"word": word, "stretch": stretch, "reason": ""}
        return statuses

    def check_item(self, row, text, least, figure):
        """The report's worst figure, limit and place of a row against values.csv and the configuration."""
        name, where = row["name"], f"{self.report_path}: row {row['name']}"
        match = ITEM_TEXT.fullmatch(text)
        if not match:
            raise DatasheetError(f"{where}: cannot read {text!r}")
        if parse_limit(match["limit"], where) != {key: row[key] for key in ("min", "max") if key in row}:
            raise DatasheetError(f"{where}: the limit {match['limit']!r} is not the configuration's")
        if (match["unit"] or "") != row.get("unit", ""):
            raise DatasheetError(f"{where}: in {match['unit']!r}, but the configuration gives {row.get('unit', '')!r}")
        if not close(number(match["value"], where), float(f"{least['value']:.7g}")) or match["where"] != least["where"]:
            raise DatasheetError(f"{where}: worst {match['value']} at {match['where']}, but {self.values_path} gives "
                                 f"{least['text']} at {least['where']}")
        if figure is None or not close(number(figure, f"{self.report_path}: spec.{name}"), least["value"]):
            raise DatasheetError(f"{self.report_path}: the figure spec.{name} is {figure!r}, but {self.values_path} "
                                 f"gives {least['text']}")

    # FIGURES

    def figure_at(self, figure, where):
        """A bench figure at one place, from values.csv, or None where no measured row judges it there."""
        found = {entry["value"] for row in self.rows if row["figure"] == figure
                 for entry in self.values.get(row["name"], []) if entry["where"] == where}
        if len(found) > 1:
            raise DatasheetError(f"{self.values_path}: the rows that judge {figure} differ at {where}")
        return found.pop() if found else None

    def need_figure(self, figure, where):
        value = self.figure_at(figure, where)
        if value is None:
            raise DatasheetError(f"{self.values_path}: no {figure} at {where}")
        return value

    def corner_figures(self, figure):
        """The row that judges a bench figure at the corners, with the figure at each, or None where that row was
        not measured."""
        row = next((r for r in self.rows if r["figure"] == figure and "samples" not in r and "at" not in r), None)
        if row is None:
            raise DatasheetError(f"{self.config_path}: no row judges {figure} at the corners")
        if self.statuses[row["name"]]["word"] == "not measured":
            return row, None
        return row, {corner: self.need_figure(figure, corner) for corner in self.corner_names}

    def measured(self, bench):
        """Whether any row of a bench was measured, checked against the bench's own folder."""
        rows = [row["name"] for row in self.rows if row["figure"].split(".")[0] == bench]
        measured = any(self.statuses[name]["word"] != "not measured" for name in rows)
        if measured and not self.bench_runs(bench):
            raise DatasheetError(f"{self.values_path}: holds figures of the {bench} bench, but "
                                 f"{self.show(self.spec(bench))} holds no run")
        return measured


# SECTIONS

def intro(run):
    fc, q = run.target
    corners = ", ".join(f"{c['name']} ({c['process']}, {fmt(c['temp'])} C)" for c in run.corners)
    area = ""
    if run.statuses.get("area", {}).get("word") in ("met", "missed"):
        entry = run.values["area"][0]
        area = f" The laid-out area is {entry['text']} {entry['unit']} ({entry['where']})."
    return "\n".join([
        heading("GMC biquad datasheet", "="), "",
        f"The block is a fully differential inverter-only Gm-C bandpass biquad, tuned per die to a centre "
        f"frequency of {fmt(fc / 1e6)} MHz and a Q of {fmt(q)}. VDDC sets the centre frequency "
        f"and VDDQ sets Q. Node 1 gives the bandpass output and node 2 the lowpass output.", "",
        f"Every figure below comes from ``signoff run {run.config_path}`` on commit {run.commit}, which simulates the "
        f"block extracted from its layout, at the corners {corners}. The run ended {run.verdict}.{area}", ""])


def pins(run):
    block = run.netlist[CELL]
    missing = [name for name in block["pins"] if name not in PIN_ROLES or block["info"].get(name) not in DIRECTIONS]
    if missing:
        raise DatasheetError(f"{run.netlist_path}: no description or direction for the pins {', '.join(missing)}")

    # the pairs that each supply pin feeds
    fed = {}
    for words in block["lines"]:
        cell = run.netlist.get(words[-1])
        if not words[0].lower().startswith("x") or cell is None:
            continue
        nodes = dict(zip(cell["pins"], words[1:-1]))
        if "vdd" in nodes:
            fed.setdefault(nodes["vdd"], []).append(words[0][1:].lower())

    rows = []
    for name in block["pins"]:
        role = PIN_ROLES[name] + (f" ({', '.join(fed[name])})" if name in fed else "")
        rows.append((name, DIRECTIONS[block["info"][name]], role))
    return "\n".join([heading("Pins"), "", table(("pin", "direction", "description"), rows), ""])


def supplies(run):
    floor, step, ceiling, hold, codes = run.floor, run.step, run.ceiling, run.hold, run.codes

    # the power-up timing as the startup bench printed it, which every run must agree on
    timing = {}
    for folder in run.bench_runs("startup").values():
        path = run.log_of(folder)
        log = run.log(path)
        timing.setdefault(tuple(run.log_value(log, key, path) for key in ("ramp_ns", "stagger_ns", "kick_ns",
                                                                           "stop_ns")), folder)
    if len(timing) != 1:
        raise DatasheetError(f"{run.show(run.spec('startup'))}: the runs differ in their power-up timing, or there "
                             f"is none")
    ramp, delay, kick, stop = next(iter(timing))

    law_rows = []
    for e in sorted(run.law.entries, key=lambda e: (e.t0, e.code_c)):
        law_rows.append((fmt(e.t0), e.process, f"{e.code_c} / {e.code_q}", f"{1e3 * e.kc:.3f}", f"{1e3 * e.kq:.3f}",
                         f"{e.fc_per_code[0] / 1e3:.0f} / {e.fc_per_code[1] / 1e3:.1f}",
                         f"{1e3 * e.inverse_q_per_code[0]:.3f} / {1e3 * e.inverse_q_per_code[1]:.3f}"))
    return "\n".join([
        heading("Supplies"), "",
        table(("supply", "window", "step", "codes"),
              [("VDDC", f"{fmt(floor)} to {fmt(ceiling)} V", f"{fmt(step * 1e3)} mV", f"0 to {codes}"),
               ("VDDQ", f"{fmt(floor)} to {fmt(ceiling)} V", f"{fmt(step * 1e3)} mV", f"0 to {codes}"),
               ("VSS", "0 V", "", "")]), "",
        f"Both knob supplies come from regulators on a grid of {fmt(step * 1e3)} mV, counted in codes from "
        f"vknob_min = {fmt(floor)} V up to the vdd of the specification's corners.", "",
        "**VDDC must come up first.** VDDQ must be held at 0 V, sinking up to 2 uA, until VDDC has reached its "
        "code. With VDDQ up and VDDC at 0 V the GEN pairs latch each node, every VDDC PMOS drain junction is "
        "forward-biased, and the block drives 120 to 272 uA out of its VDDC pin, which pulls a VDDC regulator that "
        "cannot sink up to 0.71 V (a study outside CI, doc/benches.rst).", "",
        f"The power-up bench ramps VDDC from 0 V in {fmt(ramp)} ns with VDDQ at 0 V, ramps VDDQ from "
        f"{fmt(delay)} ns on, kicks the block at {fmt(kick)} ns and runs to {fmt(stop)} ns. {startup_outcome(run)} "
        f"The waveforms below are those of {powerup_corner(run)}, the corner whose common modes lay farthest from "
        f"their operating point at the kick.", "",
        ".. image:: {powerup}", "",
        heading("Temperature law", "^"), "",
        "Once tuned at a die temperature T0 to the codes C0 and Q0, the tuning controller reads the die "
        "temperature T and writes the codes of the law for it. Its rule is:", "",
        "1. The die's values kc, kq, dfc/dC, dfc/dQ, d(1/Q)/dC and d(1/Q)/dQ come from the table below at T0 and C0. "
        "At each T0 of the table each value is interpolated linearly in the VDDC code between the two processes "
        "whose codes lie on either side of C0, and takes the value of the nearest process beyond the outermost "
        "codes. Between two T0 of the table the values are interpolated linearly in T0. They are fixed until the "
        "next tuning.",
        f"2. The law's point is c = C0 + kc (T - T0) / {fmt(step * 1e3)} mV and q = Q0 + kq (T - T0) / "
        f"{fmt(step * 1e3)} mV, in codes.",
        f"3. Of the four pairs of whole codes (C, Q) around (c, q), each held to 0 to {codes}, it writes the one "
        f"whose error in 1/Q, ``|d(1/Q)/dC (C - c) + d(1/Q)/dQ (Q - q)|``, is least among those whose error in fc, "
        f"``|dfc/dC (C - c) + dfc/dQ (Q - q)|``, is within 1% of the target fc. Ties go to the pair of less fc error, "
        f"then to the lower codes. Where no pair is within 1%, it takes the least error in 1/Q of all four.", "",
        "The two knobs are rounded together because one VDDC code moves 1/Q about as much as one VDDQ code, in the "
        "other sense: rounded alone their errors can add. The table, with fc per code in kHz and 1/Q per code in "
        "thousandths:", "",
        table(("T0, C", "process", "codes C/Q", "kc, mV/C", "kq, mV/C", "fc per code C / Q", "1/Q per code C / Q"),
              law_rows), "",
        f"The law holds Q only within hold_c = {fmt(hold)} C of T0.", ""])


def powerup_corner(run):
    """The corner of the largest settle_mv, where the power-up is furthest from settled at the kick."""
    values = {corner: run.need_figure("startup.settle_mv", corner) for corner in run.corner_names}
    return max(sorted(values), key=lambda corner: values[corner])


def powerup_waves(run, corner):
    """Time in ns and the supplies and outputs in V, from the wrdata file of the startup bench at a corner."""
    folder = run.bench_runs("startup").get(corner)
    if folder is None:
        raise DatasheetError(f"{run.show(run.spec('startup'))}: no run at {corner}")
    path = folder / POWERUP_WAVES
    text = run.text(path)
    try:
        data = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{run.show(path)}: cannot read ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != 2 * len(POWERUP_NAMES) or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{run.show(path)}: expected {2 * len(POWERUP_NAMES)} finite columns on at least 3 lines")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise DatasheetError(f"{run.show(path)}: time does not rise")
    return 1e9 * time, {name: data[:, 2 * k + 1] for k, name in enumerate(POWERUP_NAMES)}


def plot_powerup(run):
    import matplotlib.pyplot as plt

    corner = powerup_corner(run)
    time, waves = powerup_waves(run, corner)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for name in ("vddc", "vddq"):
        top.plot(time, waves[name], label=name.upper())
    for name in ("out1p", "out1n", "out2p", "out2n"):
        bottom.plot(time, waves[name], label=name, linewidth=1)
    top.set_ylabel("supply, V")
    bottom.set_ylabel("output, V")
    bottom.set_xlabel("time, ns")
    top.set_title(f"Power-up at {corner}, VDDC first", fontsize=10)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, ncol=2)
    return figure


def startup_outcome(run):
    rows = [row["name"] for row in run.rows if row["figure"].startswith("startup.")]
    missed = [name for name in rows if run.statuses[name]["word"] != "met"]
    if not missed:
        return f"Every start-up row ({', '.join(rows)}) is met."
    return f"The start-up rows {', '.join(missed)} are not met."


def tuning(run):
    fc, q = run.target
    return "\n".join([
        heading("Tuning"), "",
        f"At power-up the tuning controller sets both knobs by codes from {fmt(run.floor)} V in steps of "
        f"{fmt(run.step * 1e3)} mV (codes 0 to {run.codes}). It starts from the codes that ``rubiq predict`` gives "
        f"for the die's corner and steps both knobs at once with the tool's knob slopes, the VDDC code rounded first "
        f"and the VDDQ code then taken for Q at that VDDC code. It ends once both neighbour codes of each knob are "
        f"measured and none lies nearer the target ({fmt(fc / 1e6)} MHz for VDDC, Q {fmt(q)} for VDDQ). "
        f"Where that takes more than eight moves, or the tool's codes lie outside the window, it bisects the whole "
        f"window instead: four passes, the VDDC code on the centre frequency (with VDDQ on the same code), the VDDQ "
        f"code on Q, then both once more. The centre frequency is the geometric mean of the -3 dB points and Q is "
        f"signed by the phase slope, so a right-half-plane pole pair or a latched node reads as a negative Q. "
        f"{sweep_counts(run)}", "",
        f"After tuning, the controller follows the temperature law. **It must retune once the die temperature has "
        f"moved by {fmt(run.hold)} C since the last tuning**, because the specification holds Q on the law over that "
        f"range only. {wide_outcome(run)}", ""])


def sweep_counts(run):
    counts = []
    for name, folder in run.bench_runs("tune").items():
        path = run.log_of(folder)
        log = run.log(path)
        sweeps = code(log.get("ac_sweeps"), f"{run.show(path)}: ac_sweeps", 10 ** 6)
        fallback = code(log.get("fallback"), f"{run.show(path)}: fallback", 1)
        counts.append((name, sweeps, fallback))
    if not counts:
        raise DatasheetError(f"{run.show(run.spec('tune'))}: no tuning run")
    fell = [name for name, _, fallback in counts if fallback]
    text = ("The tune bench measured " + ", ".join(f"{count} AC sweeps at {name}" for name, count, _ in counts) + ".")
    return text + (f" It bisected at {', '.join(fell)}." if fell else "")


def wide_outcome(run):
    rows = [row["name"] for row in run.rows if row["figure"].startswith("hold.wide_q_")]
    missed = [name for name in rows if run.statuses[name]["word"] == "missed"]
    if missed:
        return (f"Over the whole temperature range without retuning, Q leaves the band ({', '.join(missed)} missed, "
                f"see Hold after tuning).")
    return ""


def tuned_codes(run, log, path):
    """The tuned codes and supplies that a bench printed, each supply checked against its code."""
    found = {}
    for knob in ("vddc", "vddq"):
        found[f"{knob}_code"] = run.log_code(log, f"{knob}_code", path)
        if knob in log:
            found[knob] = run.supply(run.log_value(log, knob, path), found[f"{knob}_code"], f"{run.show(path)}: {knob}")
    return found


def operating_points(run):
    rows = []
    runs = run.bench_runs("tune")
    for name in run.corner_names:
        if name not in runs:
            raise DatasheetError(f"{run.show(run.spec('tune'))}: no run at {name}")
        path = run.log_of(runs[name])
        value = tuned_codes(run, run.log(path), path)
        if "vddc" not in value or "vddq" not in value:
            raise DatasheetError(f"{run.show(path)}: prints no vddc or vddq")
        tool = run.tool[name]
        gain = run.figure_at("tune.gain_db", name)
        rows.append((name, f"{value['vddc']:.3f} ({value['vddc_code']})", f"{value['vddq']:.3f} ({value['vddq_code']})",
                     f"{tool['vddc_code']} / {tool['vddq_code']}", fmt(run.need_figure("tune.fc_error_pct", name)),
                     fmt(run.need_figure("tune.q", name), 5), fmt(run.need_figure("tune.power_mw", name)),
                     fmt(gain) if gain is not None else "not measured"))
    return "\n".join([
        heading("Tuned operating points"), "",
        "The tune bench tunes the extracted block as the controller does, at each corner's temperature:", "",
        table(("corner", "VDDC, V (code)", "VDDQ, V (code)", "tool's codes", "fc error, %", "Q", "power, mW",
               "gain, dB"), rows), "",
        "The tool's codes are those that ``rubiq predict`` gives for the same corner.", "",
        "{response}", ""])


def specification(run):
    rows = []
    for row in run.rows:
        name, status = row["name"], run.statuses[row["name"]]
        suffix = " (stretch)" if status["stretch"] else ""
        unit = row.get("unit", "")
        limit = limit_text(row) + (f" {unit}" if unit else "")
        if status["word"] == "not measured":
            rows.append((name, limit, "", "", "", "not measured" + suffix))
            continue
        entries = run.values[name]
        samples = [e for e in entries if " sample " in e["where"]]
        if samples:
            least = worst(row, samples)
            entries = [e for e in entries if " sample " not in e["where"]] + [
                {**least, "where": f"{least['where']} (worst of {len(samples)})"}]
        for k, entry in enumerate(entries):
            left = margin(row, entry["value"])
            rows.append((name, limit if k == 0 else "", entry["where"], entry["text"], fmt(left),
                         ("met" if left >= 0 else "missed") + suffix))
    about = [(row["name"], row["figure"], row.get("about", "")) for row in run.rows]
    return "\n".join([
        heading("Specification"), "",
        "Every row at every corner, with the figure and its margin to the nearer limit in the row's unit. A negative "
        "margin is a miss. Stretch rows are goals beyond the first release and are marked as such. A row over "
        "mismatch samples gives its worst sample here and its statistics under Mismatch.", "",
        table(("row", "limit", "where", "figure", "margin", "status"), rows), "",
        "Each row judges one figure of the run, given in parentheses (bench.figure). The commands of the benches "
        "are listed under Runs.", "",
        *[line for name, figure, text in about for line in (f"{name} ({figure})", f"    {text}", "")],
        *not_measured(run)])


def not_measured(run):
    lines = [f"Row {name} was not measured in this run ({status['reason']})."
             for name, status in run.statuses.items() if status["word"] == "not measured"]
    return [" ".join(lines), ""] if lines else []


def mismatch(run):
    rows = []
    for row in run.rows:
        entries = [e for e in run.values.get(row["name"], []) if " sample " in e["where"]]
        if entries or ("samples" in row and run.statuses[row["name"]]["word"] != "not measured"):
            if len(entries) != row.get("samples"):
                raise DatasheetError(f"{run.values_path}: row {row['name']} has {len(entries)} samples, the "
                                     f"configuration asks for {row.get('samples', 0)}")
            values = np.array([e["value"] for e in entries])
            rows.append((row["name"], entries[0]["where"].split(" sample ")[0], len(values), fmt(values.min()),
                         fmt(values.max()), fmt(values.mean()), fmt(values.std(ddof=1)), row.get("unit", "")))

    # tuned supplies of the samples, from the first bench that ran samples
    spread_rows, bench, spread = [], None, {}
    for candidate in ("tune", "startup"):
        runs = {k: v for k, v in run.bench_runs(candidate).items() if "_sample_" in k}
        if runs:
            bench = candidate
            break
    for folder in runs.values() if bench else []:
        path = run.log_of(folder)
        log = run.log(path)
        corner = folder.name.split("_sample_")[0]
        if corner not in run.tool:
            raise DatasheetError(f"{run.show(folder)}: a sample of {corner}, which is no corner of the run")
        tuned_codes(run, log, path)
        for key in ("vddc", "vddq", "q"):
            spread.setdefault(corner, {}).setdefault(key, []).append(run.log_value(log, key, path))
    for corner, values in spread.items():
        tool = run.tool[corner]
        for key, label, scale, sigma in (("vddc", "VDDC, mV", 1e3, "sigma_vddc_mv"),
                                         ("vddq", "VDDQ, mV", 1e3, "sigma_vddq_mv"), ("q", "Q", 1, None)):
            data = np.array(values[key]) * scale
            digits = 4 if scale == 1 else 5
            spread_rows.append((corner, label, len(data), *[fmt(v, digits) for v in (data.min(), data.max(),
                                data.mean())], fmt(data.std(ddof=1), 3), fmt(tool[key] * scale, digits),
                                fmt(tool[sigma], 3) if sigma else ""))
    lines = [heading("Mismatch"), ""]
    if rows:
        lines += ["Statistics of each row over its mismatch samples (sigma with n - 1):", "",
                  table(("row", "corner", "samples", "min", "max", "mean", "sigma", "unit"), rows), ""]
    else:
        lines += ["No row of this run has mismatch samples.", ""]
    if spread_rows:
        lines += [f"The tuned supplies and Q of the same samples, as the {bench} bench printed them, against the tuned "
                  f"value and the sigma from finger mismatch that ``rubiq predict`` gives:", "",
                  table(("corner", "figure", "samples", "min", "max", "mean", "sigma", "tool", "tool's sigma"),
                        spread_rows), "", ".. image:: {spread}", ""]
    else:
        lines += ["No bench of this run printed the tuned supplies of mismatch samples.", ""]
    return "\n".join(lines), spread, bench


def hold_logs(run):
    logs = {}
    runs = run.bench_runs("hold")
    for corner in run.corner_names:
        if corner not in runs:
            raise DatasheetError(f"{run.show(run.spec('hold'))}: no run at {corner}")
        path = run.log_of(runs[corner])
        log = run.log(path)
        result = {"folder": runs[corner], "path": path, **tuned_codes(run, log, path)}
        for key in ("t0", "kc_mv_per_c", "kq_mv_per_c"):
            result[key] = run.log_value(log, key, path)
        for prefix in ("", "wide_"):
            part = {key: run.log_value(log, prefix + key, path) for key in ("t_low", "t_high", "fc_error_pct")}
            points = []
            while f"{prefix}point{len(points)}_temp" in log:
                k = len(points)
                point = {key: run.log_value(log, f"{prefix}point{k}_{key}", path)
                         for key in ("temp", "vddc", "vddq", "fc_mhz", "q")}
                point["codes"] = tuple(code(round((point[key] - run.floor) / run.step),
                                            f"{run.show(path)}: {prefix}point{k}_{key}", run.codes)
                                       for key in ("vddc", "vddq"))
                points.append(point)
            if not points:
                raise DatasheetError(f"{run.show(path)}: no {prefix}point0_temp")
            part["points"] = points
            result[prefix or "hold"] = part
        result["fixed"] = fixed_points(run, log, path)
        logs[corner] = result
    return logs


def fixed_points(run, log, path):
    """(temperature, Q) with the knobs held, where the hold bench found a peak."""
    points, k = [], 0
    while f"fixed_point{k}_temp" in log:
        temp = run.log_value(log, f"fixed_point{k}_temp", path)
        text = log.get(f"fixed_point{k}_q")
        if text is None:
            raise DatasheetError(f"{run.show(path)}: prints no fixed_point{k}_q")
        if text != "none":
            points.append((temp, number(text, f"{run.show(path)}: fixed_point{k}_q")))
        k += 1
    if k == 0:
        raise DatasheetError(f"{run.show(path)}: no fixed_point0_temp (the law off)")
    return points


def hold_section(run, logs):
    rows, wide = [], []
    for corner, log in logs.items():
        hold, whole = log["hold"], log["wide_"]
        rows.append((corner, f"{fmt(log['t0'])}", f"{fmt(hold['t_low'])} to {fmt(hold['t_high'])}",
                     f"{log['vddc_code']} / {log['vddq_code']}",
                     f"{log['kc_mv_per_c']:.3f}, {log['kq_mv_per_c']:.3f}", len(hold["points"]),
                     f"{fmt(run.need_figure('hold.q_min', corner))} to {fmt(run.need_figure('hold.q_max', corner))}",
                     fmt(run.need_figure("hold.fc_error_pct", corner)), fmt(run.need_figure("hold.ringing_mv", corner))))
        wide.append((corner, f"{fmt(whole['t_low'])} to {fmt(whole['t_high'])}", len(whole["points"]),
                     f"{fmt(run.need_figure('hold.wide_q_min', corner))} to "
                     f"{fmt(run.need_figure('hold.wide_q_max', corner))}", fmt(whole["fc_error_pct"]),
                     fmt(run.need_figure("hold.wide_ringing_mv", corner))))
    return "\n".join([
        heading("Hold after tuning"), "",
        "The hold bench tunes the block at the corner temperature T0 and then moves the die with the knobs on the "
        "temperature law. It measures the AC response at both ends of the range and on both sides of every change "
        "of the controller's codes, and a kicked transient at both ends and at the point of worst Q. Within hold_c "
        "of T0:", "",
        table(("corner", "T0, C", "range, C", "codes C/Q", "kc, kq mV/C", "points", "Q", "fc error, %",
               "ringing, mV"), rows), "",
        "Over the whole temperature range from the same tuning, as if the controller never retuned:", "",
        table(("corner", "range, C", "points", "Q", "fc error, %", "ringing, mV"), wide), "",
        ".. image:: {hold}", "",
        hold_t0_section(run),
        "The thin dashed lines of the plot are Q with both knobs held at the codes tuned at T0 (the law off), which "
        "the hold bench reads at twelve temperatures over the whole range; a point whose peak leaves 0.3 to 3 times "
        "fc is left out.", ""])


def hold_t0_section(run):
    """The hold from every tuning temperature that a row's conditions give, by corner."""
    found = {}
    for row in run.rows:
        key = {"hold.q_min": "q_min", "hold.q_max": "q_max", "hold.fc_error_pct": "fc_error_pct"}.get(row["figure"])
        for entry in run.values.get(row["name"], []) if key else []:
            match = re.fullmatch(r"(\w+) temp=(-?[\d.]+)", entry["where"])
            if match and match.group(1) in run.corner_names:
                found.setdefault((float(match.group(2)), match.group(1)), {})[key] = entry["value"]
    if not found:
        return ""
    corners = [c for c in run.corner_names if any(corner == c for _, corner in found)]
    rows = []
    for t0 in sorted({t0 for t0, _ in found}):
        cells = []
        for corner in corners:
            value = found.get((t0, corner), {})
            band = (f"{fmt(value.get('q_min'))} to {fmt(value.get('q_max'))}"
                    if "q_min" in value and "q_max" in value else "")
            error = f" ({fmt(value['fc_error_pct'], 3)}%)" if "fc_error_pct" in value else ""
            cells.append(band + error)
        rows.append((fmt(t0), *cells))
    return "\n".join([
        heading("Hold by tuning temperature", "^"), "",
        "The same bench tunes the block at each tuning temperature that the rows give, half way between the T0 "
        "of the law's table and at the runs that broke the first law, and takes it over hold_c either side. Q over "
        "the range and, in brackets where a row judges it, the largest fc error:", "",
        table(("T0, C", *corners), rows), ""])


def bench_logs(run, bench, keys):
    """The printed figures of a bench at every corner, or None where no row of the bench was measured."""
    if not run.measured(bench):
        return None
    runs = run.bench_runs(bench)
    logs = {}
    for corner in run.corner_names:
        if corner not in runs:
            raise DatasheetError(f"{run.show(run.spec(bench))}: no run at {corner}")
        path = run.log_of(runs[corner])
        log = run.log(path)
        logs[corner] = {**tuned_codes(run, log, path), **{key: run.log_value(log, key, path) for key in keys}}
    return logs


def not_run(run, bench, title):
    reasons = [status["reason"] for row in run.rows if row["figure"].split(".")[0] == bench
               for status in [run.statuses[row["name"]]] if status["word"] == "not measured"]
    reason = f" ({reasons[0]})" if reasons else ""
    return "\n".join([heading(title), "", f"The {bench} bench was not part of this run{reason}, so there is no figure "
                      f"here.", ""])


def nearest_limit(row, values, quantity, unit):
    """A sentence on the corner whose figure lies nearest the limit of the row that judges it."""
    least = worst(row, [{"where": corner, "value": value} for corner, value in values.items()])
    left = margin(row, least["value"])
    word = "highest" if "min" not in row else "lowest" if "max" not in row else "nearest its limits"
    kind = "stretch row" if row.get("stretch") else "row"
    return (f"The {quantity} is {word} at {least['where']}, {fmt(least['value'])} {unit}. The {kind} {row['name']} "
            f"({limit_text(row)} {unit}) is {'met' if left >= 0 else 'missed'} there by {fmt(abs(left))} {unit}.")


def noise_section(run):
    logs = bench_logs(run, "noise", ("fc_mhz", "q", "flo_mhz", "fhi_mhz", "model_input_uvrms"))
    if logs is None:
        return not_run(run, "noise", "Noise"), {}
    noise_row, noise = run.corner_figures("noise.input_uvrms")
    error_row, error = run.corner_figures("noise.model_error_pct")
    rows = [(corner, f"{v['vddc_code']} / {v['vddq_code']}", fmt(v["fc_mhz"], 5), fmt(v["q"]),
             f"{v['flo_mhz']:.2f} to {v['fhi_mhz']:.2f}", fmt(noise[corner]) if noise else "not measured",
             fmt(v["model_input_uvrms"]), fmt(error[corner], 3) if error else "not measured")
            for corner, v in logs.items()]
    summary = [nearest_limit(row, values, quantity, unit) for row, values, quantity, unit in (
        (noise_row, noise, "noise", "uVrms"), (error_row, error, "tool's error", "%")) if values]
    return "\n".join([
        heading("Noise"), "",
        "The noise bench tunes the block as the tune bench does and integrates the input-referred noise of "
        "``.noise`` over the -3 dB band at node 1. The tool's figure is taken at the same supplies.", "",
        table(("corner", "codes C/Q", "fc, MHz", "Q", "band, MHz", "noise, uVrms", "tool, uVrms", "tool error, %"),
              rows), "",
        " ".join(summary), ""]), error or {}


def iip3_section(run):
    logs = bench_logs(run, "iip3", ("tone_low_mhz", "tone_high_mhz", "slope"))
    if logs is None:
        return not_run(run, "iip3", "Two-tone IIP3")
    row, iip3 = run.corner_figures("iip3.iip3_dbv")
    rows = [(corner, f"{v['vddc_code']} / {v['vddq_code']}", f"{v['tone_low_mhz']:.2f}, {v['tone_high_mhz']:.2f}",
             fmt(iip3[corner]), fmt(v["slope"])) for corner, v in logs.items()]
    return "\n".join([
        heading("Two-tone IIP3"), "",
        "The IIP3 bench tunes the block as the tune bench does, drives two equal tones inside the band at two levels "
        "and extrapolates the third-order products at node 1. IIP3 is the differential peak per tone at the input.",
        "", table(("corner", "codes C/Q", "tones, MHz", "IIP3, dBV", "IM3 slope"), rows), "",
        nearest_limit(row, iip3, "IIP3", "dBV"), ""])


def boundary_data(run):
    runs = run.bench_runs("boundary")
    data = {}
    for corner in run.corner_names:
        if corner not in runs:
            raise DatasheetError(f"{run.show(run.spec('boundary'))}: no run at {corner}")
        path = runs[corner] / "boundary.json"
        where = run.show(path)
        result = run.json(path)
        sweeps = result.get("biquad") if isinstance(result, dict) else None
        if not isinstance(sweeps, dict) or not sweeps or not all(isinstance(s, dict) for s in sweeps.values()):
            raise DatasheetError(f"{where}: no biquad boundaries")
        for tag, sweep in sweeps.items():
            for key in ("boundary", "tool"):
                number(sweep.get(key), f"{where}: biquad.{tag}.{key}", "positive")
            for key in ("vddc", "vddq"):
                number(sweep.get(key), f"{where}: biquad.{tag}.{key}", "positive")
            counts, inverse = sweep.get("gen1"), sweep.get("inverse_q")
            if not isinstance(counts, list) or not isinstance(inverse, list) or len(counts) != len(inverse):
                raise DatasheetError(f"{where}: biquad.{tag} has no gen1 sweep")
            for value in counts:
                number(value, f"{where}: biquad.{tag}.gen1", "positive")
            for value in inverse:
                if value is not None:
                    number(value, f"{where}: biquad.{tag}.inverse_q")
        data[corner] = result
    return data


def prediction_section(run, boundary, noise_error):
    model_runs = run.bench_runs("model")
    tags = list(next(iter(boundary.values()))["biquad"])
    rows = []
    for corner in run.corner_names:
        if corner not in model_runs:
            raise DatasheetError(f"{run.show(run.spec('model'))}: no run at {corner}")
        path = run.log_of(model_runs[corner])
        log = run.log(path)
        value = {key: run.log_value(log, key, path) for key in ("fc_mhz", "q", "fc_predicted_mhz", "q_predicted")}
        tool = run.tool[corner]

        # the model bench read the prediction at run time, which must be the prediction given here
        codes = tuned_codes(run, log, path)
        if ((codes["vddc_code"], codes["vddq_code"]) != (tool["vddc_code"], tool["vddq_code"])
                or abs(value["fc_predicted_mhz"] - tool["fc"] / 1e6) > 1e-3
                or abs(value["q_predicted"] - tool["q"]) > 1e-3):
            raise DatasheetError(f"{run.prediction_path}: at {corner} the tool gives codes {tool['vddc_code']} / "
                                 f"{tool['vddq_code']}, {tool['fc'] / 1e6:.4f} MHz and Q {tool['q']:.4f}, but the "
                                 f"model bench of the run used {codes['vddc_code']} / {codes['vddq_code']}, "
                                 f"{value['fc_predicted_mhz']:g} MHz and Q {value['q_predicted']:g} ({run.show(path)})")
        sweeps = boundary[corner]["biquad"]
        if list(sweeps) != tags:
            raise DatasheetError(f"{run.show(run.spec('boundary', corner))}: the settings {list(sweeps)} differ from "
                                 f"{tags}")
        rows.append((corner, f"{tool['fc'] / 1e6:.2f} / {value['fc_mhz']:.2f}",
                     fmt(run.need_figure("model.fc_error_pct", corner), 3), f"{fmt(tool['q'])} / {fmt(value['q'])}",
                     fmt(run.need_figure("model.q_error_pct", corner), 3),
                     *[f"{fmt(s['tool'])} / {fmt(s['boundary'])}" for s in sweeps.values()],
                     fmt(run.need_figure("boundary.error_pct", corner), 3),
                     fmt(noise_error[corner], 3) if corner in noise_error else ""))
    sweeps = next(iter(boundary.values()))["biquad"]
    settings = ", ".join(f"{tag} (VDDC {fmt(s['vddc'])} V, VDDQ {fmt(s['vddq'])} V)" for tag, s in sweeps.items())
    return "\n".join([
        heading("Sizing tool against simulation"), "",
        "The model bench simulates the extracted block at the supplies that ``rubiq predict`` gives and compares fc "
        "and Q with the tool's. The boundary bench sweeps the node-1 gain-boost pair (gen1) in ngspice and finds "
        f"the width at which the damping changes sign, at the settings {settings}. Figures are tool / simulation, "
        "and the noise error is that of the noise bench.", "",
        table(("corner", "fc, MHz", "fc error, %", "Q", "Q error, %", *[f"gen1 at {tag}" for tag in tags],
               "boundary error, %", "noise error, %"), rows), "",
        "The boundary is given in gen1 fingers, and the boundary error is the largest error that the bench "
        "reports.", "",
        ".. image:: {boundary}", ""])


CROSSING_KEYS = {"tune": ("vddc", "vddq", "fc_error_pct", "q", "power_mw"),
                 "startup": ("ringing_mv", "cm_shift_mv", "latch_mv")}


def crossings_section(run, folders):
    lines = [heading("Crossings"), ""]
    command = "``signoff sim signoff/crossings.toml tune --samples 0`` and the same for startup"
    if not folders:
        return "\n".join(lines + [
            f"No output of the crossing runs ({command}) was given to the generator, so their figures are not shown "
            f"here.", ""])
    ours = run.read_bytes(run.folder / "netlists" / f"{CELL}.spice").decode(errors="replace")
    benches, missed, extraction = {}, [], "the same extracted netlist as the signoff run"
    for folder in folders:
        theirs = run.read_bytes(folder / "netlists" / f"{CELL}.spice").decode(errors="replace")
        if theirs != ours:
            if device_lines(theirs) != device_lines(ours):
                return "\n".join(lines + [
                    f"The crossing output given ({folder.name}) was simulated on another layout of the block than "
                    f"the signoff run (its devices or their nets differ), so its figures are not shown here. The "
                    f"crossing runs ({command}) must be repeated on this layout.", ""])
            # signoff extracts the block again for crossings.toml and can split the wiring differently
            extraction = (f"signoff's own extraction of the same layout for signoff/crossings.toml, which holds the "
                          f"same devices on the same nets with the wiring capacitance split into other pieces "
                          f"({capacitor_count(theirs)} capacitors against {capacitor_count(ours)})")
        for bench in CROSSING_KEYS:
            if (folder / "spec" / bench).is_dir():
                benches[bench] = folder / "spec" / bench
        about = {row.get("about", row["name"]): row["name"] for row in reversed(run.rows)}
        for line in run.table_rows(folder / "spec" / "table.md"):
            if line["Status"].startswith("missed"):
                missed.append(f"{about.get(line['Row'], line['Row'])} at {line['Where']} "
                              f"({line['Worst']} {line['Unit']})".replace(" )", ")"))
    absent = [bench for bench in CROSSING_KEYS if bench not in benches]
    if absent:
        raise DatasheetError(f"{', '.join(run.show(folder) for folder in folders)}: the crossing output holds no "
                             f"{' or '.join(absent)} bench")

    path = run.root / "signoff" / "crossings.toml"
    config = run.toml(path)
    rows = []
    for corner in config.get("corner", []):
        name, value = corner["name"], {}
        params = corner.get("params", {})
        floor = number(params.get("vknob_min"), f"{run.show(path)}: {name} vknob_min", "positive")
        step = number(params.get("knob_step"), f"{run.show(path)}: {name} knob_step", "positive")
        codes = int(math.floor((number(corner.get("vdd"), f"{run.show(path)}: {name} vdd") - floor) / step + 1e-6))
        for bench, keys in CROSSING_KEYS.items():
            if not (benches[bench] / name).is_dir():
                raise DatasheetError(f"{run.show(benches[bench])}: no run at {name}")
            log_path = run.log_of(benches[bench] / name)
            log = run.log(log_path)
            value.update({key: run.log_value(log, key, log_path) for key in keys})
            if bench == "tune":
                for knob in ("vddc", "vddq"):
                    value[f"{knob}_code"] = code(log.get(f"{knob}_code"), f"{run.show(log_path)}: {knob}_code", codes)
        rows.append((name, corner["process"], fmt(corner["temp"]), corner.get("cap", "typ"),
                     f"{value['vddc']:.3f} ({value['vddc_code']})", f"{value['vddq']:.3f} ({value['vddq_code']})",
                     fmt(value["fc_error_pct"]), fmt(value["q"], 5), fmt(value["power_mw"]), fmt(value["ringing_mv"]),
                     fmt(value["cm_shift_mv"]), fmt(value["latch_mv"])))
    if not rows:
        raise DatasheetError(f"{run.show(path)}: no [[corner]]")
    outcome = (f"Rows missed in the crossing runs: {', '.join(missed)}." if missed
               else "Every row of the crossing runs is met.")
    return "\n".join(lines + [
        f"The crossing corners that the ranges of the specification allow were run outside CI ({command}) on "
        f"{extraction}. Their output does not record its commit.", "",
        table(("crossing", "process", "temp, C", "cap", "VDDC, V (code)", "VDDQ, V (code)", "fc error, %", "Q",
               "power, mW", "ringing, mV", "CM shift, mV", "held, mV"), rows), "",
        outcome, ""])


def device_lines(text):
    """The device lines of an extracted netlist, each net named without the piece that the extraction gave it."""
    return sorted(re.sub(r"__\S*", "", line) for line in text.splitlines() if line[:1] in "Xx")


def capacitor_count(text):
    return sum(1 for line in text.splitlines() if line[:1] in "Cc")


def input_rows(run):
    """The files read, with the bench folders of a run each taken as one digest over their files."""
    rows, folders = [], {}
    for path, digest in sorted(run.digests.items()):
        if path.parent.parent.parent.name == "spec":
            folders.setdefault(path.parent.parent, []).append(digest)
        else:
            rows.append((run.show(path), digest[:12]))
    for folder, digests in sorted(folders.items()):
        combined = hashlib.sha256("".join(digests).encode()).hexdigest()
        rows.append((f"{run.show(folder)}/ ({len(digests)} files)", combined[:12]))
    return rows


def runs_section(run):
    rows = []
    for bench in sorted(p.name for p in run.spec().iterdir() if p.is_dir()):
        runs = run.bench_runs(bench)
        if not runs:
            continue
        found = {re.sub(r"_temp_.*", "", name.split("_sample_")[0]) for name in runs}
        corners = [name for name in run.corner_names if name in found] + sorted(found - set(run.corner_names))
        samples = sum("_sample_" in name for name in runs)
        moved = sum("_temp_" in name and "_sample_" not in name for name in runs)
        first = next(iter(runs.values()))
        where = (", ".join(corners) + (f", {moved} runs at other temperatures" if moved else "")
                 + (f", {samples} samples" if samples else ""))
        rows.append((bench, where, f"``{run.command_of(first)}``"))
    return "\n".join([
        heading("Runs"), "",
        f"Every figure of this datasheet outside Crossings was made by ``signoff run {run.config_path}`` on commit "
        f"{run.commit}, which ran these benches (<run> stands for the corner or sample folder):", "",
        table(("bench", "runs", "command"), rows), "",
        f"The tool's figures come from ``rubiq predict`` of the same build (build/rubiq/prediction.json). This file "
        f"and its plots are written by ``rubiq datasheet`` from that run, which read the files below. Each is given "
        f"by the first 12 hex digits of its sha256, and a bench folder by the sha256 of its files' digests in name "
        f"order.", "",
        table(("file", "sha256"), input_rows(run)), ""])


# PLOTS

def plot_response(run, path, logs):
    """Tuned response at each corner: the noise bench's sweep at the tuned codes, or the hold bench's point at T0.
    Returns the text that goes with the plot."""
    import matplotlib.pyplot as plt

    noise_runs = run.bench_runs("noise") if run.measured("noise") else {}
    figure, axis = plt.subplots(figsize=(6, 4))
    sources, missing = set(), []
    for corner in run.corner_names:
        if corner in noise_runs:
            log_path = run.log_of(noise_runs[corner])
            found = tuned_codes(run, run.log(log_path), log_path)
            codes = [found["vddc_code"], found["vddq_code"]]
            frequency, response = run.columns(noise_runs[corner] / "gain.dat")
            source = "noise"
        else:
            found = hold_response(run, logs[corner])
            if found is None:
                missing.append(corner)
                continue
            codes = [logs[corner]["vddc_code"], logs[corner]["vddq_code"]]
            frequency, response = found
            source = "hold"
        axis.plot(frequency / 1e6, 20 * np.log10(np.abs(response)),
                  label=f"{corner}, codes {codes[0]} / {codes[1]} ({source} bench)")
        sources.add(source)
    lines = []
    if sources:
        axis.set_xlabel("frequency, MHz")
        axis.set_ylabel("node-1 gain, dB")
        axis.set_title("Tuned response at node 1", fontsize=10)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
        lines += [f".. image:: {path.name}", "",
                  "The tuned response at node 1 is drawn from the run of the " + " and the ".join(
                      f"{s} bench" for s in sorted(sources)) + " at each corner, at the tuned codes and T0."]
    else:
        plt.close(figure)
        figure = None
    if missing:
        lines.append(f"No bench of this run wrote the response at the tuned codes and T0 at {', '.join(missing)}, so "
                     f"it is not drawn there. The noise bench writes it.")
    return figure, "\n".join(lines)


def hold_points_index(log):
    """(T, VDDC code, VDDQ code) of each point<k>.dat of the hold bench, which sorts the union of both lists."""
    points = {(round(p["temp"], 3), *p["codes"]): p for part in (log["hold"], log["wide_"]) for p in part["points"]}
    return dict(enumerate(sorted(points))), points


def hold_response(run, log):
    """The hold bench's AC response at T0 and the tuned codes, or None where no point lies there. The file is
    checked against the fc and Q that the log prints for it, so a wrong index cannot pass."""
    index, points = hold_points_index(log)
    tuned = (round(log["t0"], 3), log["vddc_code"], log["vddq_code"])
    key = next((k for k, point in index.items() if point == tuned), None)
    if key is None:
        return None
    path = log["folder"] / f"point{key}.dat"
    frequency, response = run.columns(path)
    reading = signed_q(frequency, response)
    fc, q = (reading.fc, reading.q) if reading else (None, None)
    printed = points[tuned]
    if fc is None or abs(fc / 1e6 - printed["fc_mhz"]) > 1e-4 or abs(q - printed["q"]) > 1e-4:
        raise DatasheetError(f"{run.show(path)}: peak at {fc} Hz with Q {q}, but the log prints {printed['fc_mhz']} "
                             f"MHz and Q {printed['q']} for it")
    return frequency, response


def plot_spread(run, spread, bench):
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 4))
    for k, (corner, values) in enumerate(spread.items()):
        # one bin for each knob code, centred on it
        vddq = np.array(values["vddq"]) * 1e3
        width = run.step * 1e3
        edges = np.arange(vddq.min() - width / 2, vddq.max() + width, width)
        left.hist(vddq, bins=edges, alpha=0.7, color=f"C{k}", label=f"{corner}, {len(vddq)} samples")
        sigma = run.tool[corner]["sigma_vddq_mv"]
        grid = np.linspace(vddq.mean() - 4 * sigma, vddq.mean() + 4 * sigma, 200)
        density = np.exp(-0.5 * ((grid - vddq.mean()) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
        left.plot(grid, len(vddq) * width * density, "--", color=f"C{k}", linewidth=1,
                  label=f"tool's sigma {sigma:.2g} mV")
        right.hist(values["q"], bins=10, alpha=0.7, color=f"C{k}", label=corner)
    left.set_xlabel("tuned VDDQ, mV")
    left.set_ylabel("samples")
    left.legend(fontsize=7)
    right.set_xlabel("tuned Q")
    right.legend(fontsize=7)
    figure.suptitle(f"Mismatch samples, {bench} bench", fontsize=10)
    return figure


def plot_hold(run, logs):
    import matplotlib.pyplot as plt

    low = next(r["min"] for r in run.rows if r["name"] == "q_hold_low")
    high = next(r["max"] for r in run.rows if r["name"] == "q_hold_high")
    figure, axis = plt.subplots(figsize=(6, 4))
    for k, (corner, log) in enumerate(logs.items()):
        colour = f"C{k}"
        # in the bench's order, which takes the cold side of each code step first
        whole = [(p["temp"], p["q"]) for p in log["wide_"]["points"]]
        held = [(p["temp"], p["q"]) for p in log["hold"]["points"]]
        axis.plot(*zip(*whole), "-", color=colour, linewidth=0.8, alpha=0.6)
        axis.plot(*zip(*held), "-", color=colour, linewidth=2, label=f"{corner}, T0 {fmt(log['t0'])} C")
        if log["fixed"]:
            axis.plot(*zip(*log["fixed"]), "--", color=colour, linewidth=0.8)
    axis.axhspan(low, high, color="green", alpha=0.06)
    axis.set_xlabel("die temperature, C")
    axis.set_ylabel("Q")
    axis.set_ylim(0, 2 * high)
    axis.set_title("Q on the temperature law (bold: within hold_c of T0; dashed: law off)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    return figure


def plot_boundary(run, boundary):
    import matplotlib.pyplot as plt

    gen1 = run.biquad.fingers["gen1"]
    tags = list(next(iter(boundary.values()))["biquad"])
    figure, axes = plt.subplots(1, len(tags), figsize=(6, 4), squeeze=False)
    axes = axes[0]
    for axis, tag in zip(axes, tags):
        for k, (corner, result) in enumerate(boundary.items()):
            sweep = result["biquad"][tag]
            pairs = [(n, v) for n, v in zip(sweep["gen1"], sweep["inverse_q"]) if v is not None]
            if pairs:
                axis.plot(*zip(*pairs), "o-", color=f"C{k}", markersize=3, linewidth=1, label=corner)
            axis.plot([sweep["tool"]], [0], "x", color=f"C{k}", markersize=8)
        axis.axvline(gen1, color="black", linestyle=":", linewidth=1, label=f"design, {gen1}")
        axis.axhline(0, color="black", linewidth=0.6)
        axis.set_title(f"{tag}: VDDC {fmt(sweep['vddc'])} V, VDDQ {fmt(sweep['vddq'])} V", fontsize=9)
        axis.set_xlabel("gen1 fingers")
        axis.grid(alpha=0.3, which="both")
        # the corners' boundaries at the floor lie a decade apart
        counts = [n for r in boundary.values() for n in r["biquad"][tag]["gen1"]]
        if max(counts) > 4 * min(counts):
            axis.set_xscale("log")
    axes[0].set_ylabel("1/Q (ngspice), x: tool's boundary")
    axes[0].legend(fontsize=7)
    return figure


# OUTPUT

def outputs(out):
    return {"rst": out, **{name: out.parent / f"{out.stem}_{name}.png" for name in PLOTS}}


def check_outputs(out):
    """Refuse an output that cannot be written before any input is read."""
    folder = out.parent
    if not folder.is_dir():
        raise DatasheetError(f"{out}: the folder {folder} does not exist")
    paths = outputs(out).values()
    for path in paths:
        if path.is_dir():
            raise DatasheetError(f"{path}: is a folder")
    try:
        handle, probe = tempfile.mkstemp(dir=folder, prefix=".datasheet-")
    except OSError as error:
        raise DatasheetError(f"{out}: the folder {folder} cannot be written ({error.strerror})") from None
    os.close(handle)
    os.unlink(probe)
    for path in paths:
        if path.exists():
            try:
                os.close(os.open(path, os.O_WRONLY | os.O_APPEND))
            except OSError as error:
                raise DatasheetError(f"{path}: cannot be written ({error.strerror})") from None


def write_outputs(files):
    """Write every file beside its target first and move them in place together, so a failed write leaves
    the old datasheet whole. A None removes the target."""
    mask = os.umask(0)
    os.umask(mask)
    staged = []
    try:
        for path, data in files.items():
            if data is None:
                continue
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            staged.append((temporary, path))
            with os.fdopen(handle, "wb") as stream:
                stream.write(data)
            os.chmod(temporary, 0o666 & ~mask)
    except OSError as error:
        for temporary, _ in staged:
            Path(temporary).unlink(missing_ok=True)
        raise DatasheetError(f"{path}: cannot be written ({error.strerror})") from None
    for temporary, path in staged:
        os.replace(temporary, path)
    for path, data in files.items():
        if data is None:
            path.unlink(missing_ok=True)
    return [path for _, path in staged]


# MAIN

def generate(build, out, root, config, commit, crossings):
    check_outputs(out)
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (the plot extra)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    commit = commit or git_commit(root)
    run = Run(build, root, config, commit)
    paths = outputs(out)
    supply_text = supplies(run)
    hold_data = hold_logs(run)
    boundary = boundary_data(run)
    noise_text, noise_error = noise_section(run)
    iip3_text = iip3_section(run)
    mismatch_text, spread, bench = mismatch(run)

    # every figure and line is made before anything is written
    figures = {}
    try:
        figures["response"], response_text = plot_response(run, paths["response"], hold_data)
        figures["spread"] = plot_spread(run, spread, bench) if spread else None
        figures["hold"] = plot_hold(run, hold_data)
        figures["boundary"] = plot_boundary(run, boundary)
        figures["powerup"] = plot_powerup(run)
        sections = [
            f".. Generated by rubiq datasheet from the signoff run of commit {commit} "
            f"({run.show(run.folder)}). Edit the generator (rubiq/datasheet.py), not this file.", "",
            intro(run), pins(run), supply_text.replace("{powerup}", paths["powerup"].name), tuning(run),
            operating_points(run).replace("{response}", response_text),
            specification(run), mismatch_text.replace("{spread}", paths["spread"].name),
            hold_section(run, hold_data).replace("{hold}", paths["hold"].name), noise_text, iip3_text,
            prediction_section(run, boundary, noise_error).replace("{boundary}", paths["boundary"].name),
            crossings_section(run, crossings), runs_section(run)]
        files = {out: ("\n".join(sections).rstrip() + "\n").encode()}
        for name, figure in figures.items():
            if figure is None:
                files[paths[name]] = None
                continue
            figure.tight_layout()
            buffer = io.BytesIO()
            figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
            files[paths[name]] = buffer.getvalue()
    finally:
        for figure in figures.values():
            if figure is not None:
                plt.close(figure)
    return write_outputs(files)


def add_arguments(parser):
    parser.add_argument("--build", default="build", help="the build folder of the run")
    parser.add_argument("--root", help="the tree the run was made from (default: the build folder's parent)")
    parser.add_argument("--config", default="signoff/gmc_biquad.toml")
    parser.add_argument("--commit", help="the commit of the run (default: git rev-parse HEAD of the tree)")
    parser.add_argument("--crossings", action="append", default=[], help="a signoff sim output of the crossings")
    parser.add_argument("--out", default="doc/datasheet.rst")


def run_command(args):
    build = Path(args.build).resolve()
    root = Path(args.root).resolve() if args.root else build.parent
    return generate(build, Path(args.out), root, args.config, args.commit,
                    [Path(folder).resolve() for folder in args.crossings])
