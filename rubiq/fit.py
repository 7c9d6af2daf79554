import json
import math
import numbers
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .corners import CAP_SCALE, Corner
from .kit import open_kit
from .spice import SimulationError, read_columns, run_ngspice, um

STEP = 0.01
SPAN = 1.4
CAP_STEP = 0.05
CAP_ROWS = 8
VDD_GRID = [round(0.75 + 0.025 * i, 4) for i in range(25)]
BIAS_VDD = 1.2
SAMPLES = 30
COPIES = 8  # independent unit inverters a sample in the mismatch sweep over supply
# tables come from eight-finger devices and are divided by eight, so that a finger carries the shared
# diffusion and edge of a finger inside a pair, as in the layout and in the netlists with ng
FINGERS = 8
NOISE_FREQUENCY = 100e6
CAP_FREQUENCY = 10e6
BOLTZMANN = 1.380649e-23
MECHANISMS = {
    "all": {},
    "area": {"dw_mm": 0, "dl_mm": 0},
    "width": {"delvto_mm": 0, "factuo_mm": 0, "dl_mm": 0},
    "length": {"delvto_mm": 0, "factuo_mm": 0, "dw_mm": 0},
}


class FitError(ValueError):
    pass


def grid(step=STEP):
    return np.round(np.arange(0, SPAN + step / 2, step), 4)


def unit_key(wn, wp, length):
    return f"{wn:.3f}/{wp:.3f}/{length:.3f}"


# DEVICE TABLES

def _dc_deck(corner: Corner, units):
    lines = [f"* rubiq fit: unit devices at {corner.name}", *corner.model_lines(),
             "Vg g 0 0", "Vd d 0 0", "Egp gp 0 g 0 -1", "Edp dp 0 d 0 -1"]
    saves = []
    for k, (wn, wp, length) in enumerate(units):
        lines.append(f"XN{k} d g 0 0 sg13_lv_nmos w={um(FINGERS * wn)} l={um(length)} ng={FINGERS}")
        lines.append(f"XP{k} dp gp 0 0 sg13_lv_pmos w={um(FINGERS * wp)} l={um(length)} ng={FINGERS}")
        for kind in ("n", "p"):
            for var in ("ids", "gm", "gds"):
                saves.append(f"@n.x{kind}{k}.nsg13_lv_{kind}mos[{var}]")
    lines += [".control", "save " + " ".join(saves),
              f"dc Vd 0 {SPAN} {STEP} Vg 0 {SPAN} {STEP}",
              "wrdata dc.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def _device_tables(corner, units, folder, kit):
    deck, saves = _dc_deck(corner, units)
    run_ngspice(deck, folder, "dc", kit=kit)
    _, data = read_columns(Path(folder) / "dc.dat", len(saves))
    size = len(grid())
    if data.shape[0] != size * size:
        raise SimulationError(f"{folder}/dc.dat: {data.shape[0]} rows, expected {size * size}")
    tables = {}
    for k, (wn, wp, length) in enumerate(units):
        entry = {}
        for j, (kind, width) in enumerate((("nmos", wn), ("pmos", wp))):
            base = (2 * k + j) * 3
            current = np.abs(data[:, base]).reshape(size, size) / FINGERS
            gm = np.abs(data[:, base + 1]).reshape(size, size) / FINGERS
            gds = np.abs(data[:, base + 2]).reshape(size, size) / FINGERS
            with np.errstate(divide="ignore", invalid="ignore"):
                vgs = grid()[:, None] * np.ones((1, size))
                vth = np.where(gm > 0, vgs - 2 * current / gm, np.nan)
                lam = np.where(current > 0, gds / current, np.nan)
            entry[kind] = {"width": width, "id": current, "gm": gm, "gds": gds,
                           "kp_esat": gm / width, "vth": vth, "lambda": lam}
        tables[unit_key(wn, wp, length)] = entry
    return tables


# DEVICE CAPACITANCES

def _cap_deck(corner, unit, kind, rows):
    """One device copy for each bias and excitation, so that one AC point gives every capacitance."""
    wn, wp, length = unit
    volts = grid(CAP_STEP)
    width, sign = (wn, 1) if kind == "n" else (wp, -1)
    model = f"sg13_lv_{kind}mos"
    lines = [f"* rubiq fit: {model} capacitances at {corner.name}", *corner.model_lines()]
    probes = []
    for i in rows:
        for j, vd in enumerate(volts):
            tag = f"{i}_{j}"
            g, d = sign * volts[i], sign * vd
            size = f"w={um(FINGERS * width)} l={um(length)} ng={FINGERS}"
            lines += [f"VG{tag}a g{tag}a 0 dc {g:.4f} ac 1", f"VD{tag}a d{tag}a 0 dc {d:.4f}",
                      f"X{tag}a d{tag}a g{tag}a 0 0 {model} {size}",
                      f"VG{tag}b g{tag}b 0 dc {g:.4f}", f"VD{tag}b d{tag}b 0 dc {d:.4f} ac 1",
                      f"X{tag}b d{tag}b g{tag}b 0 0 {model} {size}"]
            probes.append((i, j))
    lines += [".control", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
              "wrdata caps.dat " + " ".join(f"imag(i(VG{i}_{j}a)) imag(i(VD{i}_{j}a)) imag(i(VD{i}_{j}b)) imag(i(VG{i}_{j}b))"
                                           for i, j in probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def _cap_tables(corner, units, tables, folder, kit):
    # a few gate rows a run: one deck with every bias grows far faster than its device count
    omega = 2 * math.pi * CAP_FREQUENCY * FINGERS
    size = len(grid(CAP_STEP))
    for wn, wp, length in units:
        for kind, name in (("n", "nmos"), ("p", "pmos")):
            caps = {c: np.zeros((size, size)) for c in ("cgg", "cdg", "cdd", "cgd")}
            for start in range(0, size, CAP_ROWS):
                rows = range(start, min(size, start + CAP_ROWS))
                deck, probes = _cap_deck(corner, (wn, wp, length), kind, rows)
                part = Path(folder) / f"caps_{kind}{start}"
                run_ngspice(deck, part, "caps", kit=kit)
                _, data = read_columns(part / "caps.dat", 4 * len(probes))
                values = data[0]
                for index, (i, j) in enumerate(probes):
                    gate_a, drain_a, drain_b, gate_b = values[4 * index: 4 * index + 4]
                    # source currents flow into the source's + node, so the device takes the opposite
                    caps["cgg"][i, j] = -gate_a / omega
                    caps["cdg"][i, j] = drain_a / omega
                    caps["cdd"][i, j] = -drain_b / omega
                    caps["cgd"][i, j] = gate_b / omega
            tables[unit_key(wn, wp, length)][name].update(caps)


# INVERTER AT ITS TRIP POINT

def _trip_deck(corner, units, trips):
    lines = [f"* rubiq fit: unit inverters at their trip points, {corner.name}", *corner.model_lines()]
    for k, (wn, wp, length) in enumerate(units):
        size = f"l={um(length)} ng={FINGERS}"
        wn, wp = FINGERS * wn, FINGERS * wp
        lines += [
            f"Vdd{k} vdd{k} 0 1.2",
            f"Vi{k} i{k} 0 dc 0.6 ac 1", f"Vo{k} o{k} 0 dc 0.6",
            f"XNa{k} o{k} i{k} 0 0 sg13_lv_nmos w={um(wn)} {size}",
            f"XPa{k} o{k} i{k} vdd{k} vdd{k} sg13_lv_pmos w={um(wp)} {size}",
            f"Vj{k} j{k} 0 dc 0.6", f"Vp{k} p{k} 0 dc 0.6 ac 1",
            f"XNb{k} p{k} j{k} 0 0 sg13_lv_nmos w={um(wn)} {size}",
            f"XPb{k} p{k} j{k} vdd{k} vdd{k} sg13_lv_pmos w={um(wp)} {size}",
            # noiseless sense of the output current for .noise
            f"Vs{k} q{k} 0 dc 0.6", f"Vk{k} k{k} 0 dc 0.6 ac 1",
            f"XNc{k} q{k} k{k} 0 0 sg13_lv_nmos w={um(wn)} {size}",
            f"XPc{k} q{k} k{k} vdd{k} vdd{k} sg13_lv_pmos w={um(wp)} {size}",
            f"H{k} h{k} 0 Vs{k} 1", f"Rh{k} h{k} 0 1g",
        ]
    lines.append(".control")
    omega = 2 * math.pi * CAP_FREQUENCY
    for index, vdd in enumerate(VDD_GRID):
        for k in range(len(units)):
            trip = trips[k][index]
            lines += [f"alter Vdd{k} dc = {vdd}"] + [f"alter {s}{k} dc = {trip:.6f}" for s in ("Vi", "Vo", "Vj", "Vp", "Vs", "Vk")]
        lines.append(f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}")
        for k in range(len(units)):
            lines += [
                f"let gm_inv = -real(i(Vo{k}))", f"let cdg = imag(i(Vo{k})) / {omega}",
                f"let cgg = -imag(i(Vi{k})) / {omega}",
                f"let go_inv = -real(i(Vp{k}))", f"let cdd = -imag(i(Vp{k})) / {omega}",
                f"let cgd = imag(i(Vj{k})) / {omega}",
                f'echo "trip {k} {index} $&gm_inv $&go_inv $&cgg $&cgd $&cdg $&cdd"',
            ]
        for k in range(len(units)):
            lines += [f"noise v(h{k}) Vk{k} lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                      "let density = onoise_spectrum", f'echo "noise {k} {index} $&density"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _parse_echo(log, tag, width):
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 + width and words[0] == tag:
            try:
                rows[int(words[1]), int(words[2])] = [float(w) for w in words[3:]]
            except ValueError:
                raise SimulationError(f"unreadable '{tag}' line: {line}") from None
    return rows


def _trip_tables(corner, units, tables, folder, kit):
    trips = []
    for wn, wp, length in units:
        devices = DeviceTables(tables[unit_key(wn, wp, length)])
        trips.append([devices.trip(vdd) for vdd in VDD_GRID])
    log = run_ngspice(_trip_deck(corner, units, trips), folder, "trip", kit=kit)
    caps = _parse_echo(log, "trip", 6)
    noise = _parse_echo(log, "noise", 1)
    temp = corner.temp + 273.15
    result = {}
    for k, (wn, wp, length) in enumerate(units):
        columns = {name: [] for name in ("gm_inv", "go_inv", "cgg", "cgd", "cdg", "cdd", "noise", "gamma")}
        for index in range(len(VDD_GRID)):
            if (k, index) not in caps or (k, index) not in noise:
                raise SimulationError(f"{folder}/trip.log: no result for unit {k} at VDD {VDD_GRID[index]}")
            values = dict(zip(("gm_inv", "go_inv", "cgg", "cgd", "cdg", "cdd"), (v / FINGERS for v in caps[k, index])))
            for name, value in values.items():
                columns[name].append(value)
            density = noise[k, index][0] / math.sqrt(FINGERS)
            columns["noise"].append(density)
            columns["gamma"].append(density ** 2 / (4 * BOLTZMANN * temp * values["gm_inv"]))
        result[unit_key(wn, wp, length)] = {"vdd": VDD_GRID, "vtrip": trips[k], **columns}
    return result


# MISMATCH

def _mismatch_deck(corner, units, trips, mechanism, samples):
    lines = [f"* rubiq fit: mismatch ({mechanism}) at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}_mismatch", f".lib cornerCAP.lib cap_{corner.cap}",
             f".temp {corner.temp:g}"]
    for name, value in MECHANISMS[mechanism].items():
        lines += [f".param sg13g2_lv_nmos_{name} = {value}", f".param sg13g2_lv_pmos_{name} = {value}"]
    probes = []
    for k, (wn, wp, length) in enumerate(units):
        trip = trips[k][VDD_GRID.index(BIAS_VDD)]
        lines += [f"Vdd{k} vdd{k} 0 {BIAS_VDD}", f"Vi{k} i{k} 0 {trip:.6f}"]
        for scale in (1, 2):
            tag = f"{k}s{scale}"
            lines += [f"Vo{tag} o{tag} 0 {trip:.6f}",
                      f"XN{tag} o{tag} i{k} 0 0 sg13_lv_nmos w={um(scale * wn)} l={um(length)} ng=1",
                      f"XP{tag} o{tag} i{k} vdd{k} vdd{k} sg13_lv_pmos w={um(scale * wp)} l={um(length)} ng=1"]
            probes.append((k, scale, f"i(Vo{tag})", f"@n.xn{tag}.nsg13_lv_nmos[gm]", f"@n.xp{tag}.nsg13_lv_pmos[gm]",
                           f"@n.xn{tag}.nsg13_lv_nmos[ids]"))
    lines.append(".control")
    seeds = " ".join(str(seed) for seed in range(1, samples + 1))
    lines += [f"foreach seed {seeds}", "  setseed $seed", "  mc_source", "  op"]
    for k, scale, current, gm_n, gm_p, ids_n in probes:
        lines += [f"  let out = {current}", f"  let gm = {gm_n} + {gm_p}", f"  let bias = abs({ids_n})",
                  f'  echo "sample $seed {k} {scale} $&out $&gm $&bias"']
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _mismatch(corner, units, trips, folder, kit, samples):
    result = {unit_key(wn, wp, length): {"sizes": [[wn, wp], [2 * wn, 2 * wp]], "mechanisms": {}} for wn, wp, length in units}
    for mechanism in MECHANISMS:
        log = run_ngspice(_mismatch_deck(corner, units, trips, mechanism, samples), folder, f"mismatch_{mechanism}", kit=kit)
        draws = {}
        for line in log.splitlines():
            words = line.split()
            if len(words) == 7 and words[0] == "sample":
                k, scale = int(words[2]), int(words[3])
                draws.setdefault((k, scale), []).append([float(w) for w in words[4:]])
        for k, (wn, wp, length) in enumerate(units):
            entry = result[unit_key(wn, wp, length)]["mechanisms"].setdefault(mechanism, {})
            for scale in (1, 2):
                rows = np.array(draws.get((k, scale), []))
                if rows.shape != (samples, 3):
                    raise SimulationError(f"{folder}: {len(rows)} of {samples} mismatch samples for unit {k} size {scale}")
                out, gm, bias = rows[:, 0], rows[:, 1], rows[:, 2]
                entry[f"size{scale}"] = {
                    "current_sigma": float(np.std(out / np.mean(bias), ddof=1)),
                    "gm_sigma": float(np.std(gm / np.mean(gm), ddof=1)),
                    "offset_sigma": float(np.std(out / np.mean(gm), ddof=1)),
                }
    for key, sweep in _supply_sweep(corner, units, trips, folder, kit, samples).items():
        result[key]["supply"] = sweep
    for wn, wp, length in units:
        entry = result[unit_key(wn, wp, length)]
        found = entry["mechanisms"]
        area = wn * length
        # Pelgrom area term per sqrt(um2), width term times um, length term times um; both sizes averaged
        entry["coefficients"] = {
            "area": float(np.mean([found["area"][f"size{s}"]["current_sigma"] * math.sqrt(s * area) for s in (1, 2)])),
            "width": float(np.mean([found["width"][f"size{s}"]["current_sigma"] * s * wn for s in (1, 2)])),
            "length": float(np.mean([found["length"][f"size{s}"]["current_sigma"] * length for s in (1, 2)])),
        }
    return result


def _supply_deck(corner, units, trips, samples):
    """Unit inverters drawn on their own and moved through every supply of the trip table at the trip point, so
    that each draw is seen at every supply."""
    lines = [f"* rubiq fit: mismatch over supply at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}_mismatch", f".lib cornerCAP.lib cap_{corner.cap}",
             f".temp {corner.temp:g}"]
    for k, (wn, wp, length) in enumerate(units):
        lines += [f"Vdd{k} vdd{k} 0 {VDD_GRID[0]}", f"Vi{k} i{k} 0 {trips[k][0]:.6f}", f"Vo{k} o{k} 0 {trips[k][0]:.6f}"]
        for copy in range(COPIES):
            lines += [f"XN{k}c{copy} o{k} i{k} 0 0 sg13_lv_nmos w={um(wn)} l={um(length)} ng=1",
                      f"XP{k}c{copy} o{k} i{k} vdd{k} vdd{k} sg13_lv_pmos w={um(wp)} l={um(length)} ng=1"]
    seeds = " ".join(str(seed) for seed in range(1, samples + 1))
    lines += [".control", f"foreach seed {seeds}", "  setseed $seed", "  mc_source"]
    for index, vdd in enumerate(VDD_GRID):
        for k in range(len(units)):
            lines += [f"  alter Vdd{k} dc = {vdd}", f"  alter Vi{k} dc = {trips[k][index]:.6f}",
                      f"  alter Vo{k} dc = {trips[k][index]:.6f}"]
        lines.append("  op")
        for k in range(len(units)):
            lines += [f"  let gm{copy} = @n.xn{k}c{copy}.nsg13_lv_nmos[gm] + @n.xp{k}c{copy}.nsg13_lv_pmos[gm]"
                      for copy in range(COPIES)]
            lines.append(f'  echo "supply $seed {k} {index} ' + " ".join(f"$&gm{copy}" for copy in range(COPIES)) + '"')
        # a deck that keeps every operating point slows down with each one it holds
        lines.append("  destroy all")
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _supply_sweep(corner, units, trips, folder, kit, samples):
    """Relative gm sigma of one finger at its trip point at each supply of the trip table, every kit term on."""
    log = run_ngspice(_supply_deck(corner, units, trips, samples), folder, "mismatch_supply", kit=kit)
    draws = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 + COPIES and words[0] == "supply":
            try:
                draws.setdefault((int(words[2]), int(words[3])), []).append([float(w) for w in words[4:]])
            except ValueError:
                raise SimulationError(f"{folder}/mismatch_supply.log: unreadable line: {line}") from None
    result = {}
    for k, unit in enumerate(units):
        sigma = []
        for index in range(len(VDD_GRID)):
            gm = np.array(draws.get((k, index), []))
            if gm.shape != (samples, COPIES):
                raise SimulationError(f"{folder}: {len(gm)} of {samples} supply mismatch samples for unit {k} "
                                      f"at {VDD_GRID[index]} V")
            value = float(np.std(gm / np.mean(gm), ddof=1))
            if not value > 0:
                raise SimulationError(f"{folder}: no gm spread for unit {k} at {VDD_GRID[index]} V ({value})")
            sigma.append(value)
        result[unit_key(*unit)] = {"vdd": VDD_GRID, "draws": samples * COPIES, "gm_sigma": sigma}
    return result


# FIT OF ONE CORNER

def fit_corner(corner: Corner, units, folder, samples=SAMPLES, kit=None):
    kit = kit or open_kit()
    start = time.monotonic()
    folder = Path(folder)
    # one run a unit: a deck with every unit at once grows far faster than the unit count
    tables = {}
    for k, unit in enumerate(units):
        part = _device_tables(corner, [unit], folder / f"unit{k}", kit)
        _cap_tables(corner, [unit], part, folder / f"unit{k}", kit)
        tables.update(part)
    trip = _trip_tables(corner, units, tables, folder, kit)
    trips = [trip[unit_key(*unit)]["vtrip"] for unit in units]
    mismatch = _mismatch(corner, units, trips, folder, kit, samples)
    return {
        "kind": "rubiq-fit",
        "kit": kit.name,
        "corner": {"name": corner.name, "process": corner.process, "temp": corner.temp, "cap": corner.cap,
                   "res": corner.res, "vdd": corner.vdd},
        "units": [{"wn": wn, "wp": wp, "length": length} for wn, wp, length in units],
        "grid": grid().tolist(),
        "cap_grid": grid(CAP_STEP).tolist(),
        "devices": {key: {kind: {name: _compact(value) for name, value in entry.items()} for kind, entry in devices.items()}
                    for key, devices in tables.items()},
        "trip": trip,
        "mismatch": mismatch,
        "samples": samples,
        "seconds": round(time.monotonic() - start, 1),
    }


def _compact(value):
    """Six significant digits, with None where a derived parameter is undefined (no current)."""
    if np.isscalar(value):
        return value
    return [[None if not np.isfinite(x) else float(f"{x:.6g}") for x in row] for row in np.asarray(value)]


def _fit_one(arguments):
    corner, units, folder, samples, out, names = arguments
    result = fit_corner(corner, units, folder, samples)
    written = []
    # corners that share process, temperature and cap setting share one fit under each name
    for name in names:
        result["corner"]["name"] = name
        path = Path(out) / f"{name}.json"
        path.write_text(json.dumps(result, allow_nan=False))
        written.append((path, result["seconds"]))
    return written


def fit_all(corners, units, out, work, samples=SAMPLES, jobs=2, progress=print):
    out, work = Path(out), Path(work)
    out.mkdir(parents=True, exist_ok=True)
    groups = {}
    for corner in corners:
        groups.setdefault(corner.models, []).append(corner)
    tasks = [(group[0], units, work / group[0].name, samples, out, [c.name for c in group]) for group in groups.values()]
    written = []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        for done, items in enumerate(pool.map(_fit_one, tasks), start=1):
            written += items
            path, seconds = items[0]
            progress(f"fit {done} of {len(tasks)} done, {len(tasks) - done} left: {path} ({seconds:.1f} s)")
    return written


# FIT SET

MANIFEST = "fit.json"


def fit_inputs(corners, units, samples, kit_name):
    """What a fit set is made from; two sets of equal inputs are the same fit."""
    return {"kit": kit_name, "samples": samples,
            "units": [{"wn": wn, "wp": wp, "length": length} for wn, wp, length in sorted(units)],
            "corners": {c.name: {"process": c.process, "temp": float(c.temp), "cap": c.cap, "res": c.res,
                                 "vdd": float(c.vdd)} for c in sorted(corners, key=lambda c: c.name)}}


def inputs_key(inputs):
    import hashlib

    return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()


def read_manifest(folder):
    path = Path(folder) / MANIFEST
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: no fit manifest (run rubiq fit)") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: not a readable fit manifest ({error})") from None
    if (not isinstance(data, dict) or data.get("kind") != "rubiq-fit-set" or not isinstance(data.get("inputs"), dict)
            or data.get("key") != inputs_key(data["inputs"])
            or not isinstance(data["inputs"].get("corners"), dict)):
        raise FitError(f"{path}: garbled fit manifest")
    return data


def cached(folder, inputs):
    """True where the folder already holds a whole fit of these inputs."""
    try:
        data = read_manifest(folder)
    except FitError:
        return False
    return data["key"] == inputs_key(inputs) and all((Path(folder) / f"{name}.json").is_file()
                                                      for name in inputs["corners"])


def write_manifest(folder, inputs):
    path = Path(folder) / MANIFEST
    path.write_text(json.dumps({"kind": "rubiq-fit-set", "key": inputs_key(inputs), "inputs": inputs}, indent=1))
    return path


def check_fit_set(folder, corners, kit_name, units=()):
    """Refuse a fit set made with another kit, without one of the corners (or with it at other settings),
    or without one of the units."""
    data = read_manifest(folder)
    made = data["inputs"]
    where = Path(folder) / MANIFEST
    if made.get("kit") != kit_name:
        raise FitError(f"{where}: made with kit {made.get('kit')!r}, not {kit_name!r}")
    wanted = fit_inputs(corners, units, made.get("samples"), kit_name)
    for name, settings in wanted["corners"].items():
        if made["corners"].get(name) != settings:
            raise FitError(f"{where}: made for another corner set (corner {name} "
                           f"{'missing' if name not in made['corners'] else 'at other settings'})")
    have = {(u["wn"], u["wp"], u["length"]) for u in made.get("units", [])}
    lacking = [u for u in wanted["units"] if (u["wn"], u["wp"], u["length"]) not in have]
    if lacking:
        raise FitError(f"{where}: no unit {lacking[0]['wn']:g}/{lacking[0]['wp']:g} um at length "
                       f"{lacking[0]['length']:g} um")
    return data


# READING A FIT

class DeviceTables:
    """Bilinear lookup of one unit length's NMOS and PMOS tables over gate and drain voltage magnitudes."""

    CAPS = ("cgg", "cgd", "cdg", "cdd")

    # currents and conductances run exponentially below threshold, so they are interpolated as logarithms
    LOGARITHMIC = ("id", "gm", "gds")
    FLOOR = 1e-18

    def __init__(self, entry):
        self._trips = {}
        self.arrays = {}
        for kind in ("nmos", "pmos"):
            for name in ("id", "gm", "gds") + self.CAPS:
                if name not in entry[kind]:
                    continue
                table = np.asarray(entry[kind][name], dtype=float)
                self.arrays[kind, name] = np.log(np.maximum(table, self.FLOOR)) if name in self.LOGARITHMIC else table

    def _lookup(self, kind, name, vg, vd):
        value = self._bilinear(kind, name, vg, vd)
        return math.exp(value) if name in self.LOGARITHMIC else value

    def _rows(self, kind, name):
        # nested lists index several times faster than numpy scalars and give the same sums
        rows = self.__dict__.setdefault("_lists", {})
        if (kind, name) not in rows:
            rows[kind, name] = self.arrays[kind, name].tolist()
        return rows[kind, name]

    def _bilinear(self, kind, name, vg, vd):
        table = self._rows(kind, name)
        step = STEP if name in ("id", "gm", "gds") else CAP_STEP
        last = len(table) - 1
        x = min(max(vg, 0.0), SPAN) / step
        y = min(max(vd, 0.0), SPAN) / step
        i, j = min(int(x), last - 1), min(int(y), last - 1)
        u, w = x - i, y - j
        return ((1 - u) * (1 - w) * table[i][j] + u * (1 - w) * table[i + 1][j]
                + (1 - u) * w * table[i][j + 1] + u * w * table[i + 1][j + 1])

    def device(self, kind, vg, vd, names=("id", "gm", "gds")):
        return {name: self._lookup(kind, name, vg, vd) for name in names}

    def inverter(self, vdd, vin, vout):
        """Unit inverter: output current (into the output node), gm and output conductance."""
        n = self.device("nmos", vin, vout)
        p = self.device("pmos", vdd - vin, vdd - vout)
        return {"current": p["id"] - n["id"], "gm": n["gm"] + p["gm"], "go": n["gds"] + p["gds"],
                "id_n": n["id"], "id_p": p["id"]}

    def current(self, vdd, vin, vout):
        """Unit inverter output current alone, as inverter() gives it, for the operating-point solve."""
        return self._lookup("pmos", "id", vdd - vin, vdd - vout) - self._lookup("nmos", "id", vin, vout)

    def capacitances(self, vdd, vin, vout):
        """Unit inverter: gate, gate-drain, drain-gate and drain capacitance, both devices together."""
        n = self.device("nmos", vin, vout, self.CAPS)
        p = self.device("pmos", vdd - vin, vdd - vout, self.CAPS)
        return {name: n[name] + p[name] for name in self.CAPS}

    def trip(self, vdd):
        key = round(vdd, 9)
        if key not in self._trips:
            self._trips[key] = self._trip(vdd)
        return self._trips[key]

    def _trip(self, vdd):
        low, high = 0.0, vdd
        for _ in range(48):
            mid = (low + high) / 2
            if self.current(vdd, mid, mid) > 0:
                low = mid
            else:
                high = mid
        return round((low + high) / 2, 6)


REQUIRED = ("kind", "kit", "corner", "units", "grid", "devices", "trip", "mismatch")


def load_fit(path, corner=None):
    """A fit file; with a corner, refused unless it was made at that corner's process, temperature and cap
    and resistor settings."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: no fit file (run rubiq fit)") from None
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: not a readable fit file ({error})") from None
    if not isinstance(data, dict) or data.get("kind") != "rubiq-fit":
        raise FitError(f"{path}: not a rubiq fit file")
    missing = [key for key in REQUIRED if key not in data]
    if missing:
        raise FitError(f"{path}: fit file lacks {missing}")
    size, caps = len(grid()), len(grid(CAP_STEP))
    if len(data["grid"]) != size:
        raise FitError(f"{path}: fit grid has {len(data['grid'])} points, expected {size}")
    for key, devices in data["devices"].items():
        for kind in ("nmos", "pmos"):
            for name, rows in (("id", size), ("gm", size), ("gds", size), ("cgg", caps), ("cgd", caps), ("cdg", caps), ("cdd", caps)):
                table = devices.get(kind, {}).get(name)
                if not isinstance(table, list) or len(table) != rows or any(len(row) != rows for row in table):
                    raise FitError(f"{path}: table {key}/{kind}/{name} is missing or the wrong shape")
    if corner is not None:
        made = data["corner"]
        wanted = {"process": corner.process, "temp": corner.temp, "cap": corner.cap, "res": corner.res}
        wrong = [f"{key} {made.get(key)!r} (corner {corner.name} has {value!r})" for key, value in wanted.items()
                 if (made.get(key) != value if key != "temp" else not _same_temp(made.get(key), value))]
        if wrong:
            raise FitError(f"{path}: made for another corner: " + ", ".join(wrong))
    return Fit(data, path)


def _number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _same_temp(a, b):
    try:
        return abs(float(a) - float(b)) < 1e-6
    except (TypeError, ValueError):
        return False


class Fit:
    def __init__(self, data, path):
        self.data = data
        self.path = path
        self.corner = data["corner"]["name"]
        self.cap_scale = CAP_SCALE.get(data["corner"].get("cap", "typ"), 1.0)
        self._tables = {key: DeviceTables(entry) for key, entry in data["devices"].items()}

    def _unit(self, wn, wp, length):
        key = unit_key(wn, wp, length)
        if key not in self._tables:
            raise FitError(f"{self.path}: no unit of {wn:g}/{wp:g} um at length {length:g} um was fitted "
                           f"(have {', '.join(sorted(self._tables))})")
        return key

    def tables(self, wn, wp, length):
        return self._tables[self._unit(wn, wp, length)]

    def trip_table(self, wn, wp, length):
        return self.data["trip"][self._unit(wn, wp, length)]

    def mismatch(self, wn, wp, length):
        return self.data["mismatch"][self._unit(wn, wp, length)]

    def at_trip(self, wn, wp, length, vdd):
        entry = self.trip_table(wn, wp, length)
        return {name: float(np.interp(vdd, entry["vdd"], entry[name])) for name in entry if name != "vdd"}

    def transadmittance(self, wn, wp, length, vdd, frequency):
        """Output current of one finger at its trip point per volt of input, inverted as the model signs it:
        gm_inv - j omega cdg, with cdg taken from the trip table at CAP_FREQUENCY."""
        entry = self.trip_table(wn, wp, length)
        where = f"{self.path}: trip table of {unit_key(wn, wp, length)}"
        lacking = [name for name in ("vdd", "gm_inv", "cdg") if name not in entry]
        if lacking:
            raise FitError(f"{where} lacks {', '.join(lacking)}")
        try:
            supplies, gm, cdg = (np.asarray(entry[name], dtype=float) for name in ("vdd", "gm_inv", "cdg"))
        except (TypeError, ValueError):
            raise FitError(f"{where} holds a column that is not a list of numbers") from None
        if supplies.ndim != 1 or len(supplies) < 2 or gm.shape != supplies.shape or cdg.shape != supplies.shape:
            raise FitError(f"{where} has columns of unequal or too short length")
        if not (_number(frequency) and frequency > 0):
            raise FitError(f"frequency {frequency!r} Hz is not a positive number")
        if not (_number(vdd) and supplies[0] <= vdd <= supplies[-1]):
            raise FitError(f"{where}: VDD {vdd!r} V lies outside {supplies[0]:g} to {supplies[-1]:g} V")
        omega = 2 * math.pi * frequency
        return complex(float(np.interp(vdd, supplies, gm)), -omega * float(np.interp(vdd, supplies, cdg)))

    def phase_lag(self, wn, wp, length, vdd, frequency):
        """Lag of the transadmittance behind its low-frequency value, in radians."""
        value = self.transadmittance(wn, wp, length, vdd, frequency)
        return -math.atan2(value.imag, value.real)
