"""Reading and checking the design files under design/."""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class RowsaError(Exception):
    """A fault in the input that stops a command before it writes anything."""


class DesignError(RowsaError):
    """A fault in a design file, at a dotted key or, with key None, in the file as a whole."""

    def __init__(self, path, key, message):
        super().__init__(f"{path}: {key}: {message}" if key else f"{path}: {message}")
        self.path = path
        self.key = key


KITS = ("sky130A",)
PIXEL_DEVICES = ("nv", "nh1", "nh2", "nsf", "nsel", "nk")

# the pixel's ports in their order, for the netlist, the layout labels and the benches
PIXEL_PORTS = ("NODE", "WEST", "NORTH", "SEL", "OUT", "VGV", "VGH", "VKEEP", "AVDD", "AGND", "BASE")

# every key a pixel design file may hold; a nested dict is a table
PIXEL_KEYS = {
    "kit": None,
    "supply": {"avdd": None},
    "bias": {"vgv": None, "vgh_r1": None, "vgh_r0p1": None, "keeper_na": None},
    "device": {name: {"w": None, "l": None} for name in PIXEL_DEVICES},
    "capacitor": {"w": None, "l": None},
    "detector": {"emitters": None},
}

# thick-oxide nfet limits of the kit, um
NFET_MIN_W = 0.42
NFET_MIN_L = 0.5
NFET_MAX_W = 100.0
NFET_MAX_L = 20.0
GRID_UM = 0.005

# second MIM (cap_mim_m3_2) plate limits, um; a width and length of 0 leave it out
MIM_MIN = 2.0
MIM_MAX = 20.0
# keeper current, nA
KEEPER_MAX_NA = 1000.0


@dataclass(frozen=True)
class Device:
    name: str
    w: float
    l: float


@dataclass(frozen=True)
class Capacitor:
    w: float
    l: float

    @property
    def drawn(self):
        return self.w > 0


@dataclass(frozen=True)
class Pixel:
    path: str
    kit: str
    avdd: float
    vgv: float
    vgh_r1: float
    vgh_r0p1: float
    keeper_na: float
    devices: dict
    capacitor: Capacitor
    emitters: int

    def device(self, name):
        return self.devices[name]


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def _key_at(text, line):
    """Dotted key written on a line of a TOML file, or None where none can be read."""
    table = ""
    key = None
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.split("#", 1)[0].strip()
        header = re.match(r"^\[+\s*([\w.\-]+)\s*\]+$", stripped)
        if header:
            table = header.group(1)
        if number == line:
            name = re.match(r"^([\w.\-]+)\s*=", stripped)
            if name:
                key = f"{table}.{name.group(1)}" if table else name.group(1)
            elif header:
                key = table
            break
    return key


def _load(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise DesignError(path, None, "no such file") from None
    try:
        return tomllib.loads(data.decode("utf-8"))
    except UnicodeDecodeError:
        raise DesignError(path, None, "not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        line = re.search(r"line (\d+)", str(error))
        key = _key_at(data.decode("utf-8"), int(line.group(1))) if line else None
        raise DesignError(path, key, f"not valid TOML ({error})") from None


def _check_keys(table, known, path, prefix=""):
    """Refuse a key the tool does not read, so a misspelt size is never silently dropped."""
    for key, value in table.items():
        dotted = f"{prefix}{key}"
        if key not in known:
            raise DesignError(path, dotted, "unknown key")
        if isinstance(known[key], dict):
            if not isinstance(value, dict):
                raise DesignError(path, dotted, f"expected a table, got {value!r}")
            _check_keys(value, known[key], path, f"{dotted}.")


def _get(table, path, key):
    node = table
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise DesignError(path, key, "missing")
        node = node[part]
    return node


def _number(table, path, key, low, high):
    value = _get(table, path, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(path, key, f"expected a number, got {value!r}")
    if not low <= value <= high:
        raise DesignError(path, key, f"{value} is outside {low} to {high}")
    return float(value)


def _on_grid(path, key, value):
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise DesignError(path, key, f"{value} um is off the {GRID_UM} um grid")
    return value


def check_kit(path, kit):
    if not isinstance(kit, str) or kit not in KITS:
        raise DesignError(path, "kit", f"{kit!r} is not a kit this tool draws for (known: {', '.join(KITS)})")
    if not (pdk_root() / kit).is_dir():
        raise DesignError(path, "kit", f"{kit} is not installed under {pdk_root()}")
    return kit


def load_pixel(path="design/pixel.toml"):
    path = str(path)
    table = _load(path)
    _check_keys(table, PIXEL_KEYS, path)
    kit = check_kit(path, _get(table, path, "kit"))
    avdd = _number(table, path, "supply.avdd", 1.0, 5.5)
    vgv = _number(table, path, "bias.vgv", 0.0, avdd)
    vgh_r1 = _number(table, path, "bias.vgh_r1", 0.0, avdd)
    vgh_r0p1 = _number(table, path, "bias.vgh_r0p1", 0.0, avdd)
    keeper_na = _number(table, path, "bias.keeper_na", 0.0, KEEPER_MAX_NA)

    devices = {}
    for name in PIXEL_DEVICES:
        w = _on_grid(path, f"device.{name}.w", _number(table, path, f"device.{name}.w", NFET_MIN_W, NFET_MAX_W))
        l = _on_grid(path, f"device.{name}.l", _number(table, path, f"device.{name}.l", NFET_MIN_L, NFET_MAX_L))
        devices[name] = Device(name, w, l)

    sides = []
    for side in ("w", "l"):
        key = f"capacitor.{side}"
        value = _number(table, path, key, 0.0, MIM_MAX)
        if value and value < MIM_MIN:
            raise DesignError(path, key, f"{value} um is under the {MIM_MIN} um plate (0 leaves the capacitor out)")
        sides.append(_on_grid(path, key, value))
    if (sides[0] == 0) != (sides[1] == 0):
        raise DesignError(path, "capacitor", "w and l must both be 0 or both be plates")
    capacitor = Capacitor(*sides)

    emitters = _get(table, path, "detector.emitters")
    if isinstance(emitters, bool) or not isinstance(emitters, int) or not 1 <= emitters <= 16:
        raise DesignError(path, "detector.emitters", f"expected a whole number from 1 to 16, got {emitters!r}")

    return Pixel(path, kit, avdd, vgv, vgh_r1, vgh_r0p1, keeper_na, devices, capacitor, emitters)
