"""RowTemplate: load and validate spec/row_template.toml (requirement R2).

Every generator reads its numbers from one RowTemplate; no module repeats them.
A missing key, a wrong type, a value off the manufacturing grid or a height that is
not a whole number of tracks is refused with the key's name.
"""

from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parents[2] / "spec" / "row_template.toml"

# (section, key, type). Lengths are floats in um; counts are ints; names are str.
_KEYS: list[tuple[str, str, type]] = [
    ("grid", "mfg_um", float),
    ("row", "tracks", int),
    ("row", "track_um", float),
    ("row", "height_um", float),
    ("row", "site_um", float),
    ("row", "site_name", str),
    ("row", "site2_name", str),
    ("row", "m1_track_offset_um", float),
    ("row", "m2_track_offset_um", float),
    ("rails", "rail_width_um", float),
    ("bands", "nwell_bottom_um", float),
    ("bands", "nwell_over_top_um", float),
    ("bands", "psd_bottom_um", float),
    ("bands", "psd_top_um", float),
    ("bands", "nmos_activ_bottom_um", float),
    ("bands", "nmos_activ_top_um", float),
    ("bands", "pmos_activ_bottom_um", float),
    ("bands", "pmos_activ_top_um", float),
    ("bands", "activ_side_margin_um", float),
    ("tap", "sites", int),
    ("tap", "tie_width_um", float),
    ("tap", "tie_height_um", float),
    ("tap", "ptie_bottom_um", float),
    ("tap", "ntie_bottom_um", float),
    ("tap", "ptie_psd_margin_um", float),
    ("tap", "pitch_um", float),
    ("tap", "max_cell_sites", int),
    ("devices", "nmos_l_min_um", float),
    ("devices", "pmos_l_min_um", float),
    ("devices", "w_min_um", float),
]

# Rule values from the layout rules manual that the template must respect.
ACT_B_UM = 0.21  # Act.b: Activ space
ACT_D_UM2 = 0.122  # Act.d: least Activ area
GAT_A3_UM = 0.45  # Gat.a3: thick-oxide NFET length
GAT_A4_UM = 0.40  # Gat.a4: thick-oxide PFET length
LU_UM = 20.0  # LU.a, LU.b: diffusion to its tie
PSD_A_UM = 0.31  # pSD.a: pSD width


class TemplateError(ValueError):
    """A spec value that is missing, of the wrong type or out of range; names the key."""


@dataclass(frozen=True)
class RowTemplate:
    mfg_um: float
    tracks: int
    track_um: float
    height_um: float
    site_um: float
    site_name: str
    site2_name: str
    m1_track_offset_um: float
    m2_track_offset_um: float
    rail_width_um: float
    nwell_bottom_um: float
    nwell_over_top_um: float
    psd_bottom_um: float
    psd_top_um: float
    nmos_activ_bottom_um: float
    nmos_activ_top_um: float
    pmos_activ_bottom_um: float
    pmos_activ_top_um: float
    activ_side_margin_um: float
    tap_sites: int
    tie_width_um: float
    tie_height_um: float
    ptie_bottom_um: float
    ntie_bottom_um: float
    ptie_psd_margin_um: float
    tap_pitch_um: float
    max_cell_sites: int
    nmos_l_min_um: float
    pmos_l_min_um: float
    w_min_um: float

    # -- derived values --
    @property
    def dbu(self) -> float:
        return 0.001

    def to_dbu(self, um: float) -> int:
        return int(round(um / self.dbu))

    @property
    def height2_um(self) -> float:
        """Height of a double-height cell and of SITE site2_name: two rows, VSS / VDD / VSS."""
        return round(2 * self.height_um, 6)

    def width_um(self, sites: int) -> float:
        return round(sites * self.site_um, 6)

    def m2_tracks(self, sites: int) -> list[float]:
        """x of every Metal2 track over a cell of this many sites."""
        return [round(self.m2_track_offset_um + i * self.site_um, 6) for i in range(sites)]

    @property
    def tap_width_um(self) -> float:
        return self.width_um(self.tap_sites)


def _field_name(section: str, key: str) -> str:
    if section == "tap" and key in ("sites", "pitch_um"):
        return f"tap_{key}"
    return key


def _on_grid(value: float, grid: float) -> bool:
    n = value / grid
    return abs(n - round(n)) < 1e-6


def load(path: str | Path = DEFAULT_PATH) -> RowTemplate:
    """Read and validate the row template; raise TemplateError naming the bad key."""
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: row template file not found")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except UnicodeDecodeError as exc:
        raise TemplateError(f"{path}: not UTF-8 text: {exc}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise TemplateError(f"{path}: not valid TOML: {exc}") from exc
    return from_dict(data, str(path))


def from_dict(data: dict, where: str = "row template") -> RowTemplate:
    values: dict[str, object] = {}
    for section, body in data.items():
        if not isinstance(body, dict):
            raise TemplateError(f"{where}: {section} must be a table")
    for section, key, kind in _KEYS:
        full = f"{section}.{key}"
        if section not in data or key not in data[section]:
            raise TemplateError(f"{where}: missing key {full}")
        value = data[section][key]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TemplateError(f"{where}: {full} must be a number, got {value!r}")
            value = float(value)
            if not math.isfinite(value):
                raise TemplateError(f"{where}: {full} must be finite")
        elif not isinstance(value, kind) or isinstance(value, bool):
            raise TemplateError(f"{where}: {full} must be {kind.__name__}, got {value!r}")
        values[_field_name(section, key)] = value
    for section, body in data.items():
        for key in body:
            if (section, key) not in {(s, k) for s, k, _ in _KEYS}:
                raise TemplateError(f"{where}: unknown key {section}.{key}")
    tpl = RowTemplate(**values)  # type: ignore[arg-type]
    _check(tpl, where)
    return tpl


def _check(t: RowTemplate, where: str) -> None:
    def bad(key: str, why: str) -> None:
        raise TemplateError(f"{where}: {key} {why}")

    if not (0 < t.mfg_um <= 0.01):
        bad("grid.mfg_um", "must lie in (0, 0.01] um")
    lengths = {
        "row.track_um": t.track_um, "row.height_um": t.height_um, "row.site_um": t.site_um,
        "row.m1_track_offset_um": t.m1_track_offset_um,
        "row.m2_track_offset_um": t.m2_track_offset_um,
        "rails.rail_width_um": t.rail_width_um,
        "bands.nwell_bottom_um": t.nwell_bottom_um,
        "bands.nwell_over_top_um": t.nwell_over_top_um,
        "bands.psd_bottom_um": t.psd_bottom_um, "bands.psd_top_um": t.psd_top_um,
        "bands.nmos_activ_bottom_um": t.nmos_activ_bottom_um,
        "bands.nmos_activ_top_um": t.nmos_activ_top_um,
        "bands.pmos_activ_bottom_um": t.pmos_activ_bottom_um,
        "bands.pmos_activ_top_um": t.pmos_activ_top_um,
        "bands.activ_side_margin_um": t.activ_side_margin_um,
        "tap.tie_width_um": t.tie_width_um, "tap.tie_height_um": t.tie_height_um,
        "tap.ptie_bottom_um": t.ptie_bottom_um, "tap.ntie_bottom_um": t.ntie_bottom_um,
        "tap.ptie_psd_margin_um": t.ptie_psd_margin_um, "tap.pitch_um": t.tap_pitch_um,
        "devices.nmos_l_min_um": t.nmos_l_min_um, "devices.pmos_l_min_um": t.pmos_l_min_um,
        "devices.w_min_um": t.w_min_um,
    }
    for key, value in lengths.items():
        if value <= 0:
            bad(key, f"must be positive, got {value}")
        if not _on_grid(value, t.mfg_um):
            bad(key, f"= {value} is off the {t.mfg_um} um grid")
    for key, name in (("row.site_name", t.site_name), ("row.site2_name", t.site2_name)):
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            bad(key, f"= {name!r} is not a LEF site name (a letter or _, then letters, "
                "digits or _)")
    if t.site2_name == t.site_name:
        bad("row.site2_name", f"= {t.site2_name!r} is the single-height site's name too")
    if t.tracks <= 0:
        bad("row.tracks", "must be positive")
    if abs(t.tracks * t.track_um - t.height_um) > 1e-9:
        bad("row.height_um", f"= {t.height_um} is not {t.tracks} tracks of {t.track_um} um")
    if t.m1_track_offset_um >= t.track_um:
        bad("row.m1_track_offset_um", "must be less than row.track_um")
    if t.m2_track_offset_um >= t.site_um:
        bad("row.m2_track_offset_um", "must be less than row.site_um")
    if t.rail_width_um >= t.height_um / 4:
        bad("rails.rail_width_um", "leaves too little of the row")
    if t.activ_side_margin_um < ACT_B_UM / 2 - 1e-9:
        bad("bands.activ_side_margin_um", f"must be at least half of Act.b ({ACT_B_UM / 2})")
    half = t.rail_width_um / 2
    order = [
        ("bands.nmos_activ_bottom_um", half, t.nmos_activ_bottom_um),
        ("bands.nmos_activ_top_um", t.nmos_activ_bottom_um, t.nmos_activ_top_um),
        ("bands.nwell_bottom_um", t.nmos_activ_top_um, t.nwell_bottom_um),
        ("bands.psd_bottom_um", t.nwell_bottom_um, t.psd_bottom_um),
        ("bands.pmos_activ_bottom_um", t.psd_bottom_um, t.pmos_activ_bottom_um),
        ("bands.pmos_activ_top_um", t.pmos_activ_bottom_um, t.pmos_activ_top_um),
        ("row.height_um", t.pmos_activ_top_um + half, t.height_um),
    ]
    for key, low, value in order:
        if value <= low + 1e-9:
            bad(key, f"= {value} must lie above {round(low, 6)} (bands in order from VSS up)")
    if t.psd_top_um < t.pmos_activ_top_um:
        bad("bands.psd_top_um", "must cover the PMOS band")
    # A row and the flipped row above meet at the top edge, where a cell's pSD band may
    # touch a cell without one (a tap) on one side and pSD on the other: the two bands then
    # overlap only by twice the overshoot above the edge, which must itself keep pSD.a.
    over = t.psd_top_um - t.height_um
    if 1e-9 < over < PSD_A_UM / 2 - 1e-9:
        bad("bands.psd_top_um", f"overshoots the top edge by {round(over, 6)} um: rows "
            f"offset across it leave a pSD neck under pSD.a ({PSD_A_UM}); use 0 or at "
            f"least {PSD_A_UM / 2}")
    if t.tie_width_um * t.tie_height_um < ACT_D_UM2 - 1e-9:
        bad("tap.tie_width_um x tap.tie_height_um", f"tie area below Act.d ({ACT_D_UM2} um2)")
    if t.tie_width_um + 2 * t.activ_side_margin_um > t.tap_width_um:
        bad("tap.sites", "too few sites for a contacted tie")
    if not (half < t.ptie_bottom_um < t.nwell_bottom_um - t.tie_height_um):
        bad("tap.ptie_bottom_um", "must put the P+ tie between the VSS rail and the NWell")
    if not (t.nwell_bottom_um < t.ntie_bottom_um and
            t.ntie_bottom_um + t.tie_height_um < t.height_um - half):
        bad("tap.ntie_bottom_um", "must put the N+ tie inside the NWell, below the VDD rail")
    if t.nmos_l_min_um < GAT_A3_UM - 1e-9:
        bad("devices.nmos_l_min_um", f"below Gat.a3 ({GAT_A3_UM})")
    if t.pmos_l_min_um < GAT_A4_UM - 1e-9:
        bad("devices.pmos_l_min_um", f"below Gat.a4 ({GAT_A4_UM})")
    pitch_sites = t.tap_pitch_um / t.site_um
    if abs(pitch_sites - round(pitch_sites)) > 1e-6:
        bad("tap.pitch_um", "is not a whole number of sites")
    # The farthest diffusion from a tie lies half a pitch away, less half the tie.
    if t.tap_pitch_um / 2 - t.tie_width_um / 2 > LU_UM + 1e-9:
        bad("tap.pitch_um", f"puts diffusion more than {LU_UM} um from a tie (LU.a, LU.b)")
    if t.max_cell_sites != round(pitch_sites) - t.tap_sites:
        bad("tap.max_cell_sites", "must be the tap pitch in sites less the tap's sites")
