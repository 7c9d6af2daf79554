import argparse
import ast
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from rubiq.response import signed_q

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
DIRECTIONS = {"in": "input", "out": "output", "inout": "supply"}
PLOTS = ("response", "spread", "hold", "boundary")


class DatasheetError(Exception):
    pass


# READING

def need(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_json(path):
    try:
        return json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None


def read_toml(path):
    try:
        return tomllib.loads(need(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def read_config(root, path):
    """Corners and rows of a signoff configuration, its include first, as signoff reads them."""
    config = read_toml(root / path)
    included = read_toml(root / config["include"]) if "include" in config else {}
    corners = included.get("corner", []) + config.get("corner", [])
    rows = included.get("spec", []) + config.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]]")
    return config, corners, rows


def read_log(path):
    """The 'name = value' lines of a run log, the last one of each name."""
    found = {}
    for line in need(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and re.fullmatch(r"[A-Za-z_]\w*", words[0]):
            found[words[0]] = words[2]
    return found


def log_value(log, name, path):
    if name not in log:
        raise DatasheetError(f"{path}: prints no {name}")
    return number(log[name], f"{path}: {name}")


def read_table(path):
    lines = [line.strip() for line in need(path).read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    head = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(head):
            raise DatasheetError(f"{path}: cannot read the line {line!r}")
        rows.append(dict(zip(head, cells)))
    return rows


def read_values(path):
    values = {}
    with need(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where, value and unit columns")
        for line in reader:
            if None in line.values() or None in line:
                raise DatasheetError(f"{path}: cannot read line {reader.line_num}")
            value = number(line["value"], f"{path} line {reader.line_num}")
            values.setdefault(line["row"], []).append({"where": line["where"], "text": line["value"],
                                                       "value": value, "unit": line["unit"]})
    return values


def read_columns(path):
    """Frequency and response of an ngspice wrdata file of one real and one imaginary part."""
    try:
        data = np.loadtxt(need(path), ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: expected 4 finite columns on at least 3 lines")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def literal(path, name):
    """A literal assignment of a Python module, read without importing it."""
    tree = ast.parse(need(path).read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", None) == name for t in node.targets):
            try:
                return ast.literal_eval(node.value)
            except ValueError:
                raise DatasheetError(f"{path}: {name} is no literal") from None
    raise DatasheetError(f"{path}: no {name}")


def git_commit(root):
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"{root}: no git commit (give --commit)")
    return result.stdout.strip()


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


# RUN

class Run:
    """A signoff run of the block: its report, spec tables, bench folders and the tool's prediction."""

    def __init__(self, build, root, config_path, commit):
        self.build, self.root, self.config_path, self.commit = build, root, config_path, commit
        self.config, self.corners, self.rows = read_config(root, config_path)
        self.name = self.config.get("name", Path(config_path).name.split(".")[0])
        self.folder = build / "signoff" / self.name
        self.report = read_json(self.folder / "report.json")
        self.table = read_table(self.folder / "spec" / "table.md")
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.prediction = read_json(build / "rubiq" / "prediction.json")
        self.design = read_toml(root / "design" / "gmc_biquad.toml")
        self.corner_names = [c["name"] for c in self.corners]
        self.statuses = self.row_statuses()

    def spec(self, *parts):
        return self.folder.joinpath("spec", *parts)

    def row_statuses(self):
        """Status of each row from the spec table, checked against the report."""
        check = self.report.get("checks", {}).get("spec")
        if not isinstance(check, dict) or "spec" in self.report.get("not_run", []):
            raise DatasheetError(f"{self.folder / 'report.json'}: no spec check")
        items = {item.get("name"): item for item in check.get("items", [])}
        notes = {}
        for note in check.get("notes", []):
            match = re.fullmatch(r"stretch row (\w+), ([a-z ]+?): (.*)", note)
            if match:
                notes[match.group(1)] = (match.group(2), match.group(3))
        # rows share descriptions ("highest Q over the same temperatures"), so the table is matched in order
        lines = list(self.table)
        statuses = {}
        for row in self.rows:
            name = row["name"]
            if not lines or lines[0]["Row"] != row.get("about", name):
                raise DatasheetError(f"the spec table has no row {name}")
            table_line = lines.pop(0)
            stretch = bool(row.get("stretch"))
            status = table_line["Status"]
            word = status.removesuffix(" (stretch)")
            if word not in ("met", "missed", "not measured") or status.endswith(" (stretch)") != stretch:
                raise DatasheetError(f"the spec table gives row {name} the status {status!r}")
            if stretch:
                if name not in notes:
                    raise DatasheetError(f"the report has no row {name}")
                if notes[name][0] != word:
                    raise DatasheetError(f"row {name} is {notes[name][0]} in the report but {word} in the table")
                reason = notes[name][1]
            else:
                if name not in items:
                    raise DatasheetError(f"the report has no row {name}")
                said = items[name].get("status")
                if {"pass": "met", "fail": "missed"}.get(said) != word:
                    raise DatasheetError(f"row {name} is {said} in the report but {word} in the table")
                reason = items[name].get("text", "")
            if word != "not measured":
                if name not in self.values:
                    raise DatasheetError(f"values.csv has no row {name}")
                limits = parse_limit(table_line["Limit"], f"table row {name}")
                ours = {k: float(row[k]) for k in ("min", "max") if k in row}
                if limits != ours:
                    raise DatasheetError(f"row {name}: the table's limit {table_line['Limit']!r} is not the "
                                         f"configuration's")
            statuses[name] = {"word": word, "stretch": stretch, "reason": reason, "line": table_line}
        if lines:
            raise DatasheetError(f"the spec table has a row that no configuration holds: {lines[0]['Row']!r}")
        return statuses

    def bench_runs(self, bench):
        folder = self.spec(bench)
        if not folder.is_dir():
            return {}
        return {path.name: path for path in sorted(folder.iterdir()) if path.is_dir()}

    def log_of(self, folder):
        for name in ("command.log", "run.log"):
            if (folder / name).is_file():
                return folder / name
        raise DatasheetError(f"{folder}: no run.log or command.log")

    def command_of(self, folder):
        """The command of a bench run, with the run's own folders written from build/ on."""
        log = self.log_of(folder)
        text = need(log.with_name(log.name + ".cmd")).read_text().strip()
        text = re.sub(r"^cd (?!\S*/build/signoff/)\S+ && ", "", text)
        text = re.sub(r"(?<!\S)/\S*?/(build/signoff/)", r"\1", text)
        return re.sub(rf"/{re.escape(folder.name)}(?=[/ ]|$)", "/<run>", text)


# SECTIONS

def intro(run):
    target = run.design["gmc_biquad"]["target"]
    corners = ", ".join(f"{c['name']} ({c['process']}, {fmt(c['temp'])} C)" for c in run.corners)
    verdict = run.report.get("verdict", "")
    area = ""
    if run.statuses.get("area", {}).get("word") in ("met", "missed"):
        entry = run.values["area"][0]
        area = f" The laid-out area is {entry['text']} {entry['unit']} ({entry['where']})."
    return "\n".join([
        heading("GMC biquad datasheet", "="), "",
        f"The block is a fully differential inverter-only Gm-C bandpass biquad, tuned per die to a centre "
        f"frequency of {fmt(target['fc'] / 1e6)} MHz and a Q of {fmt(target['q'])}. VDDC sets the centre frequency "
        f"and VDDQ sets Q. Node 1 gives the bandpass output and node 2 the lowpass output.", "",
        f"Every figure below comes from ``signoff run {run.config_path}`` on commit {run.commit}, which simulates the "
        f"block extracted from its layout, at the corners {corners}. The run ended {verdict}.{area}", ""])


def pins(run):
    ports = literal(run.root / "rubiq" / "biquad.py", "PORTS")
    pairs = literal(run.root / "rubiq" / "biquad.py", "PAIRS")
    missing = [name for name, _ in ports if name not in PIN_ROLES]
    if missing:
        raise DatasheetError(f"no description for the pins {', '.join(missing)}")
    rows = []
    for name, direction in ports:
        role = PIN_ROLES[name]
        fed = [pair for pair, wiring in pairs.items() if wiring[0] == name]
        if fed:
            role += f" ({', '.join(fed)})"
        rows.append((name, DIRECTIONS.get(direction, direction), role))
    return "\n".join([heading("Pins"), "", table(("pin", "direction", "description"), rows), ""])


def supplies(run):
    params = [c["params"] for c in run.corners]
    floors = {float(p["vknob_min"]) for p in params}
    steps = {float(p["knob_step"]) for p in params}
    ceilings = {float(c["vdd"]) for c in run.corners}
    holds = {float(p["hold_c"]) for p in params}
    if len(floors) != 1 or len(steps) != 1 or len(ceilings) != 1 or len(holds) != 1:
        raise DatasheetError("the corners differ in vknob_min, knob_step, vdd or hold_c")
    floor, step, ceiling, hold = floors.pop(), steps.pop(), ceilings.pop(), holds.pop()
    codes = int(math.floor((ceiling - floor) / step + 1e-6))

    # the power-up timing as the startup bench printed it, which every run must agree on
    timing = {}
    for folder in run.bench_runs("startup").values():
        path = run.log_of(folder)
        log = read_log(path)
        timing.setdefault(tuple(log_value(log, key, path) for key in ("ramp_ns", "stagger_ns", "kick_ns", "stop_ns")),
                          folder)
    if len(timing) != 1:
        raise DatasheetError(f"{run.spec('startup')}: the runs differ in their power-up timing, or there is none")
    ramp, delay, kick, stop = next(iter(timing))

    law = run.design["gmc_biquad"].get("hold")
    entries = law.get("entries") if isinstance(law, dict) else None
    if not isinstance(entries, list) or not entries:
        raise DatasheetError("design/gmc_biquad.toml: no [gmc_biquad.hold] law")
    law_rows = []
    for e in sorted(entries, key=lambda e: (float(e["t0"]), int(e["code_c"]))):
        law_rows.append((fmt(e["t0"]), e["process"], f"{int(e['code_c'])} / {int(e['code_q'])}",
                         f"{1e3 * float(e['kc']):.3f}", f"{1e3 * float(e['kq']):.3f}",
                         f"{float(e['fc_per_code'][0]) / 1e3:.0f} / {float(e['fc_per_code'][1]) / 1e3:.1f}",
                         f"{1e3 * float(e['inverse_q_per_code'][0]):.3f} / {1e3 * float(e['inverse_q_per_code'][1]):.3f}"))
    return "\n".join([
        heading("Supplies"), "",
        table(("supply", "window", "step", "codes"),
              [("VDDC", f"{fmt(floor)} to {fmt(ceiling)} V", f"{fmt(step * 1e3)} mV", f"0 to {codes}"),
               ("VDDQ", f"{fmt(floor)} to {fmt(ceiling)} V", f"{fmt(step * 1e3)} mV", f"0 to {codes}"),
               ("VSS", "0 V", "", "")]), "",
        f"Both knob supplies come from regulators on a grid of {fmt(step * 1e3)} mV, counted in codes from "
        f"vknob_min = {fmt(floor)} V up to the vdd of the specification's corners.", "",
        f"Either supply may come up first. The power-up bench ramps both from 0 V in {fmt(ramp)} ns, once "
        f"with VDDC first and VDDQ {fmt(delay)} ns later and once the other way round, kicks the block at "
        f"{fmt(kick)} ns and runs to {fmt(stop)} ns, and judges the worse order. {startup_outcome(run)} No power-up waveform is drawn here, because the startup bench writes none. It "
        f"would have to write the node voltages of both supply orders at the worst corner.", "",
        heading("Temperature law", "^"), "",
        f"Once tuned at a die temperature T0 to the codes C0 and Q0, the tuning controller reads the die "
        f"temperature T and writes the codes of the law for it. Its rule is:", "",
        "1. The die's values kc, kq, dfc/dC, dfc/dQ, d(1/Q)/dC and d(1/Q)/dQ come from the table below at T0 and C0. "
        "At each T0 of the table each value is interpolated linearly in the VDDC code between the two processes "
        "whose codes lie on either side of C0, and takes the value of the nearest process beyond the outermost "
        "codes. Between two T0 of the table the values are interpolated linearly in T0. They are fixed until the "
        "next tuning.",
        f"2. The law's point is c = C0 + kc (T - T0) / {fmt(step * 1e3)} mV and q = Q0 + kq (T - T0) / "
        f"{fmt(step * 1e3)} mV, in codes.",
        f"3. Of the four pairs of whole codes (C, Q) around (c, q), each held to 0 to {codes}, it writes the one "
        f"whose error in 1/Q, |d(1/Q)/dC (C - c) + d(1/Q)/dQ (Q - q)|, is least among those whose error in fc, "
        f"|dfc/dC (C - c) + dfc/dQ (Q - q)|, is within 1% of the target fc. Ties go to the pair of less fc error, "
        f"then to the lower codes. Where no pair is within 1%, it takes the least error in 1/Q of all four.", "",
        "The two knobs are rounded together because one VDDC code moves 1/Q about as much as one VDDQ code, in the "
        "other sense: rounded alone their errors can add. The table, with fc per code in kHz and 1/Q per code in "
        "thousandths:", "",
        table(("T0, C", "process", "codes C/Q", "kc, mV/C", "kq, mV/C", "fc per code C / Q", "1/Q per code C / Q"),
              law_rows), "",
        f"The law holds Q only within hold_c = {fmt(hold)} C of T0.", ""]), hold, step, floor, codes


def startup_outcome(run):
    rows = [row["name"] for row in run.rows if row["figure"].startswith("startup.")]
    missed = [name for name in rows if run.statuses[name]["word"] != "met"]
    if not missed:
        return f"Every start-up row ({', '.join(rows)}) is met."
    return f"The start-up rows {', '.join(missed)} are not met."


def tuning(run, hold, step, floor, codes):
    target = run.design["gmc_biquad"]["target"]
    return "\n".join([
        heading("Tuning"), "",
        f"At power-up the tuning controller sets both knobs by codes from {fmt(floor)} V in steps of "
        f"{fmt(step * 1e3)} mV (codes 0 to {codes}). It starts from the codes that ``rubiq predict`` gives for the "
        f"die's corner and steps both knobs at once with the tool's knob slopes, the VDDC code rounded first and the "
        f"VDDQ code then taken for Q at that VDDC code. It ends once both neighbour codes of each knob are measured "
        f"and none lies nearer the target ({fmt(target['fc'] / 1e6)} MHz for VDDC, Q {fmt(target['q'])} for VDDQ). "
        f"Where that takes more than eight moves, or the tool's codes lie outside the window, it bisects the whole "
        f"window instead: four passes, the VDDC code on the centre frequency (with VDDQ on the same code), the VDDQ "
        f"code on Q, then both once more. The centre frequency is the geometric mean of the -3 dB points and Q is "
        f"signed by the phase slope, so a right-half-plane pole pair or a latched node reads as a negative Q. "
        f"{sweep_counts(run)}", "",
        f"After tuning, the controller follows the temperature law. **It must retune once the die temperature has "
        f"moved by {fmt(hold)} C since the last tuning**, because the specification holds Q on the law over that "
        f"range only. {wide_outcome(run)}", ""])


def sweep_counts(run):
    counts = []
    for name, folder in run.bench_runs("tune").items():
        path = run.log_of(folder)
        log = read_log(path)
        counts.append((name, int(log_value(log, "ac_sweeps", path)), int(log_value(log, "fallback", path))))
    if not counts:
        raise DatasheetError(f"{run.spec('tune')}: no tuning run")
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


def operating_points(run):
    rows = []
    runs = run.bench_runs("tune")
    for corner in run.corners:
        name = corner["name"]
        if name not in runs:
            raise DatasheetError(f"{run.spec('tune')}: no run at {name}")
        path = run.log_of(runs[name])
        log = read_log(path)
        value = {key: log_value(log, key, path) for key in
                 ("vddc", "vddq", "vddc_code", "vddq_code", "fc_error_pct", "q", "power_mw", "gain_db")}
        predicted = run.prediction.get("corners", {}).get(name)
        if predicted is None:
            raise DatasheetError(f"prediction.json has no corner {name}")
        rows.append((name, f"{value['vddc']:.3f} ({int(value['vddc_code'])})",
                     f"{value['vddq']:.3f} ({int(value['vddq_code'])})",
                     f"{int(predicted['vddc_code'])} / {int(predicted['vddq_code'])}",
                     fmt(value["fc_error_pct"]), fmt(value["q"], 5), fmt(value["power_mw"]), fmt(value["gain_db"])))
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
        missed = False
        for k, entry in enumerate(entries):
            left = margin(row, entry["value"])
            missed |= left < 0
            rows.append((name, limit if k == 0 else "", entry["where"], entry["text"], fmt(left),
                         ("met" if left >= 0 else "missed") + suffix))
        if missed != (status["word"] == "missed"):
            raise DatasheetError(f"row {name} is {status['word']} in the report, but its values say otherwise")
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
                raise DatasheetError(f"row {row['name']} has {len(entries)} samples in values.csv, the configuration "
                                     f"asks for {row.get('samples', 0)}")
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
        log = read_log(path)
        corner = folder.name.split("_sample_")[0]
        for key in ("vddc", "vddq", "q"):
            spread.setdefault(corner, {}).setdefault(key, []).append(log_value(log, key, path))
    for corner, values in spread.items():
        predicted = run.prediction.get("corners", {}).get(corner)
        if predicted is None:
            raise DatasheetError(f"prediction.json has no corner {corner}")
        for key, label, scale, sigma in (("vddc", "VDDC, mV", 1e3, "sigma_vddc_mv"),
                                         ("vddq", "VDDQ, mV", 1e3, "sigma_vddq_mv"), ("q", "Q", 1, None)):
            data = np.array(values[key]) * scale
            digits = 4 if scale == 1 else 5
            spread_rows.append((corner, label, len(data), *[fmt(v, digits) for v in (data.min(), data.max(),
                                data.mean())], fmt(data.std(ddof=1), 3), fmt(predicted[key] * scale, digits),
                                fmt(predicted[sigma], 3) if sigma else ""))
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


def hold_logs(run, floor, step):
    logs = {}
    runs = run.bench_runs("hold")
    for corner in run.corner_names:
        if corner not in runs:
            raise DatasheetError(f"{run.spec('hold')}: no run at {corner}")
        path = run.log_of(runs[corner])
        log = read_log(path)
        result = {"folder": runs[corner], "path": path}
        for key in ("t0", "vddc_code", "vddq_code", "kc_mv_per_c", "kq_mv_per_c"):
            result[key] = log_value(log, key, path)
        for prefix in ("", "wide_"):
            part = {key: log_value(log, prefix + key, path) for key in
                    ("t_low", "t_high", "q_min", "q_max", "fc_error_pct", "ringing_mv")}
            points = []
            while f"{prefix}point{len(points)}_temp" in log:
                k = len(points)
                point = {key: log_value(log, f"{prefix}point{k}_{key}", path)
                         for key in ("temp", "vddc", "vddq", "fc_mhz", "q")}
                point["codes"] = tuple(int(round((point[key] - floor) / step)) for key in ("vddc", "vddq"))
                points.append(point)
            if not points:
                raise DatasheetError(f"{path}: no {prefix}point0_temp")
            part["points"] = points
            result[prefix or "hold"] = part
        logs[corner] = result
    return logs


def hold_section(run, logs):
    rows, wide = [], []
    for corner, log in logs.items():
        hold, whole = log["hold"], log["wide_"]
        rows.append((corner, f"{fmt(log['t0'])}", f"{fmt(hold['t_low'])} to {fmt(hold['t_high'])}",
                     f"{int(log['vddc_code'])} / {int(log['vddq_code'])}",
                     f"{log['kc_mv_per_c']:.3f}, {log['kq_mv_per_c']:.3f}", len(hold["points"]),
                     f"{fmt(hold['q_min'])} to {fmt(hold['q_max'])}", fmt(hold["fc_error_pct"]),
                     fmt(hold["ringing_mv"])))
        wide.append((corner, f"{fmt(whole['t_low'])} to {fmt(whole['t_high'])}", len(whole["points"]),
                     f"{fmt(whole['q_min'])} to {fmt(whole['q_max'])}", fmt(whole["fc_error_pct"]),
                     fmt(whole["ringing_mv"])))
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
        "Q against temperature with the knobs held at their tuned codes (the law off) is written by no bench, so it "
        "is not drawn. A hold bench run that also measures the AC response at the tuned codes at each point would "
        "have to write it.", ""])


def hold_t0_section(run):
    """The hold from every tuning temperature that a row's conditions give, by corner."""
    found = {}
    for name, folder in run.bench_runs("hold").items():
        match = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)", name)
        if match and match.group(1) in run.corner_names:
            path = run.log_of(folder)
            log = read_log(path)
            found[float(match.group(2)), match.group(1)] = {key: log_value(log, key, path)
                                                           for key in ("q_min", "q_max", "fc_error_pct")}
    if not found:
        return ""
    corners = [c for c in run.corner_names if any(corner == c for _, corner in found)]
    rows = []
    for t0 in sorted({t0 for t0, _ in found}):
        cells = []
        for corner in corners:
            value = found.get((t0, corner))
            cells.append(f"{fmt(value['q_min'])} to {fmt(value['q_max'])} ({fmt(value['fc_error_pct'], 3)}%)"
                         if value else "")
        rows.append((fmt(t0), *cells))
    return "\n".join([
        heading("Hold by tuning temperature", "^"), "",
        "The same bench tunes the block at each tuning temperature that the rows give, half way between the T0 "
        "of the law's table, and takes it over hold_c either side. Q over the range and, in brackets, the largest "
        "fc error:", "",
        table(("T0, C", *corners), rows), ""])


def bench_logs(run, bench, keys):
    """The printed figures of a bench at every corner, or None where the run had no such bench."""
    runs = run.bench_runs(bench)
    if not runs:
        return None
    logs = {}
    for corner in run.corner_names:
        if corner not in runs:
            raise DatasheetError(f"{run.spec(bench)}: no run at {corner}")
        path = run.log_of(runs[corner])
        log = read_log(path)
        logs[corner] = {key: log_value(log, key, path) for key in keys}
    return logs


def not_run(run, bench, title):
    reasons = [status["reason"] for row in run.rows if row["figure"].split(".")[0] == bench
               for status in [run.statuses[row["name"]]] if status["word"] == "not measured"]
    reason = f" ({reasons[0]})" if reasons else ""
    return "\n".join([heading(title), "", f"The {bench} bench was not part of this run{reason}, so there is no figure "
                      f"here.", ""])


def noise_section(run):
    logs = bench_logs(run, "noise", ("vddc_code", "vddq_code", "fc_mhz", "q", "flo_mhz", "fhi_mhz", "input_uvrms",
                                     "model_input_uvrms", "model_error_pct"))
    if logs is None:
        return not_run(run, "noise", "Noise"), {}
    rows = [(corner, f"{int(v['vddc_code'])} / {int(v['vddq_code'])}", fmt(v["fc_mhz"], 5), fmt(v["q"]),
             f"{v['flo_mhz']:.2f} to {v['fhi_mhz']:.2f}", fmt(v["input_uvrms"]), fmt(v["model_input_uvrms"]),
             fmt(v["model_error_pct"], 3)) for corner, v in logs.items()]
    return "\n".join([
        heading("Noise"), "",
        "The noise bench tunes the block as the tune bench does and integrates the input-referred noise of "
        "``.noise`` over the -3 dB band at node 1. The tool's figure is taken at the same supplies.", "",
        table(("corner", "codes C/Q", "fc, MHz", "Q", "band, MHz", "noise, uVrms", "tool, uVrms", "tool error, %"),
              rows), ""]), logs


def iip3_section(run):
    logs = bench_logs(run, "iip3", ("vddc_code", "vddq_code", "tone_low_mhz", "tone_high_mhz", "iip3_dbv", "slope"))
    if logs is None:
        return not_run(run, "iip3", "Two-tone IIP3")
    rows = [(corner, f"{int(v['vddc_code'])} / {int(v['vddq_code'])}",
             f"{v['tone_low_mhz']:.2f}, {v['tone_high_mhz']:.2f}", fmt(v["iip3_dbv"]), fmt(v["slope"]))
            for corner, v in logs.items()]
    return "\n".join([
        heading("Two-tone IIP3"), "",
        "The IIP3 bench tunes the block as the tune bench does, drives two equal tones inside the band at two levels "
        "and extrapolates the third-order products at node 1. IIP3 is the differential peak per tone at the input.",
        "", table(("corner", "codes C/Q", "tones, MHz", "IIP3, dBV", "IM3 slope"), rows), ""])


def boundary_data(run):
    runs = run.bench_runs("boundary")
    data = {}
    for corner in run.corner_names:
        if corner not in runs:
            raise DatasheetError(f"{run.spec('boundary')}: no run at {corner}")
        result = read_json(runs[corner] / "boundary.json")
        try:
            for sweep in result["biquad"].values():
                number(sweep["boundary"], f"{runs[corner]}/boundary.json")
                number(sweep["tool"], f"{runs[corner]}/boundary.json")
            number(result["error_pct"], f"{runs[corner]}/boundary.json")
        except (KeyError, TypeError, AttributeError):
            raise DatasheetError(f"{runs[corner] / 'boundary.json'}: no biquad boundaries") from None
        data[corner] = result
    return data


def prediction_section(run, boundary, noise):
    model_runs = run.bench_runs("model")
    sweeps = next(iter(boundary.values()))["biquad"]
    tags = list(sweeps)
    rows = []
    for corner in run.corner_names:
        if corner not in model_runs:
            raise DatasheetError(f"{run.spec('model')}: no run at {corner}")
        path = run.log_of(model_runs[corner])
        log = read_log(path)
        value = {key: log_value(log, key, path) for key in
                 ("fc_mhz", "fc_predicted_mhz", "fc_error_pct", "q", "q_predicted", "q_error_pct")}
        sweeps = boundary[corner]["biquad"]
        if list(sweeps) != tags:
            raise DatasheetError(f"{run.spec('boundary', corner)}: the settings {list(sweeps)} differ from {tags}")
        noise_error = fmt(noise[corner]["model_error_pct"], 3) if corner in noise else ""
        rows.append((corner, f"{value['fc_predicted_mhz']:.2f} / {value['fc_mhz']:.2f}", fmt(value["fc_error_pct"], 3),
                     f"{fmt(value['q_predicted'])} / {fmt(value['q'])}", fmt(value["q_error_pct"], 3),
                     *[f"{fmt(s['tool'])} / {fmt(s['boundary'])}" for s in sweeps.values()],
                     fmt(boundary[corner]["error_pct"], 3), noise_error))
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


CROSSING_KEYS = {"tune": ("vddc", "vddq", "vddc_code", "vddq_code", "fc_error_pct", "q", "power_mw"),
                 "startup": ("ringing_mv", "cm_shift_mv", "latch_mv")}


def crossings_section(run, folders):
    lines = [heading("Crossings"), ""]
    command = ("``signoff sim signoff/crossings.toml tune --samples 0`` and the same for startup")
    if not folders:
        return "\n".join(lines + [
            f"No output of the crossing runs ({command}) was given to the generator, so their figures are not shown "
            f"here.", ""])
    ours = hashlib.sha256(need(run.folder / "netlists" / "gmc_biquad.spice").read_bytes()).hexdigest()
    benches, missed = {}, []
    for folder in folders:
        theirs = hashlib.sha256(need(folder / "netlists" / "gmc_biquad.spice").read_bytes()).hexdigest()
        if theirs != ours:
            return "\n".join(lines + [
                f"The crossing output given ({folder.name}) was simulated on another extraction of the block than "
                f"the signoff run, so its figures are not shown here. The crossing runs ({command}) must be repeated "
                f"on this layout.", ""])
        for bench in CROSSING_KEYS:
            if (folder / "spec" / bench).is_dir():
                benches[bench] = folder / "spec" / bench
        about = {row.get("about", row["name"]): row["name"] for row in reversed(run.rows)}
        for line in read_table(folder / "spec" / "table.md"):
            if line["Status"].startswith("missed"):
                missed.append(f"{about.get(line['Row'], line['Row'])} at {line['Where']} "
                              f"({line['Worst']} {line['Unit']})".replace(" )", ")"))
    absent = [bench for bench in CROSSING_KEYS if bench not in benches]
    if absent:
        raise DatasheetError(f"the crossing output holds no {' or '.join(absent)} bench")

    config = read_toml(run.root / "signoff" / "crossings.toml")
    rows = []
    for corner in config.get("corner", []):
        name, value = corner["name"], {}
        for bench, keys in CROSSING_KEYS.items():
            if not (benches[bench] / name).is_dir():
                raise DatasheetError(f"{benches[bench]}: no run at {name}")
            path = run.log_of(benches[bench] / name)
            log = read_log(path)
            value.update({key: log_value(log, key, path) for key in keys})
        rows.append((name, corner["process"], fmt(corner["temp"]), corner.get("cap", "typ"),
                     f"{value['vddc']:.3f} ({int(value['vddc_code'])})",
                     f"{value['vddq']:.3f} ({int(value['vddq_code'])})", fmt(value["fc_error_pct"]),
                     fmt(value["q"], 5), fmt(value["power_mw"]), fmt(value["ringing_mv"]), fmt(value["cm_shift_mv"]),
                     fmt(value["latch_mv"])))
    if not rows:
        raise DatasheetError("signoff/crossings.toml has no [[corner]]")
    outcome = (f"Rows missed in the crossing runs: {', '.join(missed)}." if missed
               else "Every row of the crossing runs is met.")
    return "\n".join(lines + [
        f"The crossing corners that the ranges of the specification allow were run outside CI ({command}) on the "
        f"same extracted netlist as the signoff run. Their output does not record its commit.", "",
        table(("crossing", "process", "temp, C", "cap", "VDDC, V (code)", "VDDQ, V (code)", "fc error, %", "Q",
               "power, mW", "ringing, mV", "CM shift, mV", "held, mV"), rows), "",
        outcome, ""])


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
        f"and its plots are written by scripts/datasheet.py from that run.", ""])


# PLOTS

def plot_response(run, path, logs):
    """Tuned response at each corner: the noise bench's sweep at the tuned codes, or the hold bench's point at T0.
    Returns the text that goes with the plot."""
    import matplotlib.pyplot as plt

    noise_runs = run.bench_runs("noise")
    figure, axis = plt.subplots(figsize=(6, 4))
    sources, missing = set(), []
    for corner in run.corner_names:
        if corner in noise_runs:
            log_path = run.log_of(noise_runs[corner])
            log = read_log(log_path)
            codes = [int(log_value(log, key, log_path)) for key in ("vddc_code", "vddq_code")]
            frequency, response = read_columns(noise_runs[corner] / "gain.dat")
            source = "noise"
        else:
            found = hold_response(logs[corner])
            if found is None:
                missing.append(corner)
                continue
            codes = [int(logs[corner]["vddc_code"]), int(logs[corner]["vddq_code"])]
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


def hold_response(log):
    """The hold bench's AC response at T0 and the tuned codes, or None where no point lies there. The file is
    checked against the fc and Q that the log prints for it, so a wrong index cannot pass."""
    index, points = hold_points_index(log)
    tuned = (round(log["t0"], 3), int(log["vddc_code"]), int(log["vddq_code"]))
    key = next((k for k, point in index.items() if point == tuned), None)
    if key is None:
        return None
    path = log["folder"] / f"point{key}.dat"
    frequency, response = read_columns(path)
    reading = signed_q(frequency, response)
    fc, q = (reading.fc, reading.q) if reading else (None, None)
    printed = points[tuned]
    if fc is None or abs(fc / 1e6 - printed["fc_mhz"]) > 1e-4 or abs(q - printed["q"]) > 1e-4:
        raise DatasheetError(f"{path}: peak at {fc} Hz with Q {q}, but the log prints {printed['fc_mhz']} MHz and "
                             f"Q {printed['q']} for it")
    return frequency, response


def plot_spread(spread, prediction, bench, step):
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 4))
    for k, (corner, values) in enumerate(spread.items()):
        # one bin for each knob code, centred on it
        vddq = np.array(values["vddq"]) * 1e3
        width = step * 1e3
        edges = np.arange(vddq.min() - width / 2, vddq.max() + width, width)
        left.hist(vddq, bins=edges, alpha=0.7, color=f"C{k}", label=f"{corner}, {len(vddq)} samples")
        sigma = prediction["corners"][corner]["sigma_vddq_mv"]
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
    axis.axhspan(low, high, color="green", alpha=0.06)
    axis.set_xlabel("die temperature, C")
    axis.set_ylabel("Q")
    axis.set_title("Q on the temperature law (bold: within hold_c of T0)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    return figure


def plot_boundary(run, boundary):
    import matplotlib.pyplot as plt

    gen1 = run.prediction.get("design", {}).get("fingers", {}).get("gen1")
    tags = list(next(iter(boundary.values()))["biquad"])
    figure, axes = plt.subplots(1, len(tags), figsize=(6, 4), squeeze=False)
    axes = axes[0]
    for axis, tag in zip(axes, tags):
        for k, (corner, result) in enumerate(boundary.items()):
            sweep = result["biquad"][tag]
            pairs = [(n, v) for n, v in zip(sweep["gen1"], sweep["inverse_q"]) if v is not None]
            axis.plot(*zip(*pairs), "o-", color=f"C{k}", markersize=3, linewidth=1, label=corner)
            axis.plot([sweep["tool"]], [0], "x", color=f"C{k}", markersize=8)
        if gen1 is not None:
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


# MAIN

def generate(build, out, root, config, commit, crossings):
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (the plot extra)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = Run(build, root, config, commit)
    images = {name: out.parent / f"{out.stem}_{name}.png" for name in PLOTS}
    supply_text, hold, step, floor, codes = supplies(run)
    hold_data = hold_logs(run, floor, step)
    boundary = boundary_data(run)
    noise_text, noise = noise_section(run)
    iip3_text = iip3_section(run)
    mismatch_text, spread, bench = mismatch(run)

    # every figure and line is made before anything is written, so a failed run leaves the old datasheet whole
    figures = {}
    try:
        figures["response"], response_text = plot_response(run, images["response"], hold_data)
        figures["spread"] = plot_spread(spread, run.prediction, bench, step) if spread else None
        figures["hold"] = plot_hold(run, hold_data)
        figures["boundary"] = plot_boundary(run, boundary)
        sections = [
            f".. Generated by scripts/datasheet.py from the signoff run of commit {commit} "
            f"({run.folder.relative_to(build.parent)}). Edit the generator, not this file.", "",
            intro(run), pins(run), supply_text, tuning(run, hold, step, floor, codes),
            operating_points(run).replace("{response}", response_text),
            specification(run), mismatch_text.replace("{spread}", images["spread"].name),
            hold_section(run, hold_data).replace("{hold}", images["hold"].name), noise_text, iip3_text,
            prediction_section(run, boundary, noise).replace("{boundary}", images["boundary"].name),
            crossings_section(run, crossings), runs_section(run)]
        written = [out]
        for name, figure in figures.items():
            if figure is None:
                images[name].unlink(missing_ok=True)
                continue
            figure.tight_layout()
            figure.savefig(images[name], dpi=100, metadata={"Software": None})
            written.append(images[name])
    finally:
        for figure in figures.values():
            if figure is not None:
                plt.close(figure)
    out.write_text("\n".join(sections).rstrip() + "\n")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the block's datasheet and its plots from a signoff run.")
    parser.add_argument("--build", default="build", help="the build folder of the run")
    parser.add_argument("--root", help="the tree the run was made from (default: the build folder's parent)")
    parser.add_argument("--config", default="signoff/gmc_biquad.toml")
    parser.add_argument("--commit", help="the commit of the run (default: git rev-parse HEAD of the tree)")
    parser.add_argument("--crossings", action="append", default=[], help="a signoff sim output of the crossings")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    build = Path(args.build).resolve()
    root = Path(args.root).resolve() if args.root else build.parent
    try:
        commit = args.commit or git_commit(root)
        written = generate(build, Path(args.out), root, args.config, commit,
                           [Path(folder).resolve() for folder in args.crossings])
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"datasheet: the run's files hold no {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
