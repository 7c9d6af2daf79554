import math
import os
import shutil
import subprocess
from pathlib import Path

from .kit import KitError, open_kit


class NetlistError(RuntimeError):
    pass


def netlist(schematic_dir, out_dir, cells, kit=None):
    """Netlist each top schematic with xschem, as a subcircuit with its symbol's port order."""
    kit = kit or open_kit()
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError("xschem is not on PATH")
    schematic_dir, out_dir = Path(schematic_dir).resolve(), Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)

    # xschem exits 1 without a netlist where HOME has no .xschem folder
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK_ROOT=str(kit.root.parent), PDK=kit.name,
               XSCHEM_USER_LIBRARY_PATH=str(schematic_dir))

    written = []
    for cell in cells:
        source = schematic_dir / f"{cell}.sch"
        if not source.is_file():
            raise NetlistError(f"no schematic {source}")
        target = out_dir / f"{cell}.spice"
        target.unlink(missing_ok=True)
        result = subprocess.run(
            [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschem / "xschemrc"),
             "--tcl", "set top_is_subckt 1; set undo_type memory",
             "-o", str(out_dir), "-N", target.name, str(source)],
            cwd=schematic_dir, env=env, capture_output=True, text=True, timeout=120)
        text = target.read_text() if target.is_file() else ""
        if result.returncode != 0 or f".subckt {cell} " not in text:
            raise NetlistError(f"xschem gave no netlist for {cell} (exit {result.returncode}): {result.stderr.strip()[-400:]}")
        if "** sch_path:" in text:
            # the machine path in xschem's comments is dropped so netlists compare across clones
            text = "\n".join(line for line in text.splitlines() if not line.startswith(("** sch_path:", "** sym_path:"))) + "\n"
            target.write_text(text)
        written.append(target)
    return written


def read_subckts(path):
    """Subcircuits of a SPICE netlist: ports, and instances as (name, nodes, model, parameters)."""
    path = Path(path)
    try:
        raw = path.read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    lines = []
    for line in raw:
        # ngspice takes " $" as the start of a comment, as Magic writes for floating nets
        stripped = line.split(" $", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{path}: unexpected '{line}'")
            current = words[1]
            subckts[current] = {"ports": [w for w in words[2:] if "=" not in w], "devices": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            nodes = [w for w in words[1:] if "=" not in w]
            parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if len(nodes) < 2:
                raise NetlistError(f"{path}: cannot read the instance '{line}'")
            subckts[current]["devices"].append((words[0], nodes[:-1], nodes[-1], parameters))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current} has no .ends")
    if not subckts:
        raise NetlistError(f"{path}: no subcircuit")
    return subckts


def spice_number(text):
    """A SPICE value such as 1.5u or 95f as a float."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    value = text.strip().lower()
    for suffix in sorted(scale, key=len, reverse=True):
        if value.endswith(suffix):
            try:
                return float(value[: -len(suffix)]) * scale[suffix]
            except ValueError:
                break
    try:
        return float(value)
    except ValueError:
        raise NetlistError(f"'{text}' is not a SPICE number") from None


def base_net(node):
    """The net of a node; extraction with wire resistance names a net's other pieces NET__*."""
    return node.split("__", 1)[0]


def capacitors(path, cell):
    """The C elements of a cell as (net, net, farad), each node taken to its net. A capacitor between
    two pieces of one net couples nothing and is left out."""
    subckts = read_subckts(path)
    if cell not in subckts:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    found = []
    for name, nodes, value, _ in subckts[cell]["devices"]:
        if not name.upper().startswith("C"):
            continue
        if len(nodes) != 2:
            raise NetlistError(f"{path}: capacitor {name} does not have two nodes")
        farad = spice_number(value)
        if not (math.isfinite(farad) and farad >= 0):
            raise NetlistError(f"{path}: capacitor {name} of {value} is not a finite capacitance of 0 F or more")
        a, b = base_net(nodes[0]), base_net(nodes[1])
        if a != b:
            found.append((a, b, farad))
    return found


# COUPLING BALANCE

TWINS = {"inp": "inn", "out1p": "out1n", "out2p": "out2n"}
TWINS.update({b: a for a, b in list(TWINS.items())})
COUPLING_FLOOR = 0.1e-15  # F; below this both twins are listed but not judged


def couplings(path, cell):
    """Total extracted capacitance between each two nets of a cell, keyed by the sorted pair of nets."""
    table = {}
    for a, b, farad in capacitors(path, cell):
        key = tuple(sorted((a, b)))
        table[key] = table.get(key, 0.0) + farad
    if not table:
        raise NetlistError(f"{path}: {cell} holds no capacitor")
    return table


def twin(pair):
    """The coupling that mirrors a pair of nets, with the p and n halves of every node swapped."""
    return tuple(sorted(TWINS.get(net, net) for net in pair))


def coupling_balance(table, floor=COUPLING_FLOOR):
    """Each coupling beside its twin: rows of (pair, twin pair, farad, twin farad, percent apart, judged),
    with percent apart taken against the larger of the two. A coupling that is its own twin is left out."""
    rows, seen = [], set()
    for pair in sorted(set(table) | {twin(p) for p in table}):
        other = twin(pair)
        if other == pair or pair in seen:
            continue
        seen.update((pair, other))
        c, d = table.get(pair, 0.0), table.get(other, 0.0)
        larger = max(c, d)
        rows.append((pair, other, c, d, 100 * abs(c - d) / larger if larger > 0 else 0.0, larger >= floor))
    return rows


def worst_balance(rows):
    """The judged row whose twins lie furthest apart."""
    judged = [row for row in rows if row[5]]
    if not judged:
        raise NetlistError("no coupling is large enough to judge")
    return max(judged, key=lambda row: row[4])


def wiring_capacitance(path, cell):
    """Total extracted capacitance on each net of a cell, in farad, from its C elements."""
    totals = {}
    for a, b, farad in capacitors(path, cell):
        for node in (a, b):
            totals[node] = totals.get(node, 0.0) + farad
    if not totals:
        raise NetlistError(f"{path}: {cell} holds no capacitor")
    return totals
