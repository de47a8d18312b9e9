"""Load spec/char.toml: thresholds, table indices, step rules, the flip-flop method and each
cell's logic (a flip-flop's with its own table indices, and its bits: one for zt_tgff_1,
four for zt_mbff4_1; a tie cell's constant outputs, with no input and no drive)."""

from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import logic

PIN = re.compile(r"[A-Z][A-Z0-9_]*")
STATE = re.compile(r"IQ([0-9]*)")  # a bit's state variable; its complement is IQN and the digits
FUNCTION = re.compile(r"[A-Z0-9_!&|^() ]+")
CONSTANTS = ("0", "1")  # a tie cell's output functions, as Liberty writes them


class SettingsError(ValueError):
    """A missing, garbled or out-of-range key of spec/char.toml, named with its key."""


@dataclass(frozen=True)
class Bit:
    """One bit of a flip-flop: Liberty ff (state, IQN...) { next_state : data; }, and the
    output pin whose function is the state."""
    data: str     # next_state
    out: str      # the output pin, function = state
    state: str    # IQ, or IQ0 to IQ3 for a bank's bits

    @property
    def state_n(self) -> str:
        return "IQN" + STATE.fullmatch(self.state)[1]


@dataclass(frozen=True)
class FlopSpec:
    """Positive-edge flip-flops on one clock: one Liberty ff group per bit, each output
    following its bit's state, and the cell's own table indices (chosen from [tables])."""
    clock: str                               # clocked_on: the state is taken as this pin rises
    bits: tuple[Bit, ...]                    # one per ff group, in the order of the settings
    clk_q_slew_ns: tuple[float, ...]         # CLK->Q tables: clock slew ...
    clk_q_load_pf: tuple[float, ...]         # ... by load (drive 1; times the cell's drive)
    constraint_slew_ns: tuple[float, ...]    # setup and hold: data slew, and clock slew
    constraint_load_pf: float                # the load on each Q while setup and hold are searched

    @property
    def data(self) -> str:
        """The data pin of a one-bit flip-flop (zt_tgff_1)."""
        if len(self.bits) != 1:
            raise ValueError(f"a flip-flop of {len(self.bits)} bits has no one data pin")
        return self.bits[0].data


@dataclass(frozen=True)
class FlopMethod:
    """[flop]: how setup and hold are searched and how flip-flop runs are stepped."""
    pushout_share: float   # Clk-Q may grow by this share of nominal and still count as stored
    bracket_ps: float      # bisection stops at this bracket ...
    max_steps: int         # ... which it must reach in at most this many steps
    reltol: float          # ngspice's truncation-error control for flip-flop runs
    trtol: float
    capture_reltol: float  # the same for setup and hold captures: reltol or tighter
    step_share: float      # largest step: this share of the run's longest ramp, ...
    step_min_ps: float     # ... between these bounds
    step_max_ps: float
    seed_steps: int        # a seeded search's first bracket: bracket_ps x 2 ** seed_steps

    def step_ps(self, ramp_ns: float) -> float:
        """The largest time step of a run whose longest input ramp is ramp_ns."""
        return min(max(self.step_share * ramp_ns * 1000, self.step_min_ps), self.step_max_ps)


@dataclass(frozen=True)
class CellSpec:
    name: str
    drive: float = 1.0                          # load multiple (a tie cell has no loads)
    outputs: tuple[tuple[str, str], ...] = ()  # (pin, Liberty function; "1" or "0" for a tie)
    physical: str = ""                          # "tap" or "fill" for cells without logic
    flop: FlopSpec | None = None

    @property
    def inputs(self) -> tuple[str, ...]:
        if self.flop:
            return tuple(sorted((self.flop.clock, *(b.data for b in self.flop.bits))))
        names = {p for _, f in self.outputs for p in PIN.findall(f)}
        return tuple(sorted(names))


@dataclass(frozen=True)
class Settings:
    delay_share: float
    slew_low: float
    slew_high: float
    slew_ns: tuple[float, ...]
    load_pf: tuple[float, ...]
    pin_point: tuple[int, int]
    step_share: float
    step_min_ps: float
    step_max_ps: float
    settle_share: float
    window_ns: float
    window_doublings: int
    flop: FlopMethod
    cells: dict[str, CellSpec]
    text: str  # the file as read, for the stamp


def _get(data: dict, key: str, kind: type | tuple):
    section, name = key.split(".")
    try:
        value = data[section][name]
    except (KeyError, TypeError):
        raise SettingsError(f"key {key} is missing") from None
    if isinstance(value, bool) or not isinstance(value, kind):
        raise SettingsError(f"key {key}: {value!r} has the wrong type")
    if isinstance(value, float) and not math.isfinite(value):
        raise SettingsError(f"key {key}: {value!r} is not a finite number")
    return value


def _ascending(key: str, values: list) -> tuple[float, ...]:
    if len(values) < 2 or any(isinstance(v, bool) or not isinstance(v, (int, float))
                              or not math.isfinite(v) for v in values):
        raise SettingsError(f"key {key}: needs two or more finite numbers")
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise SettingsError(f"key {key}: must be positive and rising")
    return tuple(float(v) for v in values)


def _subset(key: str, values, allowed: tuple[float, ...], size: int,
            exact: bool = True) -> tuple[float, ...]:
    """A rising list of `size` values (or, not exact, `size` or more), each one of
    `allowed` (the [tables] indices)."""
    words = f"{size}" if exact else f"at least {size}"
    if not isinstance(values, list):
        raise SettingsError(f"key {key}: a list of {words} numbers is needed")
    got = _ascending(key, values)
    if (len(got) != size) if exact else (len(got) < size):
        raise SettingsError(f"key {key}: {words} values are needed, not {len(got)}")
    strays = [v for v in got if v not in allowed]
    if strays:
        raise SettingsError(f"key {key}: {strays[0]:g} is not in the [tables] index "
                            f"{list(allowed)}")
    return got


FF_KEYS = {"clocked_on", "clk_q_slew_ns", "clk_q_load_pf", "constraint_slew_ns",
           "constraint_load_pf"}
BIT_KEYS = {"next_state", "output", "state"}


def _pin(where: str, pin) -> str:
    # A falling-edge clock ("!CLK") or a next state of several pins is not characterised yet.
    if not isinstance(pin, str) or not PIN.fullmatch(pin) or STATE.fullmatch(pin) \
            or pin.startswith("IQN"):
        raise SettingsError(f"{where}: {pin!r} is not one pin name "
                            "(rising clock, next state of one data pin)")
    return pin


def _bits(where: str, body: dict, clock: str, outputs) -> tuple[Bit, ...]:
    """The bits of [cell.NAME.ff]: next_state with one output "IQ" (one bit), or bits, a
    list of {next_state, output, state}, each output's function being its bit's state."""
    if ("next_state" in body) == ("bits" in body):
        raise SettingsError(f"{where}: both next_state and bits" if "bits" in body else
                            f"{where}: missing key next_state (one bit) or bits")
    if "next_state" in body:
        data = _pin(f"{where}.next_state", body["next_state"])
        if len(outputs) != 1 or outputs[0][1] != "IQ":
            raise SettingsError(f"{where[:-3]}.outputs: a flip-flop has one output whose "
                                "function is \"IQ\" (other outputs are not characterised yet)")
        bits = (Bit(data, outputs[0][0], "IQ"),)
    else:
        rows = body["bits"]
        if not isinstance(rows, list) or not rows:
            raise SettingsError(f"{where}.bits: a list of {{next_state, output, state}} is needed")
        bits = []
        for k, row in enumerate(rows):
            at = f"{where}.bits[{k}]"
            if not isinstance(row, dict) or set(row) != BIT_KEYS:
                raise SettingsError(f"{at}: needs exactly the keys {sorted(BIT_KEYS)}")
            state = row["state"]
            if not isinstance(state, str) or not STATE.fullmatch(state):
                raise SettingsError(f"{at}.state: {state!r} is not IQ followed by digits")
            bits.append(Bit(_pin(f"{at}.next_state", row["next_state"]),
                            _pin(f"{at}.output", row["output"]), state))
        for name, values in (("next_state", [b.data for b in bits]),
                             ("output", [b.out for b in bits]),
                             ("state", [b.state for b in bits])):
            twice = sorted({v for v in values if values.count(v) > 1})
            if twice:
                raise SettingsError(f"{where}.bits: {name} {twice[0]} is named twice")
        named = dict(outputs)
        for k, b in enumerate(bits):
            if b.out not in named:
                raise SettingsError(f"{where}.bits[{k}]: output {b.out} is not in "
                                    f"{where[:-3]}.outputs")
            if named[b.out] != b.state:
                raise SettingsError(f"{where[:-3]}.outputs.{b.out}: {named[b.out]!r} must be "
                                    f"its bit's state {b.state!r}")
        for pin, _ in outputs:
            if pin not in [b.out for b in bits]:
                raise SettingsError(f"{where[:-3]}.outputs.{pin}: no bit of {where}.bits has "
                                    "it as output (a missing bit)")
        bits = tuple(bits)
    pins = [clock] + [b.data for b in bits]
    for b in bits:
        if b.data == clock:
            raise SettingsError(f"{where}: clocked_on and next_state are the same pin {clock}")
        if b.out in pins:
            raise SettingsError(f"{where[:-3]}.outputs.{b.out}: not an output pin name")
    return bits


def _ff(cell: str, body, outputs, slews: tuple[float, ...], loads: tuple[float, ...],
        pin_slew: float) -> FlopSpec:
    """The [cell.NAME.ff] table of a flip-flop: CLK->Q by five or more clock slews and five
    loads, setup and hold by five or more slews on each axis, for every bit: as dense as a
    reading between index points needs (*zt_hv characterisation*, "Between index
    points")."""
    where = f"{cell}.ff"
    if not isinstance(body, dict):
        raise SettingsError(f"{where}: not a table")
    unknown = set(body) - FF_KEYS - {"next_state", "bits"}
    missing = FF_KEYS - set(body)
    if unknown or missing:
        word = "unknown" if unknown else "missing"
        raise SettingsError(f"{where}: {word} key {sorted(unknown or missing)[0]}")
    clock = _pin(f"{where}.clocked_on", body["clocked_on"])
    bits = _bits(where, body, clock, outputs)
    cq_slew = _subset(f"{where}.clk_q_slew_ns", body["clk_q_slew_ns"], slews, 5, exact=False)
    cq_load = _subset(f"{where}.clk_q_load_pf", body["clk_q_load_pf"], loads, 5)
    c_slew = _subset(f"{where}.constraint_slew_ns", body["constraint_slew_ns"], slews, 5,
                     exact=False)
    c_load = body["constraint_load_pf"]
    # The nominal Clk-Q of each search is read from the CLK->Q table, and pin capacitance and
    # energy from its runs at pin_point's slew: so these must be points of that table.
    if [v for v in c_slew if v not in cq_slew]:
        raise SettingsError(f"key {where}.constraint_slew_ns: each value must also be in "
                            "clk_q_slew_ns (the nominal Clk-Q comes from that table)")
    if pin_slew not in cq_slew:
        raise SettingsError(f"key {where}.clk_q_slew_ns: must hold the pin_point slew "
                            f"{pin_slew:g} (pin capacitance and energy come from that run)")
    if isinstance(c_load, bool) or not isinstance(c_load, (int, float)) or c_load not in cq_load:
        raise SettingsError(f"key {where}.constraint_load_pf: {c_load!r} must be one of "
                            "clk_q_load_pf")
    return FlopSpec(clock, bits, cq_slew, cq_load, c_slew, float(c_load))


def _functions(where: str, outputs: dict) -> None:
    """Each output's function parses; a function of no pin is "1" or "0" (a tie cell's),
    and such constants stand only in a cell with no input."""
    for pin, func in outputs.items():
        if not PIN.fullmatch(pin) or not isinstance(func, str) or not FUNCTION.fullmatch(func):
            raise SettingsError(f"{where}.outputs.{pin}: {func!r} is not a Liberty function")
        try:
            logic.parse(func)
        except logic.LogicError as exc:
            raise SettingsError(f"{where}.outputs.{pin}: {exc}") from exc
        if not PIN.search(func) and func not in CONSTANTS:
            raise SettingsError(f"{where}.outputs.{pin}: {func!r} names no pin; a constant "
                                'output is written "1" or "0"')
    consts = sorted(p for p, f in outputs.items() if f in CONSTANTS)
    if consts and len(consts) < len(outputs):
        # arcs.points pairs every output with every input, and logic.arc refuses an input
        # that never switches its output: a constant beside inputs has no runs that fit it.
        raise SettingsError(f"{where}.outputs.{consts[0]}: a constant output in a cell with "
                            "inputs is not characterised (only a cell of constants, a tie)")


def _cell(name: str, body: dict, slews: tuple[float, ...] = (), loads: tuple[float, ...] = (),
          pin_slew: float = 0.0) -> CellSpec:
    where = f"cell.{name}"
    if not isinstance(body, dict):
        raise SettingsError(f"{where}: not a table")
    unknown = set(body) - {"drive", "outputs", "physical", "ff"}
    if unknown:
        raise SettingsError(f"{where}: unknown key {sorted(unknown)[0]}")
    physical = body.get("physical", "")
    if physical:
        if physical not in ("tap", "fill") or set(body) != {"physical"}:
            raise SettingsError(f"{where}: physical is 'tap' or 'fill', with no other key")
        return CellSpec(name, physical=physical)
    drive, outputs = body.get("drive"), body.get("outputs")
    if "ff" not in body:
        if not isinstance(outputs, dict) or not outputs:
            raise SettingsError(f"{where}.outputs: a table of pin = function is needed")
        _functions(where, outputs)
        if all(f in CONSTANTS for f in outputs.values()):
            # A tie cell: no input, so no arc and no load table for a drive to scale.
            if "drive" in body:
                raise SettingsError(f"{where}.drive: a cell with no input has no load "
                                    "tables; leave drive out")
            return CellSpec(name, 1.0, tuple(sorted(outputs.items())))
    if (isinstance(drive, bool) or not isinstance(drive, (int, float))
            or not math.isfinite(drive) or drive <= 0):
        raise SettingsError(f"{where}.drive: a positive number is needed")
    if "ff" not in body:
        return CellSpec(name, float(drive), tuple(sorted(outputs.items())))
    if not isinstance(outputs, dict) or not outputs:
        raise SettingsError(f"{where}.outputs: a table of pin = function is needed")
    flop = _ff(where, body["ff"], sorted(outputs.items()), slews, loads, pin_slew)
    for pin in outputs:
        if not PIN.fullmatch(pin) or pin in (flop.clock, *(b.data for b in flop.bits)):
            raise SettingsError(f"{where}.outputs.{pin}: not an output pin name")
    return CellSpec(name, float(drive), tuple(sorted(outputs.items())), flop=flop)


def load(path: str | Path) -> Settings:
    """Read and check the characterisation settings."""
    path = Path(path)
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise SettingsError(f"{path}: cannot read: {exc}") from exc
    num = (int, float)
    lo, hi = _get(data, "thresholds.slew_lower_pct", num), _get(data, "thresholds.slew_upper_pct", num)
    mid = _get(data, "thresholds.delay_pct", num)
    if not 0 < lo < mid < hi < 100:
        raise SettingsError("thresholds: need 0 < slew_lower_pct < delay_pct < slew_upper_pct < 100")
    slews = _ascending("tables.slew_ns", _get(data, "tables.slew_ns", list))
    loads = _ascending("tables.load_pf", _get(data, "tables.load_pf", list))
    point = _get(data, "tables.pin_point", list)
    if (len(point) != 2 or any(isinstance(i, bool) or not isinstance(i, int) for i in point)
            or not (0 <= point[0] < len(slews) and 0 <= point[1] < len(loads))):
        raise SettingsError("key tables.pin_point: two indices inside the tables are needed")
    share = _get(data, "sim.step_share", num)
    smin, smax = _get(data, "sim.step_min_ps", num), _get(data, "sim.step_max_ps", num)
    if not (0 < share <= 0.1 and 0 < smin <= smax):
        raise SettingsError("sim: need 0 < step_share <= 0.1 and 0 < step_min_ps <= step_max_ps")
    settle = _get(data, "sim.settle_share", num)
    if not 0 < settle <= 0.05:
        raise SettingsError("key sim.settle_share: must lie in (0, 0.05]")
    window, doublings = _get(data, "sim.window_ns", num), _get(data, "sim.window_doublings", int)
    if window <= 0 or not 0 <= doublings <= 8:
        raise SettingsError("sim: window_ns must be positive, window_doublings 0 to 8")
    flop = _method(data)
    cells = data.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise SettingsError(f"{path}: no [cell.NAME] tables")
    pin_slew = slews[point[0]]
    return Settings(mid / 100, lo / 100, hi / 100, slews, loads, (point[0], point[1]),
                    float(share), float(smin), float(smax), float(settle), float(window),
                    doublings, flop, {n: _cell(n, b, slews, loads, pin_slew)
                                      for n, b in cells.items()}, text)


def _method(data: dict) -> FlopMethod:
    num = (int, float)
    pushout = _get(data, "flop.pushout_pct", num)
    if not 0 < pushout < 100:
        raise SettingsError("key flop.pushout_pct: must lie in (0, 100)")
    bracket, steps = _get(data, "flop.bracket_ps", num), _get(data, "flop.max_steps", int)
    if not 0 < bracket <= 100:
        raise SettingsError("key flop.bracket_ps: must lie in (0, 100]")
    if not 1 <= steps <= 30:
        raise SettingsError("key flop.max_steps: must be 1 to 30")
    reltol, trtol = _get(data, "flop.reltol", num), _get(data, "flop.trtol", num)
    if not 0 < reltol <= 0.01:
        raise SettingsError("key flop.reltol: must lie in (0, 0.01]")
    if not 1 <= trtol <= 7:
        raise SettingsError("key flop.trtol: must lie in [1, 7]")
    capture = _get(data, "flop.capture_reltol", num)
    if not 0 < capture <= reltol:
        raise SettingsError("key flop.capture_reltol: must lie in (0, flop.reltol]")
    share = _get(data, "flop.step_share", num)
    smin, smax = _get(data, "flop.step_min_ps", num), _get(data, "flop.step_max_ps", num)
    if not 0 < share <= 1:
        raise SettingsError("key flop.step_share: must lie in (0, 1]")
    if not 0 < smin <= smax <= 1000:
        raise SettingsError("flop: need 0 < step_min_ps <= step_max_ps <= 1000")
    seed_steps = _get(data, "flop.seed_steps", int)
    if not 0 <= seed_steps <= 30:  # from max_steps on, a seeded search is the whole one
        raise SettingsError("key flop.seed_steps: must be 0 to 30")
    return FlopMethod(pushout / 100, float(bracket), steps, float(reltol), float(trtol),
                      float(capture), float(share), float(smin), float(smax), seed_steps)
