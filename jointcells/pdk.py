"""Kit facts the generators need: layers, grid and a few layout rules."""

import functools
import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
GRID_NM = 5
FINGER_GRID_NM = 10
DBU_UM = 0.001


class KitError(ValueError):
    """A kit that is not installed, or a kit fact that cannot be read."""


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    layers: dict = field(repr=False)
    rules_um: dict = field(repr=False)
    device_text: dict = field(repr=False)
    grid_nm: int = GRID_NM
    dbu_um: float = DBU_UM

    @property
    def klayout_dir(self):
        return self.root / "libs.tech" / "klayout"

    def layer(self, name):
        """Layer and datatype of 'Metal1' (drawing) or 'Metal1.pin'."""
        key = name if "." in name else name + ".drawing"
        if key not in self.layers:
            raise KitError(f"layer {name!r} is not in the {self.name} layer table")
        return self.layers[key]

    def rule_um(self, name):
        """A layout rule in um, by its name in the layout rules ('M1.b' or 'M1_b')."""
        dotted = name.replace("_", ".", 1) if "." not in name else name
        key = dotted.replace(".", "_", 1)
        if key in self.rules_um:
            return self.rules_um[key]
        raise KitError(f"rule {dotted} is not known for {self.name}")

    def rule_nm(self, name):
        return self.snap_up(self.rule_um(name))

    def device_limits(self, device):
        """Size limits in um that the PCell code keeps as text such as '0.50u', by name ('minW')."""
        limits = {}
        for key, text in self.device_text.items():
            if not (key.startswith(device + "_min") or key.startswith(device + "_max")):
                continue
            scale = {"u": 1.0, "m": 1000.0, "n": 0.001}.get(text[-1:])
            try:
                limits[key[len(device) + 1:]] = float(text[:-1]) * scale if scale else float(text)
            except ValueError:
                continue
        if not limits:
            raise KitError(f"the kit gives no size limits for {device}")
        return limits

    def snap(self, um, grid_nm=None):
        """Length in um to the nearest grid point, in nm."""
        grid = grid_nm or self.grid_nm
        return int(round(um * 1000.0 / grid)) * grid

    def snap_up(self, um, grid_nm=None):
        grid = grid_nm or self.grid_nm
        steps = um * 1000.0 / grid
        whole = int(round(steps))
        if abs(steps - whole) > 1e-6:
            whole = int(steps) + 1
        return whole * grid


def _read_layers(lyp):
    text = lyp.read_text()
    layers = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)[^<]*</source>", text):
        number, datatype = source.split("/")
        layers[name.strip()] = (int(number), int(datatype))
    return layers


def _read_rules(tech_json):
    params = json.loads(tech_json.read_text())["techParams"]
    rules = {key: float(value) for key, value in params.items()
             if re.fullmatch(r"[A-Za-z0-9]+_[A-Za-z0-9_]+", key) and isinstance(value, (int, float))}
    text = {key: value.strip() for key, value in params.items() if isinstance(value, str)}
    return rules, text


@functools.lru_cache(maxsize=None)
def load_kit(name=KIT_NAME):
    if name != KIT_NAME:
        raise KitError(f"kit {name!r} is not supported; jointcells draws for {KIT_NAME} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(pdk_root) / name
    lyp = root / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    tech_json = root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    for path in (lyp, tech_json):
        if not path.is_file():
            raise KitError(f"{path} is missing, so the {name} kit is not installed where PDK_ROOT says")
    layers = _read_layers(lyp)
    if "Metal1.drawing" not in layers or "Metal1.pin" not in layers:
        raise KitError(f"{lyp} has no Metal1 layers; the layer table could not be read")
    rules, device_text = _read_rules(tech_json)
    if "M1_a" not in rules or "Cnt_a" not in rules:
        raise KitError(f"{tech_json} has no layout rules; it could not be read")
    return Kit(name=name, root=root, layers=layers, rules_um=rules, device_text=device_text)
