import csv
import io
import json
import re
import shutil
import tomllib
from pathlib import Path

from rubiq.cli import main

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "datasheet"
RUN = Path("build/signoff/gmc_biquad")
REPORT = RUN / "report.json"
VALUES = RUN / "spec" / "values.csv"
PREDICTION = Path("build/rubiq/prediction.json")
DESIGN = Path("design/gmc_biquad.toml")
NETLIST = Path("build/netlist/gmc_biquad.spice")
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot"]


CASES = ROOT / "tests" / "cases"


def copy_tree(folder):
    """The fixture, with the stand-in power-up waveforms in each startup run: the fixture keeps no waveform."""
    shutil.copytree(FIXTURE, folder / "tree")
    for corner in CORNERS:
        shutil.copy(CASES / "powerup_waves.dat", folder / "tree" / RUN / "spec" / "startup" / corner / "powerup.dat")
    return folder / "tree"


def generate(tree, *extra, out=None):
    """Exit code and output of rubiq datasheet on a tree, run in this process."""
    if out is None:
        out = tree / "doc" / "datasheet.rst"
        out.parent.mkdir(exist_ok=True)
    code = main(["datasheet", "--build", str(tree / "build"), "--commit", "c31138d", "--out", str(out), *extra])
    return code, out


def snapshot(folder):
    return {path: path.read_bytes() for path in sorted(Path(folder).rglob("*")) if path.is_file()}


# RUN FILES

def read_json(tree, path):
    return json.loads((tree / path).read_text())


def write_json(tree, path, data):
    (tree / path).write_text(json.dumps(data, indent=1))


def rows(tree):
    """The [[spec]] rows of the tree's signoff configuration, by name."""
    found = {}
    for name in ("signoff/gmc_biquad.limits.toml", "signoff/gmc_biquad.toml"):
        for row in tomllib.loads((tree / name).read_text()).get("spec", []):
            found[row["name"]] = row
    return found


def read_values(tree):
    with (tree / VALUES).open(newline="") as handle:
        return list(csv.DictReader(handle))


def write_values(tree, lines):
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, ["row", "where", "value", "unit", "netlist"], lineterminator="\r\n")
    writer.writeheader()
    writer.writerows(lines)
    (tree / VALUES).write_text(buffer.getvalue())


def values_of(tree, row):
    return {line["where"]: float(line["value"]) for line in read_values(tree) if line["row"] == row}


def log_values(path):
    return {words[0]: words[2] for words in (line.split() for line in Path(path).read_text().splitlines())
            if len(words) == 3 and words[1] == "="}


def limits(row):
    return ", ".join(f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row)


def margin(row, value):
    sides = [value - row["min"]] if "min" in row else []
    return min(sides + ([row["max"] - value] if "max" in row else []))


def set_values(tree, name, changes):
    """New values of one row at some places, with the report's figure, status and text made as signoff makes them."""
    row = rows(tree)[name]
    lines = read_values(tree)
    for line in lines:
        if line["row"] == name and line["where"] in changes:
            line["value"] = repr(float(changes.pop(line["where"])))
    assert not changes, f"no {name} at {sorted(changes)}"
    write_values(tree, lines)

    entries = [(float(line["value"]), line["where"]) for line in lines if line["row"] == name]
    value, where = min(entries, key=lambda entry: margin(row, entry[0]))
    numbers = [number for number, _ in entries]
    outside = sum(margin(row, number) < 0 for number in numbers)
    text = f"{value:.7g} {row.get('unit', '')}".strip() + f" ({limits(row)}) at {where}"
    if len(numbers) > 1:
        text += f"; {len(numbers)} values from {min(numbers):.5g} to {max(numbers):.5g}"
        text += f", {outside} outside" if outside else ""
    status = "met" if margin(row, value) >= 0 else "missed"

    report = read_json(tree, REPORT)
    report["figures"][f"spec.{name}"] = value
    check = report["checks"]["spec"]
    if row.get("stretch"):
        check["notes"] = [f"stretch row {name}, {status}: {text}" if note.startswith(f"stretch row {name},") else note
                          for note in check["notes"]]
    else:
        for item in check["items"]:
            if item["name"] == name:
                item["status"], item["text"] = ("pass" if status == "met" else "fail"), text
    write_json(tree, REPORT, report)


def unmeasure_row(tree, name, reason):
    """One row as signoff reports it when a run of its bench gave no value."""
    write_values(tree, [line for line in read_values(tree) if line["row"] != name])
    report = read_json(tree, REPORT)
    check = report["checks"]["spec"]
    report["figures"].pop(f"spec.{name}", None)
    if rows(tree)[name].get("stretch"):
        check["notes"] = [f"stretch row {name}, not measured: {reason}" if note.startswith(f"stretch row {name},")
                          else note for note in check["notes"]]
    else:
        for item in check["items"]:
            if item["name"] == name:
                item["status"], item["text"] = "fail", reason
    write_json(tree, REPORT, report)


def unmeasure(tree, bench, reason):
    """The run as signoff reports it had every run of one bench failed, with the bench's folder gone."""
    for name, row in rows(tree).items():
        if row["figure"].split(".")[0] == bench:
            unmeasure_row(tree, name, reason)
    shutil.rmtree(tree / RUN / "spec" / bench)


def edit_row(tree, name, change):
    """The [[spec]] row of a name in the tree's limits file, changed as text."""
    path = tree / "signoff" / "gmc_biquad.limits.toml"
    blocks = path.read_text().split("\n[[spec]]\n")
    found = [k for k, block in enumerate(blocks) if block.startswith(f'name = "{name}"\n')]
    assert len(found) == 1, f"no row {name}"
    blocks[found[0]] = change(blocks[found[0]])
    path.write_text("\n[[spec]]\n".join(blocks))


def bind(tree, name):
    """A stretch row made binding, with its note turned into an item of the report."""
    edit_row(tree, name, lambda block: block.replace("stretch = true\n", ""))
    report = read_json(tree, REPORT)
    check = report["checks"]["spec"]
    check["notes"] = [note for note in check["notes"] if not note.startswith(f"stretch row {name},")]
    check["items"].append({"name": name, "status": "pass", "text": ""})
    write_json(tree, REPORT, report)
    set_values(tree, name, {})


# DATASHEET TEXT

def section(text, title):
    match = re.search(rf"^{re.escape(title)}\n[-^=]+\n(.*?)(?=^\S[^\n]*\n[-^=]+\n|\Z)", text, re.MULTILINE | re.DOTALL)
    assert match, f"no section {title}"
    return match.group(1)


def rst_table(text, which=0):
    """One simple table of a section, as one dict a line, cut at the columns of its rule."""
    lines = text.splitlines()
    rules = [k for k, line in enumerate(lines) if re.fullmatch(r"=+( +=+)*", line)]
    start = rules[3 * which]
    starts = [match.start() for match in re.finditer(r"=+", lines[start])]
    ends = starts[1:] + [None]

    def cells(line):
        return [line[a:b].strip() for a, b in zip(starts, ends)]

    head = cells(lines[start + 1])
    return [dict(zip(head, cells(line))) for line in lines[start + 3:rules[3 * which + 2]]]
