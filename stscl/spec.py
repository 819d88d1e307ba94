"""The specification, spec/nimble_tail.toml: the one file that holds what the library promises.
Checks read their values through this module, never from a copy typed elsewhere.

  pins(cell)          the cell's ports in the order an instance binds them ([pins]; an SFB variant
                      <cell>_sfb<drive>[_u<units>] has its cell's)
  number(section, key)   a number of [bias], [limits], [block] or [liberty]
  ranges()            {cell: (vdds, temps)} where each logic cell and converter is specified ([[range]]);
                      inside(ranges()[cell], vdd, temp): a supply and temperature inside it
  liberty_corners()   [{name, model, temp, vdd, rc}] ([[liberty_corner]]; rc names an [rc] entry)
  not_built()         {part: what} ([not_built])
A missing file, a TOML error, a missing section or key, a value of the wrong type, a cell with no
entry or in two, or an entry that is not a list of distinct names is a SpecError naming the file and
what is wrong.
"""
import functools
import os
import re
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATH = os.path.join(ROOT, "spec", "nimble_tail.toml")
SFB_VARIANT = re.compile(r"(?P<cell>.+?)_sfb\d+(?:_u\d+)?")


class SpecError(Exception):
    pass


@functools.lru_cache(maxsize=None)
def load(path=PATH):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise SpecError(f"the specification {path} is missing") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"the specification {path} does not parse: {e}") from None


def pins(cell, path=PATH):
    """[port] of `cell` in its binding order."""
    table = load(path).get("pins")
    if not isinstance(table, dict):
        raise SpecError(f"{path}: no [pins] table")
    m = SFB_VARIANT.fullmatch(cell)
    name = cell if cell in table else (m.group("cell") if m else cell)
    if name not in table:
        raise SpecError(f"{path}: [pins] names no port order for {cell}")
    got = table[name]
    if not (isinstance(got, list) and got and all(isinstance(p, str) and p for p in got)):
        raise SpecError(f"{path}: [pins] {name} is not a list of port names: {got!r}")
    if len(set(got)) != len(got):
        raise SpecError(f"{path}: [pins] {name} lists a port twice: {got}")
    return list(got)


def _section(name, path=PATH, kind=dict):
    got = load(path).get(name)
    if not isinstance(got, kind) or not got:
        raise SpecError(f"{path}: no [{name}] {'table' if kind is dict else 'entries'}")
    return got


def number(section, key, path=PATH):
    got = _section(section, path).get(key)
    if isinstance(got, bool) or not isinstance(got, (int, float)):
        raise SpecError(f"{path}: [{section}] {key} is {'missing' if got is None else f'not a number: {got!r}'}")
    return float(got)


def ranges(path=PATH):
    """{cell: (sorted vdds, sorted temps)}: each cell in one [[range]] entry."""
    out = {}
    for k, r in enumerate(_section("range", path, list)):
        cells, vdd, temp = r.get("cells"), r.get("vdd"), r.get("temp")
        for what, v in (("cells", cells), ("vdd", vdd), ("temp", temp)):
            if not isinstance(v, list) or not v:
                raise SpecError(f"{path}: [[range]] {k + 1}: {what} is not a list: {v!r}")
        if not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in vdd + temp):
            raise SpecError(f"{path}: [[range]] {k + 1}: vdd / temp hold something other than numbers")
        for c in cells:
            if c in out:
                raise SpecError(f"{path}: {c} is in two [[range]] entries")
            out[c] = (sorted(float(v) for v in vdd), sorted(int(t) for t in temp))
    return out


def inside(rng, vdd, temp):
    """A supply and temperature lie inside a [[range]] entry (rng: ranges()[cell]): within its lowest and
    highest supply and temperature (each of the entry's points passes make pvt at every corner)."""
    vdds, temps = rng
    return min(vdds) - 1e-9 <= vdd <= max(vdds) + 1e-9 and min(temps) <= temp <= max(temps)


def sfb_vdd_min(path=PATH):
    """{(corner, temp): V}: the SFB family's lowest supply per process corner and temperature
    ([sfb_vdd_min]: temp, a list of temperatures, and per corner a list of supplies in that order)."""
    sec = _section("sfb_vdd_min", path)
    temps = sec.get("temp")
    if not isinstance(temps, list) or not temps or not all(isinstance(t, int) and not isinstance(t, bool) for t in temps):
        raise SpecError(f"{path}: [sfb_vdd_min] temp is not a list of whole degrees: {temps!r}")
    out = {}
    for corner, vs in sec.items():
        if corner == "temp":
            continue
        if not isinstance(vs, list) or len(vs) != len(temps) or not all(
                isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in vs):
            raise SpecError(f"{path}: [sfb_vdd_min] {corner} is not {len(temps)} supplies (V), one per temp: {vs!r}")
        out.update({(corner, t): float(v) for t, v in zip(temps, vs)})
    if not out:
        raise SpecError(f"{path}: [sfb_vdd_min] names no corner")
    return out


CORNER_KEYS = {"name": str, "model": str, "temp": (int, float), "vdd": (int, float), "rc": str}


def liberty_corners(path=PATH):
    rc = _section("rc", path)
    out = []
    for k, c in enumerate(_section("liberty_corner", path, list)):
        for key, kind in CORNER_KEYS.items():
            if isinstance(c.get(key), bool) or not isinstance(c.get(key), kind):
                raise SpecError(f"{path}: [[liberty_corner]] {k + 1}: {key} is missing or not a {kind}")
        if c["rc"] not in rc:
            raise SpecError(f"{path}: [[liberty_corner]] {c['name']}: rc {c['rc']!r} is no [rc] entry")
        out.append({key: c[key] for key in CORNER_KEYS})
    names = [c["name"] for c in out]
    if len(set(names)) != len(names):
        raise SpecError(f"{path}: a [[liberty_corner]] name twice: {names}")
    return out


def not_built(path=PATH):
    got = _section("not_built", path)
    if not all(isinstance(v, str) and v for v in got.values()):
        raise SpecError(f"{path}: [not_built] holds an entry that is not a text")
    return dict(got)
