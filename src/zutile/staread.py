"""Read the output of one run of flow/block/sta.tcl (OpenSTA 3.1.0) into figures and counts.

What is read: the "zt: " lines sta.tcl prints, in their sections ("zt: begin NAME" to
"zt: end NAME", every section once and in order, "zt: done" last); the lines
"worst slack max|min VALUE" of OpenSTA's report_worst_slack; the counts of
report_parasitic_annotation and check_setup; and every OpenSTA "Warning" and "Error" line,
each sorted into one kind of KINDS by its wording (learnt by provoking each in
tests/test_blocksta.py). A warning of no known wording is counted as other_warning. A line
that fits none of this where the section holds only parsed lines, a missing or unparsable
slack, a missing section and a run cut short are errors (StaReadError) naming the source
and line. A slack of INF (OpenSTA's word for no constrained path) is read as infinity and
left to the caller to judge.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

# Every kind counted, in the order of the report.
KINDS = (
    "missing_cell",           # instance of a cell not in the Liberty (Warning 198; sta.tcl)
    "missing_port",           # netlist pin the Liberty cell lacks (Warning 201)
    "missing_arc",            # used cell's pin without the timing arc it needs (sta.tcl)
    "spef_mismatch",          # SPEF net or instance not in the netlist (Warnings 1650, 1648)
    "unannotated_drivers",    # drivers with no parasitics after read_spef
    "partly_unannotated_drivers",
    "unconnected_pins",       # instance signal pin on no net (sta.tcl)
    "unconstrained_endpoints",
    "no_input_delay",
    "no_output_delay",
    "unclocked_pins",
    "multiple_clock_pins",
    "loops",
    "other_warning",          # an OpenSTA warning of no wording above
    "error",                  # an OpenSTA or sta.tcl error line
)

SECTIONS_HEAD = ("inputs", "units", "cells", "clocks")
SECTIONS_SPEF = ("annotation_before_spef", "annotation")
SECTIONS_TAIL = ("check_setup", "worst_slack", "setup_path", "hold_path", "check_types")
# Sections whose every line is parsed; the others are OpenSTA's report for the reader.
STRICT = ("inputs", "cells", "clocks", "annotation_before_spef", "annotation",
          "check_setup", "worst_slack")

# OpenSTA 3.1.0 wording, "Warning NNN: FILE line N, ..." (ID and text both must fit).
_WARN_ID = {
    "198": ("missing_cell", re.compile(r"line \d+, module (\S+) not found\. "
                                       r"Creating black box for (\S+)\.$")),
    "201": ("missing_port", re.compile(r"line \d+, instance (\S+) port (\S+) not found\.$")),
    "1650": ("spef_mismatch", re.compile(r"line \d+, net (\S+) not found\.$")),
    "1648": ("spef_mismatch", re.compile(r"line \d+, instance (\S+) not found\.$")),
}
# check_setup: "Warning: There is|are N ...".
_CHECK_SETUP = (
    ("no_input_delay", r"input ports? missing set_input_delay"),
    ("no_output_delay", r"output ports? missing set_output_delay"),
    ("unclocked_pins", r"unclocked register/latch pins?"),
    ("multiple_clock_pins", r"register/latch pins? with multiple clocks"),
    ("unconstrained_endpoints", r"unconstrained endpoints?"),
    ("loops", r"combinational loops? in the design"),
)
_CHECK_SETUP_RE = [(k, re.compile(r"There (?:is|are) (\d+) " + p + r"\.$"))
                   for k, p in _CHECK_SETUP]
_WARNING = re.compile(r"^Warning(?: (\d+))?: (.*)$")
_ERROR = re.compile(r"^Error(?: (\d+))?:? ?(.*)$")
_WORST = re.compile(r"^worst slack (max|min) (\S+)$")
_FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
_INPUT_KEYS = ("lib", "library", "netlist", "sdc", "spef", "top")


class StaReadError(ValueError):
    """sta.tcl output that cannot be read; names the source and line."""


@dataclass
class StaRun:
    source: str
    inputs: dict[str, str] = field(default_factory=dict)
    time_unit_s: float | None = None
    clocks: list[tuple[str, float]] = field(default_factory=list)  # name, period (ns)
    setup_ns: float | None = None
    hold_ns: float | None = None
    counts: dict[str, int] = field(default_factory=lambda: dict.fromkeys(KINDS, 0))
    names: dict[str, list[str]] = field(default_factory=lambda: {k: [] for k in KINDS})
    unannotated_before: int | None = None
    instances: int | None = None


def parse(text: str, source: str) -> StaRun:
    """The figures and counts of one sta.tcl run's output."""
    run = StaRun(source)
    sections: list[str] = []
    section: str | None = None
    listing: str | None = None      # kind whose names the indented lines below give
    black_boxes: set[str] = set()
    done = False

    def fail(n: int, why: str) -> StaReadError:
        return StaReadError(f"{source} line {n}: {why}")

    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if done:
            raise fail(n, f"output after 'zt: done': {line!r}")
        if line.startswith("zt: "):
            listing = None
            words = line[4:].split()
            key, args = (words[0], words[1:]) if words else ("", [])
            if key == "begin":
                if section is not None or len(args) != 1:
                    raise fail(n, f"section begun inside {section!r} or unnamed: {line!r}")
                section = args[0]
                sections.append(section)
            elif key == "end":
                if args != [section]:
                    raise fail(n, f"'zt: end' does not close section {section!r}: {line!r}")
                section = None
            elif key == "done":
                if section is not None or args:
                    raise fail(n, f"'zt: done' inside section {section!r}")
                done = True
            elif key == "error":
                _count(run, "error", " ".join(args))
            else:
                _zt_line(run, section, key, args, line, lambda why: fail(n, why))
            continue
        warning, error = _WARNING.match(line), _ERROR.match(line)
        if warning:
            listing = _warning(run, warning.group(1), warning.group(2), black_boxes)
            continue
        if error:
            listing = None
            _count(run, "error", line)
            continue
        if section in ("check_setup", "annotation", "annotation_before_spef") and \
                line.startswith(" "):
            if listing:
                run.names[listing].append(line.strip())
            continue
        if section == "worst_slack":
            m = _WORST.match(line)
            if not m:
                raise fail(n, f"not a worst slack line: {line!r}")
            attr = "setup_ns" if m.group(1) == "max" else "hold_ns"
            if getattr(run, attr) is not None:
                raise fail(n, f"second worst slack {m.group(1)} line")
            try:
                value = float(m.group(2))
            except ValueError:
                raise fail(n, f"worst slack {m.group(1)} {m.group(2)!r} is not a number") \
                    from None
            if math.isnan(value):
                raise fail(n, f"worst slack {m.group(1)} is {m.group(2)}")
            setattr(run, attr, value)  # INF: no constrained path, which the caller judges
            continue
        if section in ("annotation", "annotation_before_spef"):
            m = _FOUND.match(line)
            if not m:
                raise fail(n, f"not a parasitic annotation count: {line!r}")
            count = int(m.group(1))
            if section == "annotation_before_spef":
                if m.group(2) == "unannotated":
                    run.unannotated_before = count
                listing = None
            else:
                listing = "unannotated_drivers" if m.group(2) == "unannotated" \
                    else "partly_unannotated_drivers"
                run.counts[listing] = count
            continue
        if section is None or section in STRICT:
            raise fail(n, f"unparsed line{' in section ' + section if section else ''}: "
                          f"{line!r}")
        # units, setup_path, hold_path, check_types: OpenSTA's report, kept for the reader.
    run.names["missing_cell"] = sorted(black_boxes | set(run.names["missing_cell"]))
    run.counts["missing_cell"] = len(run.names["missing_cell"])
    _complete(run, sections, section, done)
    return run


def _count(run: StaRun, kind: str, name: str) -> None:
    run.counts[kind] += 1
    run.names[kind].append(name)


def _warning(run: StaRun, ident: str | None, text: str, black_boxes: set[str]) -> str | None:
    """Count one warning; the kind whose names the indented lines below list, if any."""
    if ident in _WARN_ID:
        kind, pattern = _WARN_ID[ident]
        m = pattern.search(text)
        if m:
            if kind == "missing_cell":
                black_boxes.add(m.group(2))
            else:
                _count(run, kind, " ".join(m.groups()))
            return None
    if ident is None:
        for kind, pattern in _CHECK_SETUP_RE:
            m = pattern.match(text)
            if m:
                run.counts[kind] += int(m.group(1))
                return kind
    _count(run, "other_warning", f"Warning{' ' + ident if ident else ''}: {text}")
    return None


def _zt_line(run: StaRun, section, key, args, line, fail) -> None:
    """One "zt: KEY ARGS" line of sections inputs, units, cells and clocks."""
    def want(sec: str, n_args: int | None) -> None:
        if section != sec:
            raise fail(f"'zt: {key}' outside section {sec}: {line!r}")
        if n_args is not None and len(args) != n_args:
            raise fail(f"'zt: {key}' takes {n_args} words: {line!r}")

    if key in _INPUT_KEYS:
        want("inputs", None)
        if not args or key in run.inputs:
            raise fail(f"empty or repeated input {key}: {line!r}")
        run.inputs[key] = line[4 + len(key) + 1:]
    elif key == "time_unit":
        want("units", 1)
        run.time_unit_s = _number(args[0], line, fail)
    elif key == "missing_cell":
        want("cells", 2)
        run.names["missing_cell"].append(args[0])
    elif key == "missing_arc":
        want("cells", 3)
        _count(run, "missing_arc", " ".join(args))
    elif key == "unconnected_pin":
        want("cells", 2)
        _count(run, "unconnected_pins", " ".join(args))
    elif key == "instances":
        want("cells", 1)
        if not args[0].isdigit():
            raise fail(f"instance count {args[0]!r} is not a whole number")
        run.instances = int(args[0])
    elif key == "cells_used":
        want("cells", None)
    elif key == "clock":
        want("clocks", 2)
        run.clocks.append((args[0], _number(args[1], line, fail)))
    else:
        raise fail(f"unknown line: {line!r}")


def _number(text: str, line: str, fail) -> float:
    try:
        value = float(text)
    except ValueError:
        raise fail(f"{text!r} is not a number: {line!r}") from None
    if not math.isfinite(value):
        raise fail(f"{text!r} is not a finite number: {line!r}")
    return value


def _complete(run: StaRun, sections: list[str], open_section, done: bool) -> None:
    """Every section once, in order, closed, and the run finished."""
    if open_section is not None:
        raise StaReadError(f"{run.source}: section {open_section} is not closed "
                           "(the run stopped inside it)")
    spef = run.inputs.get("spef")
    want = list(SECTIONS_HEAD) + (list(SECTIONS_SPEF) if spef not in (None, "none") else []) \
        + list(SECTIONS_TAIL)
    if sections != want:
        missing = [s for s in want if s not in sections]
        raise StaReadError(f"{run.source}: sections {' '.join(sections) or 'none'}, not "
                           f"{' '.join(want)}" + (f" (missing {' '.join(missing)})"
                                                  if missing else ""))
    if not done:
        raise StaReadError(f"{run.source}: no 'zt: done' line: the run was cut short")
    for key in _INPUT_KEYS:
        if key not in run.inputs:
            raise StaReadError(f"{run.source}: no 'zt: {key}' line in section inputs")
    for attr, what in (("time_unit_s", "zt: time_unit"), ("instances", "zt: instances"),
                       ("setup_ns", "worst slack max"), ("hold_ns", "worst slack min")):
        if getattr(run, attr) is None:
            raise StaReadError(f"{run.source}: no '{what}' line")
