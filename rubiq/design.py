import os
import tomllib
from pathlib import Path

from .biquad import PAIRS, Biquad
from .primitives import InvPair, MimPair, SizeError

KINDS = {"inv_pair": InvPair, "mim_pair": MimPair}


class DesignError(ValueError):
    pass


def read_toml(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{path}: no such file") from None
    except OSError as error:
        raise DesignError(f"{path}: cannot be read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None


def load_primitives(path):
    """Cell name to primitive, from a sizes file whose tables are named by primitive kind."""
    table = read_toml(path)
    primitives = {}
    for name, values in table.items():
        kind = KINDS.get(name)
        if kind is None or not isinstance(values, dict):
            raise DesignError(f"{path}: [{name}] is not a primitive (known: {', '.join(KINDS)})")
        try:
            if kind is MimPair:
                unknown = set(values) - {"cf"}
                if unknown or "cf" not in values:
                    raise DesignError(f"{path}: [{name}] needs exactly the key cf")
                primitives[name] = MimPair.for_capacitance(values["cf"])
            else:
                unknown = set(values) - {"fingers", "wn", "wp", "length"}
                if unknown:
                    raise DesignError(f"{path}: [{name}] has unknown keys {sorted(unknown)}")
                if "fingers" not in values:
                    raise DesignError(f"{path}: [{name}] has no finger count")
                primitives[name] = InvPair(**values)
        except SizeError as error:
            raise DesignError(f"{path}: [{name}] {error}") from None
    if not primitives:
        raise DesignError(f"{path}: no primitive is listed")
    return primitives


BIQUAD_KEYS = {"wn", "wp", "length_core", "length_control", "cf", "fingers"}
OPTIONAL_KEYS = {"hold", "target"}  # the knob temperature law (rubiq.hold) and the target (read_target)


def load_biquad(path):
    table = read_toml(path).get("gmc_biquad")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: no [gmc_biquad] table")
    missing = sorted(BIQUAD_KEYS - set(table))
    unknown = sorted(set(table) - BIQUAD_KEYS - OPTIONAL_KEYS)
    if missing or unknown:
        raise DesignError(f"{path}: [gmc_biquad] " + "; ".join(
            part for part in (missing and f"missing {missing}", unknown and f"unknown {unknown}") if part))
    fingers = table["fingers"]
    if not isinstance(fingers, dict):
        raise DesignError(f"{path}: [gmc_biquad.fingers] is not a table")
    missing = sorted(set(PAIRS) - set(fingers))
    unknown = sorted(set(fingers) - set(PAIRS))
    if missing:
        raise DesignError(f"{path}: [gmc_biquad.fingers] has no count for {missing}")
    if unknown:
        raise DesignError(f"{path}: [gmc_biquad.fingers] has unknown pairs {unknown}")
    try:
        return Biquad(dict(fingers), table["wn"], table["wp"], table["length_core"], table["length_control"], table["cf"])
    except SizeError as error:
        raise DesignError(f"{path}: [gmc_biquad] {error}") from None


def read_target(path):
    """The centre frequency and Q that the design was sized for, from its [gmc_biquad.target] table."""
    import math

    table = read_toml(path).get("gmc_biquad", {}).get("target")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: no [gmc_biquad.target] table with fc and q")
    try:
        fc, q = float(table["fc"]), float(table["q"])
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: [gmc_biquad.target] cannot be read ({error})") from None
    if not (math.isfinite(fc) and fc > 0 and math.isfinite(q) and q > 0):
        raise DesignError(f"{path}: [gmc_biquad.target] fc {fc:g} and q {q:g} must be positive numbers")
    return fc, q


def writable(path, folder=False):
    """Refuse an output that cannot be written before any work starts. A file output must not be an existing
    folder and a folder output not an existing file; the folder that takes the output is made here."""
    path = Path(path)
    if folder and path.exists() and not path.is_dir():
        raise DesignError(f"{path}: is a file, not an output folder")
    if not folder and path.is_dir():
        raise DesignError(f"{path}: is a folder, not an output file")
    place = path if folder else path.parent
    try:
        place.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise DesignError(f"{path}: the output folder cannot be made ({error.strerror})") from None
    if not os.access(place, os.W_OK) or (path.exists() and not os.access(path, os.W_OK)):
        raise DesignError(f"{path}: cannot be written")
