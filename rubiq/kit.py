import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = ("ihp-sg13g2",)
GRID_UM = 0.005


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def klayout(self):
        return self.root / "libs.tech" / "klayout"

    @property
    def xschem(self):
        return self.root / "libs.tech" / "xschem"

    @property
    def ngspice(self):
        return self.root / "libs.tech" / "ngspice"

    def layers(self):
        return read_layer_map(self.klayout / "tech" / "sg13g2.lyp")


def open_kit(name="ihp-sg13g2", pdk_root=None):
    if name not in KITS:
        raise KitError(f"kit {name!r} is not supported (known: {', '.join(KITS)})")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name!r} is not installed under {pdk_root}")
    return Kit(name, root)


def read_layer_map(path):
    """Layer name (e.g. 'Metal1.pin') to (layer, datatype), from KLayout layer properties."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's layer map: {error}") from None
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", block)
        if name and source:
            layers[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    if "Activ.drawing" not in layers:
        raise KitError(f"{path} holds no layer map")
    return layers


def on_grid(value_um):
    steps = value_um / GRID_UM
    return abs(steps - round(steps)) < 1e-6
