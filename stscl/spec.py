"""The specification, spec/nimble_tail.toml: the one file that holds what the library promises.
Checks read their values through this module, never from a copy typed elsewhere.

  pins(cell)   the cell's ports in the order an instance binds them ([pins]; an SFB variant
               <cell>_sfb<drive>[_u<units>] has its cell's)
A missing file, a TOML error, a cell with no entry or an entry that is not a list of distinct
names is a SpecError naming the file and what is wrong.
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
