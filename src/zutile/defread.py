"""Read the placement of a DEF file: UNITS, DIEAREA, ROWs and COMPONENTS.

DEF 5.8 as OpenROAD's write_def writes it: tokens separated by white space, statements
ending in ';', sections from `NAME n ;` to `END NAME`. Other statements and sections
(TRACKS, VIAS, PINS, NETS, ...) are read past. A statement this reader does not know, a
component count other than the COMPONENTS line's, a missing UNITS, DIEAREA or END DESIGN,
and a number that is not an integer are errors naming the file and line.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

# One statement each, read past.
_STATEMENTS = {"VERSION", "DIVIDERCHAR", "BUSBITCHARS", "TECHNOLOGY", "TRACKS", "GCELLGRID",
               "HISTORY", "NAMESCASESENSITIVE", "COMPONENTMASKSHIFT"}
# Sections up to `END NAME`, read past.
_SECTIONS = {"PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS",
             "PINS", "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS",
             "SCANCHAINS", "GROUPS", "BEGINEXT"}
_PLACEMENTS = ("PLACED", "FIXED", "COVER")
ORIENTS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
_TOKEN = re.compile(r'"[^"]*"|\S+')


class DefError(ValueError):
    """An unreadable DEF; names the file (and line)."""


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    num_x: int
    num_y: int
    step_x: int
    step_y: int
    where: str


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    status: str  # PLACED, FIXED, COVER or UNPLACED
    x: int | None  # lower-left corner of the placed cell, DEF units; None unplaced
    y: int | None
    orient: str | None
    where: str


@dataclass
class Def:
    design: str
    units: int  # DEF units per micron
    diearea: list[tuple[int, int]]
    rows: list[Row]
    components: list[Component]
    where: str  # the file


def _statements(text: str, where: str):
    """(line, tokens) per statement; `END NAME` is a statement of its own."""
    tokens: list[tuple[int, str]] = []
    for n, raw in enumerate(text.splitlines(), 1):
        for tok in _TOKEN.findall(raw):
            if tok.startswith("#"):
                break  # a comment to the end of the line
            if tok.endswith(";") and tok != ";" and not tok.startswith('"'):
                raise DefError(f"{where}:{n}: ';' must stand apart: {raw.strip()}")
            tokens.append((n, tok))
    stmt: list[str] = []
    line = 0
    i = 0
    while i < len(tokens):
        n, tok = tokens[i]
        if not stmt:
            line = n
            if tok == "END":
                if i + 1 == len(tokens):
                    raise DefError(f"{where}:{n}: END without a name")
                yield n, ["END", tokens[i + 1][1]]
                i += 2
                continue
        if tok == ";":
            yield line, stmt
            stmt = []
        else:
            stmt.append(tok)
        i += 1
    if stmt:
        raise DefError(f"{where}:{line}: statement without its ';' at the end of the file")


def _int(tok: str, at: str) -> int:
    try:
        return int(tok)
    except ValueError:
        raise DefError(f"{at}: {tok!r} is not an integer") from None


def _row(words: list[str], at: str) -> Row:
    # ROW name site x y orient [DO nx BY ny [STEP sx sy]] [+ PROPERTY ...]
    if len(words) < 6 or words[5] not in ORIENTS:
        raise DefError(f"{at}: ROW not understood: {' '.join(words)}")
    nx = ny = 1
    sx = sy = 0
    rest = words[6:]
    if rest[:1] == ["DO"]:
        if len(rest) < 4 or rest[2] != "BY":
            raise DefError(f"{at}: ROW DO not understood: {' '.join(words)}")
        nx, ny = _int(rest[1], at), _int(rest[3], at)
        rest = rest[4:]
        if rest[:1] == ["STEP"]:
            if len(rest) < 3:
                raise DefError(f"{at}: ROW STEP not understood: {' '.join(words)}")
            sx, sy = _int(rest[1], at), _int(rest[2], at)
            rest = rest[3:]
    if rest and rest[0] != "+":
        raise DefError(f"{at}: ROW not understood: {' '.join(words)}")
    if nx < 1 or ny < 1:
        raise DefError(f"{at}: ROW {words[1]} has no sites")
    return Row(words[1], words[2], _int(words[3], at), _int(words[4], at), words[5],
               nx, ny, sx, sy, at)


def _component(words: list[str], at: str) -> Component:
    # - name master [+ SOURCE s] [+ PLACED|FIXED|COVER ( x y ) orient | + UNPLACED] ...
    if len(words) < 3 or words[0] != "-" or words[2] == "+":
        raise DefError(f"{at}: component not understood: {' '.join(words)}")
    status, x, y, orient = "UNPLACED", None, None, None
    for i, w in enumerate(words[3:], 3):
        if words[i - 1] != "+":
            continue
        if w in _PLACEMENTS:
            if status != "UNPLACED" or x is not None:
                raise DefError(f"{at}: component {words[1]} placed twice")
            place = words[i + 1:i + 6]
            if len(place) != 5 or place[0] != "(" or place[3] != ")" or place[4] not in ORIENTS:
                raise DefError(f"{at}: {w} not understood: {' '.join(words)}")
            status, orient = w, place[4]
            x, y = _int(place[1], at), _int(place[2], at)
    return Component(words[1], words[2], status, x, y, orient, at)


def parse(text: str, where: str) -> Def:
    """The units, die area, rows and components of DEF text."""
    design, units, die = None, None, None
    rows: list[Row] = []
    comps: list[Component] = []
    section, count, count_at, ended = None, 0, "", False
    for line, words in _statements(text, where):
        at = f"{where}:{line}"
        key = words[0] if words else ""
        if ended:
            raise DefError(f"{at}: text after END DESIGN")
        if section is not None:
            if key == "END":
                if words[1] != section:
                    raise DefError(f"{at}: END {words[1]} inside {section}")
                if section == "COMPONENTS" and len(comps) != count:
                    raise DefError(f"{count_at}: COMPONENTS {count}, the section holds "
                                   f"{len(comps)}")
                section = None
            elif section == "COMPONENTS":
                comps.append(_component(words, at))
            continue
        if key == "END":
            if words[1] != "DESIGN":
                raise DefError(f"{at}: END {words[1]} outside its section")
            ended = True
        elif key == "DESIGN" and len(words) == 2:
            design = words[1]
        elif key == "UNITS":
            if words[:3] != ["UNITS", "DISTANCE", "MICRONS"] or len(words) != 4:
                raise DefError(f"{at}: UNITS not understood: {' '.join(words)}")
            units = _int(words[3], at)
            if units <= 0:
                raise DefError(f"{at}: UNITS DISTANCE MICRONS must be positive")
        elif key == "DIEAREA":
            pts = words[1:]
            if len(pts) < 8 or len(pts) % 4 or any(pts[i] != "(" or pts[i + 3] != ")"
                                                  for i in range(0, len(pts), 4)):
                raise DefError(f"{at}: DIEAREA not understood: {' '.join(words)}")
            die = [(_int(pts[i + 1], at), _int(pts[i + 2], at)) for i in range(0, len(pts), 4)]
        elif key == "ROW":
            rows.append(_row(words, at))
        elif key == "COMPONENTS":
            if len(words) != 2:
                raise DefError(f"{at}: COMPONENTS needs its count")
            if comps:
                raise DefError(f"{at}: a second COMPONENTS section")
            section, count, count_at = "COMPONENTS", _int(words[1], at), at
        elif key in _SECTIONS:
            section = key
        elif key not in _STATEMENTS:
            raise DefError(f"{at}: not understood: {' '.join(words)[:80]}")
    if section is not None:
        raise DefError(f"{where}: section {section} is not closed")
    for what, value in (("DESIGN", design), ("UNITS DISTANCE MICRONS", units),
                        ("DIEAREA", die)):
        if value is None:
            raise DefError(f"{where}: no {what}")
    if not ended:
        raise DefError(f"{where}: no END DESIGN: the DEF is cut short")
    return Def(design, units, die, rows, comps, where)


def read(path: str | Path) -> Def:
    """The placement of one DEF file; a missing, empty or unreadable file is an error."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise DefError(f"{path}: cannot read: {exc}") from exc
    if not text.strip():
        raise DefError(f"{path}: empty DEF")
    return parse(text, str(path))
