"""Read a cell's hand-written schematic (cells/NAME.spice): ports, devices, sizes, nets.

The layout generator takes its devices and sizes from here, so that LVS compares two
descriptions written apart. Only the kit's thick-oxide MOSFETs are accepted; an unknown
device, a missing size or a size off the grid stops with the file and line.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

DEVICE_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
# SPICE scale factors, to um: a bare number is metres, as ngspice and the LVS readers take it.
_SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
_NUM = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.I)


class SchematicError(ValueError):
    """A schematic that cannot be used; the message names the file and line."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w_um: float
    l_um: float
    ng: int
    line: int

    @property
    def is_pmos(self) -> bool:
        return self.model == "sg13_hv_pmos"

    @property
    def finger_um(self) -> float:
        """Width of one finger: the kit's models take w as the total over ng fingers."""
        return round(self.w_um / self.ng, 6)


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    path: str

    def device(self, name: str) -> Device:
        for dev in self.devices:
            if dev.name == name:
                return dev
        raise SchematicError(f"{self.path}: no device {name} in {self.name}")


def _length(text: str, where: str, key: str, grid_um: float) -> float:
    m = _NUM.match(text.strip())
    if not m or m.group(2).lower() not in _SCALE:
        raise SchematicError(f"{where}: {key}={text} is not a length")
    um = float(m.group(1)) * _SCALE[m.group(2).lower()]
    steps = um / grid_um
    if um <= 0 or abs(steps - round(steps)) > 1e-6:
        raise SchematicError(f"{where}: {key}={text} is off the {grid_um} um grid")
    return round(um, 6)


def _logical_lines(text: str, path: Path):
    """Yield (first line number, joined text) with '+' continuations folded in."""
    current: list[str] = []
    start = 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not current:
                raise SchematicError(f"{path}:{number}: continuation with nothing before it")
            current.append(line.lstrip()[1:])
            continue
        if current:
            yield start, " ".join(current)
        current, start = [line], number
    if current:
        yield start, " ".join(current)


def read(path: str | Path, cell: str | None = None, grid_um: float = 0.005) -> Schematic:
    """Parse one .subckt (the file's only one, or the one named cell)."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: schematic not found")
    subckts: dict[str, Schematic] = {}
    name = None
    ports: tuple[str, ...] = ()
    devices: list[Device] = []
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as exc:
        raise SchematicError(f"{path}: not UTF-8 text: {exc}") from exc
    for number, line in _logical_lines(text, path):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise SchematicError(f"{where}: .subckt inside .subckt {name}")
            if len(words) < 2:
                raise SchematicError(f"{where}: .subckt without a name")
            name, ports, devices = words[1], tuple(words[2:]), []
        elif head == ".ends":
            if name is None:
                raise SchematicError(f"{where}: .ends without .subckt")
            subckts[name] = Schematic(name, ports, tuple(devices), str(path))
            name = None
        elif head.startswith("."):
            continue  # .include, .param and the like concern simulation, not layout
        elif name is None:
            raise SchematicError(f"{where}: element outside a .subckt")
        else:
            dev = _device(words, where, number, grid_um)
            if any(d.name == dev.name for d in devices):
                raise SchematicError(f"{where}: device {dev.name} named twice in {name}")
            devices.append(dev)
    if name is not None:
        raise SchematicError(f"{path}: .subckt {name} has no .ends")
    if not subckts:
        raise SchematicError(f"{path}: no .subckt")
    if cell is None:
        if len(subckts) != 1:
            raise SchematicError(f"{path}: {len(subckts)} subcircuits; name the cell")
        return next(iter(subckts.values()))
    if cell not in subckts:
        raise SchematicError(f"{path}: no .subckt {cell}")
    return subckts[cell]


def _device(words: list[str], where: str, number: int, grid_um: float) -> Device:
    name = words[0]
    if name[0].upper() not in "XM":
        raise SchematicError(f"{where}: element {name} is not a MOSFET (X or M)")
    positional = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(positional) != 5:
        raise SchematicError(f"{where}: {name} needs four nets and a model, got {positional}")
    d, g, s, b, model = positional
    if model not in DEVICE_MODELS:
        raise SchematicError(f"{where}: {name} has unknown device {model}; "
                             f"allowed: {', '.join(DEVICE_MODELS)}")
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"{where}: {name} has no size {key}=")
    ng_text = params.get("ng", "1")
    if not ng_text.isdigit() or int(ng_text) < 1:
        raise SchematicError(f"{where}: {name} ng={ng_text} is not a whole number of fingers")
    if params.get("m", "1") != "1":
        raise SchematicError(f"{where}: {name} m={params['m']}: draw fingers (ng) instead")
    w = _length(params["w"], where, "w", grid_um)
    l_ = _length(params["l"], where, "l", grid_um)
    return Device(name, model, d, g, s, b, w, l_, int(ng_text), number)
