"""Row template numbers."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

TEMPLATE_FILE = Path(__file__).with_name("template.toml")

RANGE_KEYS = {
    "band": ["vss_rail", "ring", "pwell_strip", "vpw_track", "nmos", "nwell", "pmos",
             "nwell_strip", "vnw_track", "vdd_rail", "nbulay", "poly", "metal1", "metal2",
             "pins"],
}
NUMBER_KEYS = {
    "row": ["track_pitch", "tracks", "site_width", "edge_inset"],
    "strip": ["contact_reach"],
    "tap": ["nwell_inset", "nwell_width", "pwell_strip_gap", "nwell_strip_inset"],
}
TEXT_KEYS = {"row": ["site_name"]}


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    track_pitch: float
    tracks: int
    site_name: str
    site_width: float
    edge_inset: float
    bands: dict
    contact_reach: float
    tap: dict

    @property
    def height(self):
        return round(self.track_pitch * self.tracks, 6)

    def band(self, name):
        return self.bands[name]


def _section(data, name):
    section = data.get(name)
    if not isinstance(section, dict):
        raise TemplateError(f"template: section [{name}] is missing")
    return section


def _number(section, name, key):
    value = section.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TemplateError(f"template: {name}.{key} is missing or not a number: {value!r}")
    return value


def _range(section, name, key):
    value = section.get(key)
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
        raise TemplateError(f"template: {name}.{key} must be a pair of numbers, not {value!r}")
    low, high = value
    if not low < high:
        raise TemplateError(f"template: {name}.{key} runs backwards: {value!r}")
    return (float(low), float(high))


def parse(text):
    """Read template text, failing on any missing or garbled value."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"template: unreadable: {error}") from error

    numbers = {}
    for name, keys in NUMBER_KEYS.items():
        section = _section(data, name)
        for key in keys:
            numbers[(name, key)] = _number(section, name, key)
            if numbers[(name, key)] <= 0:
                raise TemplateError(f"template: {name}.{key} must be positive")
    for name, keys in TEXT_KEYS.items():
        section = _section(data, name)
        for key in keys:
            if not isinstance(section.get(key), str) or not section[key]:
                raise TemplateError(f"template: {name}.{key} is missing")
    band_section = _section(data, "band")
    bands = {key: _range(band_section, "band", key) for key in RANGE_KEYS["band"]}

    tracks = numbers[("row", "tracks")]
    if tracks != int(tracks):
        raise TemplateError("template: row.tracks must be a whole number")

    template = Template(
        track_pitch=numbers[("row", "track_pitch")],
        tracks=int(tracks),
        site_name=data["row"]["site_name"],
        site_width=numbers[("row", "site_width")],
        edge_inset=numbers[("row", "edge_inset")],
        bands=bands,
        contact_reach=numbers[("strip", "contact_reach")],
        tap={key: numbers[("tap", key)] for key in NUMBER_KEYS["tap"]},
    )

    # Check that the rails sit on the row edges
    for rail, edge in (("vss_rail", 0.0), ("vdd_rail", template.height)):
        low, high = bands[rail]
        if not math.isclose((low + high) / 2, edge, abs_tol=1e-6):
            raise TemplateError(f"template: band.{rail} is not centred on y = {edge}")
    return template


def load(path=TEMPLATE_FILE):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"template: {path} is missing")
    return parse(path.read_text())
