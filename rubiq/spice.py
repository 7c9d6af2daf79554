import os
import re
import shutil
import subprocess
from pathlib import Path

from .kit import open_kit
from .primitives import InvPair


class SimulationError(RuntimeError):
    pass


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def pair_subckt(name, pair: InvPair):
    """The inverter pair as xschem netlists it, for test circuits built outside xschem."""
    common = f"l={um(pair.length)} ng={pair.fingers} m=1"
    wn, wp = um(pair.fingers * pair.wn), um(pair.fingers * pair.wp)
    return "\n".join([
        f".subckt {name} ina inb outa outb vdd vss",
        f"XMPA outa ina vdd vdd sg13_lv_pmos w={wp} {common}",
        f"XMNA outa ina vss vss sg13_lv_nmos w={wn} {common}",
        f"XMPB outb inb vdd vdd sg13_lv_pmos w={wp} {common}",
        f"XMNB outb inb vss vss sg13_lv_nmos w={wn} {common}",
        ".ends",
    ])


def run_ngspice(deck_text, folder, name="deck", timeout=600, kit=None, may_fail=()):
    """Run one deck in its own folder with the kit's .spiceinit and one thread; return the log text.

    may_fail names measures that a search expects to fail at some of its points, as signoff's may_fail does.
    """
    kit = kit or open_kit()
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice built with OpenMP starts two threads a run unless told, which stalls runs that share two cores
    init = (kit.ngspice / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.name, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    expected = [re.compile(rf"^error: measure\s+{re.escape(measure)}\s", re.I) for measure in may_fail]
    errors = [line for line in log.splitlines() if (line.lower().startswith("error") or "fatal" in line.lower())
              and not any(pattern.match(line) for pattern in expected)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{deck}: ngspice failed (exit {result.returncode}): {' | '.join(errors[:3])}")
    return log


def cpu_seconds():
    """User and system CPU of this process and of the simulations it waited for."""
    import resource

    return sum(getattr(resource.getrusage(who), part) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for part in ("ru_utime", "ru_stime"))


def read_columns(path, columns):
    """Columns of an ngspice wrdata file; the scale column repeats before each vector and is dropped."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no data written")
    if path.stat().st_size == 0:
        raise SimulationError(f"{path}: empty, expected {2 * columns} columns")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable data ({error})") from None
    if data.shape[1] != 2 * columns or data.shape[0] == 0:
        raise SimulationError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return data[:, 0], data[:, 1::2]


def biquad_netlist(design, name="gmc_biquad", fingers=None):
    """The biquad as xschem netlists it, with optional finger counts swapped in for some roles."""
    return topology_netlist(design, name, fingers)


def topology_netlist(design, name, fingers=None):
    """A block of any topology as xschem netlists the biquad: one cell a pair role and one for every capacitor,
    with optional finger counts swapped in by finger key."""
    topology = design.topology
    fingers = {**design.fingers, **(fingers or {})}
    blocks = []
    cells = {}
    for pair in topology.pairs:
        unit = design.pairs[pair.role]
        cell = f"{name}_{pair.role}"
        cells[pair.role] = cell
        blocks.append(pair_subckt(cell, InvPair(fingers[pair.fingers_key], unit.wn, unit.wp, unit.length)))
    side = um(design.cap.side)
    blocks.append("\n".join([f".subckt {name}_cf a b", f"XC1 a b cap_cmim w={side} l={side} m=1",
                             f"XC2 b a cap_cmim w={side} l={side} m=1", ".ends"]))
    ports = [topology.nets[base] + half for base in (*topology.inputs, *topology.nodes) for half in "pn"]
    top = [f".subckt {name} {' '.join(ports)} vddc vddq vss", *topology_instances(design, name), ".ends"]
    return "\n".join(blocks + ["\n".join(top)]) + "\n"


def topology_instances(design, name, prefix="", reads=None):
    """Instance lines of a block's pairs and capacitors, every net named with prefix; reads gives some roles
    another input net base, to break a loop."""
    topology = design.topology
    lines = []
    for pair in topology.pairs:
        ina, inb, outa, outb = topology.nets_of(pair)
        if pair.role in (reads or {}):
            base = topology.nets[pair.reads]
            ina, inb = (reads[pair.role] + ina[len(base):], reads[pair.role] + inb[len(base):])
        else:
            ina, inb = prefix + ina, prefix + inb
        lines.append(f"x{prefix}{pair.role} {ina} {inb} {prefix}{outa} {prefix}{outb} {pair.supply} vss "
                     f"{name}_{pair.role}")
    for cap, (a, b) in topology.cap_nets().items():
        lines.append(f"x{prefix}{cap} {prefix}{a} {prefix}{b} {name}_cf")
    return lines
