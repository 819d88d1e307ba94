"""Level 0: rules come from the kit's file by the kit's names; every primitive is registered."""
import json
import pkgutil

import pytest

from stscl import primitives, registry, row
from stscl.rules import R, RuleError, rule_file, to_nm, um


def test_rules_read_from_kit_file():
    raw = json.load(open(rule_file()))["drc_rules"]
    assert R.NW_b1 == round(raw["NW_b1"] * 1000)
    assert um("Gat_a") == raw["Gat_a"]


def test_unknown_rule_is_an_error():
    with pytest.raises(AttributeError):
        R.NOT_A_RULE


def test_off_grid_length_is_refused():
    with pytest.raises(RuleError, match="grid"):
        to_nm(0.1234)


def test_row_constants_from_kit_lef():
    assert (row.site_w(), row.row_h(), row.rail_w()) == (480, 3780, 440)
    assert row.cell_h() == 7560


def test_every_primitive_module_is_registered():
    modules = {m.name for m in pkgutil.iter_modules(primitives.__path__)}
    assert modules == set(registry.MODULES)
    drawn = {p.module.__name__.rsplit(".", 1)[1] for p in registry.primitives()}
    assert drawn == modules


def test_cdl_templates_name_their_cell():
    for p in registry.primitives():
        assert f".SUBCKT {p.name} " in p.netlist()
        assert "{" not in p.netlist(frame=True)
