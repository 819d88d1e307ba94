"""Design rules read from the kit's own DRC rule file, by the kit's rule names.

Values are returned in database units (integer nm, the kit's 5 nm grid checked).
Only the kit file is a source: no rule number is typed in this repository.
"""
import json
import os
from functools import lru_cache

DBU_UM = 0.001  # 1 nm database unit, as the kit's GDS


class RuleError(ValueError):
    """A parameter or geometry that breaks a named kit rule."""

    def __init__(self, rule, message):
        super().__init__(f"{rule}: {message}")
        self.rule = rule


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: it must point at the folder holding ihp-sg13g2")
    return os.path.join(root, "ihp-sg13g2")


def rule_file():
    return os.path.join(kit_root(), "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")


@lru_cache(maxsize=1)
def _raw():
    with open(rule_file()) as f:
        return json.load(f)["drc_rules"]


def um(name):
    """A rule value in micrometres, e.g. um('NW_b1') -> 1.8."""
    value = _raw()[name]
    if not isinstance(value, (int, float)):
        raise KeyError(f"rule {name} has no numeric value in the kit file ({value!r})")
    return float(value)


def nm(name):
    """A length rule in database units (nm), snapped to the kit grid."""
    return to_nm(um(name))


def grid():
    return to_nm(um("grid"))


def to_nm(value_um):
    value = int(round(value_um / DBU_UM))
    g = int(round(_raw()["grid"] / DBU_UM))
    if value % g:
        raise RuleError("grid", f"{value_um} um is off the {g} nm grid")
    return value


def snap_up(value, step=None):
    """Round a length in nm up to the kit grid (or to a given step)."""
    step = step or grid()
    return -(-value // step) * step


class _Rules:
    """Attribute access by the kit's names: R.NW_b1 -> 1800 (nm)."""

    def __getattr__(self, name):
        try:
            return nm(name)
        except KeyError as e:
            raise AttributeError(str(e)) from None


R = _Rules()
