"""The seeded random damage suite (flow/damage.py) at the default seed: every damage is caught by
a check or proved harmless in code, the named forms by the checks they must fail, every good copy
passes; the suite's outcomes with a check's findings taken out (the label check, the LVS steps,
the rules added for the escapes, the DRC) fail the verdicts; the suite run in a copy with its label
check left out (tests/planted/damage_without_label_check.patch, on a label damage of each kind per
cell) fails with escapes; the CDL damages (flow/damage_netlist.py) are made on every cell that has a
CDL and each fails exactly the LVS setups its form names; the suite run in a copy whose LVS binds
each CDL by name (tests/planted/lvs_binds_by_name.patch) fails on every port swap; the batched kit
LVS says of a copy what the kit LVS of that copy alone says; the harmless proof can fail; the
committed report is what the suite gives today.
  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_damage.py -q
"""
import dataclasses
import re
import time
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from flow import damage, damage_batch, damage_draw, damage_netlist, faults
from flow.cell_signoff import between_taps
from stscl import gds
from stscl.rules import R
from verify import connectivity
from verify.lvs import run_kit_lvs

import planted

pytestmark = pytest.mark.signoff


@pytest.fixture(scope="module")
def outcomes():
    t0 = time.time()
    out = damage.run(damage.SEED, jobs=2)
    print(f"damage suite: {len(out)} copies in {time.time() - t0:.0f} s")
    return out


def _of(outcomes, kind=None, named=None):
    return [o for o in outcomes.values() if (kind is None or o.copy.kind == kind)
            and (named is None or o.copy.named == named)]


def test_the_suite_passes(outcomes):
    assert damage.verdicts(outcomes) == []


def test_every_cell_has_each_kind_it_can_have(outcomes):
    """Every cell of the registry is damaged; a kind is missing only where the cell has no target
    (no Cont in a fill cell, no signal pin in a tap or fill cell)."""
    random = [o for o in outcomes.values() if o.copy.kind in damage.KINDS and not o.copy.named]
    for name, cell in damage.CELLS.items():
        kinds = {o.copy.kind for o in random if o.copy.cell == name}
        missing = set(damage.KINDS) - kinds
        if cell.lvs:
            assert not missing, (name, missing)
        else:
            assert missing <= {"contact", "signal_shift"}, (name, missing)
    assert {o.copy.cell for o in _of(outcomes, "good")} == set(damage.CELLS)


def test_good_copies_pass_every_check(outcomes):
    for o in _of(outcomes, "good"):
        assert o.caught == {}, (o.copy.cell, o.caught)
        assert "kit DRC + NW.b1" in o.ran and "label check" in o.ran
        assert ("kit LVS" in o.ran) == damage.CELLS[o.copy.cell].lvs


@pytest.mark.parametrize("form", damage.NAMED, ids=lambda f: f.key)
def test_named_form_is_caught_by_its_checks(outcomes, form):
    (o,) = _of(outcomes, named=form.key)
    assert set(form.expect) <= set(o.caught), (form.key, o.caught)
    assert not set(form.miss) & set(o.caught), (form.key, o.caught)


def test_every_cell_with_a_cdl_has_every_cdl_damage_each_failing_exactly_its_setups(outcomes):
    """On each cell that has a CDL: every form of flow/damage_netlist.py once, its CDL differing from
    the cell's, run through the kit LVS and Magic + netgen; it fails exactly the setups its form names
    (a W or L past the kit deck's tolerance: the kit LVS only; past netgen's: both; inside the kit's:
    none; inside netgen's: the kit LVS only; a port swap: both) and passes every other check."""
    cdl = _of(outcomes, damage.NETLIST)
    lvs_cells = {n for n, c in damage.CELLS.items() if c.lvs}
    for name in lvs_cells:
        mine = [o for o in cdl if o.copy.cell == name]
        assert sorted(o.copy.named for o in mine) == sorted(damage_netlist.FORMS), name
        for o in mine:
            assert o.copy.cdl != damage.CELLS[name].netlist(), (o.copy.key, o.copy.what)
            assert {"kit LVS", "Magic + netgen", "kit DRC + NW.b1", "label check"} <= set(o.ran), (o.copy.key, o.ran)
            assert set(o.caught) == set(damage_netlist.FORMS[o.copy.named].expect), (o.copy.key, o.copy.what, o.caught)
    assert {o.copy.cell for o in cdl} == lvs_cells
    # each parameter moved both ways over the library
    sides = {(o.copy.named.split("_")[0], "+" in o.copy.what) for o in cdl if o.copy.named != "port_swap"}
    assert sides == {("w", True), ("w", False), ("l", True), ("l", False)}, sides


def test_dropping_an_lvs_setup_lets_its_cdl_damages_pass(outcomes):
    """Without the kit LVS the copies past its tolerance pass; without Magic + netgen the copies past
    netgen's fail only the kit LVS: each is a problem of the verdicts, on every cell."""
    n = sum(c.lvs for c in damage.CELLS.values())
    for check, form in (("kit LVS", "w_kit_past"), ("kit LVS", "l_kit_past"), ("Magic + netgen", "w_netgen_past"),
                        ("Magic + netgen", "port_swap")):
        bad = damage.verdicts(_without(outcomes, check))
        assert sum(f" {form} (" in b for b in bad) == n, (check, form)


def test_the_suite_with_lvs_binding_by_name_fails_on_every_port_swap(tmp_path):
    """tests/planted/lvs_binds_by_name.patch (each copy's CDL bound to its own .SUBCKT line's order, the
    setups then binding pins by name) applied to a copy, the suite's CDL damages run there
    (`--per-kind 0 --kind netlist`: the good copies and the CDL damages, no random draw): it exits 1, and its problems are the port swaps, one on every cell that has a
    CDL, and nothing else."""
    t0 = time.time()
    p = planted.run("lvs_binds_by_name.patch", ["python", "-m", "flow.damage", "--jobs", "2", "--per-kind", "0",
                                                "--kind", "netlist"], str(tmp_path / "repo"))
    print(f"the CDL damages with LVS binding by name: {time.time() - t0:.0f} s")
    out = p.stdout + p.stderr
    assert p.returncode == 1, out[-3000:]
    problems = re.findall(r"^PROBLEM (.*)$", p.stdout, re.M)
    swaps = [b for b in problems if " port_swap (" in b]
    assert len(swaps) == sum(c.lvs for c in damage.CELLS.values()), problems
    assert all("fails nothing" in b for b in swaps), swaps
    assert len(problems) == len(swaps), problems


def test_only_label_damages_share_their_good_cells_drc(outcomes):
    """A copy skips the DRC batch only when it draws its good cell's shapes on every layer: every
    label damage and every CDL damage does, no contact or spacing damage does."""
    for o in outcomes.values():
        c = o.copy
        if c.kind == "good":
            continue
        same = damage_batch.same_shapes(c.canvas, damage.CELLS[c.cell].canvas())
        assert same == (c.batch in ("labels", damage.NETLIST)), (c.key, c.kind, c.what)


def test_the_supply_label_off_its_rail_is_caught_only_by_the_label_check(outcomes):
    """VSS labelled on both rails: the kit LVS still names the net and passes; the label check fails."""
    (o,) = _of(outcomes, named="buf_vss_off")
    assert set(o.caught) == {"label check"}
    assert "kit LVS" in o.ran


def _without(outcomes, *checks):
    """The outcomes as if `checks` had found nothing (copies; the suite's own are untouched)."""
    return {k: dataclasses.replace(o, caught={c: m for c, m in o.caught.items() if c not in checks},
                                   found={c: m for c, m in o.found.items() if c not in checks})
            for k, o in outcomes.items()}


def test_dropping_the_label_check_lets_damages_escape(outcomes):
    bad = damage.verdicts(_without(outcomes, "label check"))
    assert any("buf_vss_off" in b for b in bad)
    assert any(" supply_shift escapes" in b for b in bad)


def test_dropping_the_lvs_steps_lets_damages_escape(outcomes):
    """Without the kit LVS and Magic + netgen (the two LVS steps: Magic + netgen runs on what the
    others pass, so it would stand in for the kit LVS) swapped labels and removed contacts escape."""
    bad = damage.verdicts(_without(outcomes, "kit LVS", "Magic + netgen"))
    assert any("mux2_swap" in b for b in bad) and any("tail_cont" in b for b in bad)
    assert any(" label_swap escapes" in b for b in bad) and any(" contact escapes" in b for b in bad)


def test_dropping_the_rules_added_for_the_escapes_lets_them_escape(outcomes):
    """The two escapes of the random contact damage this suite found (a VBN track cut from its twin,
    an untied tap) are caught by the rules added for them and by nothing else."""
    (vbn,) = _of(outcomes, named="vbn_track_cut")
    assert set(vbn.caught) == {"label check"} and "nets not joined" in vbn.caught["label check"]
    (tap,) = _of(outcomes, named="tap_untied")
    assert set(tap.caught) == {"rail DC"} and "tied to no VDD" in tap.caught["rail DC"]
    bad = damage.verdicts(_without(outcomes, "label check", "rail DC"))
    assert any("vbn_track_cut" in b for b in bad) and any("tap_untied" in b for b in bad)


def test_dropping_drc_lets_a_spacing_cut_escape(outcomes):
    bad = damage.verdicts(_without(outcomes, "kit DRC + NW.b1"))
    assert any("spacing_cut" in b for b in bad)


LABEL_KINDS = ("label_swap", "signal_shift", "supply_shift")


def test_the_suite_without_its_label_check_fails(outcomes, tmp_path):
    """tests/planted/damage_without_label_check.patch (the label check taken out of flow/damage.py's
    run) applied to a copy of the repository, the suite run there on one label damage of each label
    kind per cell (`--per-kind 1 --kind` label_swap, signal_shift, supply_shift; every good copy; the
    named forms of those kinds): it exits 1; each escape is a damage this module's whole run drew (the
    first of its cell and kind: --per-kind 1 draws the same) and its label check alone caught, and
    each such damage escapes but those Magic + netgen then catches; buf_vss_off escapes, mux2_s_off is
    not caught by the label check it must fail."""
    t0 = time.time()
    p = planted.run("damage_without_label_check.patch",
                    ["python", "-m", "flow.damage", "--jobs", "2", "--per-kind", "1"]
                    + [a for k in LABEL_KINDS for a in ("--kind", k)], str(tmp_path / "repo"))
    print(f"the suite without its label check, on a label damage of each kind per cell: {time.time() - t0:.0f} s")
    out = p.stdout + p.stderr
    assert p.returncode == 1, out[-3000:]
    escaped = [(m.group(1), m.group(2), m.group(3))
               for m in re.finditer(r"^PROBLEM D\d+ (\S+) (\S+) escapes: (.*)$", p.stdout, re.M)]
    first = {}
    for o in outcomes.values():
        if o.copy.kind in LABEL_KINDS and not o.copy.named:
            first.setdefault((o.copy.cell, o.copy.kind), o)
    alone = {(o.copy.cell, o.copy.kind, o.copy.what) for o in first.values() if set(o.caught) == {"label check"}}
    ng = re.search(r"Magic \+ netgen on the (\d+) unproven escapes: (\d+) caught", p.stdout)
    assert ng, out[-3000:]
    assert escaped and set(escaped) <= alone and len(set(escaped)) == len(escaped), set(escaped) - alone
    assert len(escaped) == len(alone) - int(ng.group(2)), (len(escaped), len(alone), ng.group(0))
    assert any(kind == "supply_shift" for _, kind, _ in escaped)
    assert "PROBLEM buf_vss_off (stscl_buf) escapes every check" in p.stdout
    assert "PROBLEM mux2_s_off (stscl_mux2) not caught by label check" in p.stdout
    print(f"{len(escaped)} escapes: " + ", ".join(f"{k} {sum(e[1] == k for e in escaped)}" for k in LABEL_KINDS))


def test_batched_lvs_agrees_with_the_kit_lvs_of_each_copy_alone(outcomes, tmp_path):
    """The copies the batch attribution is least obvious for, each through the kit LVS alone
    against its cell's CDL: the same verdict as the batch gave it."""
    picks = [o for o in outcomes.values() if o.copy.named in ("mux2_swap", "mux2_s_off", "buf_vss_off", "tail_cont")]
    picks += [next(o for o in _of(outcomes, kind) if damage.CELLS[o.copy.cell].lvs and not o.copy.named)
              for kind in ("label_swap", "supply_shift", "good")]
    # CDL damages: a copy inside the kit deck's tolerance beside the batch's failing ones, one past it,
    # one inside netgen's, a port swap (of a cell other than the first)
    picks += [[o for o in _of(outcomes, damage.NETLIST) if o.copy.named == form][k]
              for form, k in (("w_kit_inside", 3), ("l_kit_past", 5), ("w_netgen_inside", 7), ("port_swap", 11))]

    def alone(o):
        c = o.copy
        path = gds.write(between_taps(c.canvas), c.cell, str(tmp_path / c.key / f"{c.cell}.gds"))
        return run_kit_lvs(path, c.reference(), c.cell, str(tmp_path / c.key / "lvs")).match

    with ThreadPoolExecutor(2) as pool:
        got = list(pool.map(alone, picks))
    for o, match in zip(picks, got):
        assert match == ("kit LVS" not in o.caught), (o.copy.key, o.copy.what, o.caught)


def test_harmless_proof_fails_on_a_cut_node():
    """verify/connectivity.py: the only contact of the tail source removed splits a net; one of the
    tap's contacts on a rail keeps every net."""
    good = damage.CELLS["stscl_buf"].canvas()
    cut = damage.CELLS["stscl_buf"].canvas()
    faults.remove_tail_contact(cut)
    same, why = connectivity.same_nets(good, cut)
    assert not same and "split" in why
    tap = damage.CELLS["stscl_tap"].canvas()
    one = damage.CELLS["stscl_tap"].canvas()
    conts = damage_draw.sorted_polys(one.regions["Cont"])
    one.regions["Cont"] = one.regions["Cont"].merged() - db.Region(conts[0])
    assert connectivity.same_nets(tap, one)[0]
    moved = damage.CELLS["stscl_buf"].canvas()
    damage_draw.spacing_one_below(moved)
    assert not connectivity.same_nets(good, moved)[0]      # a moved shape is never "the same shapes"


def test_damage_is_seeded_and_on_copies(outcomes):
    """The same seed draws the same damages (as the suite's run drew), another seed others; every
    damaged copy differs from its cell's drawing, which the damage leaves as it was, but a CDL
    damage, which differs from its cell's CDL (left as it was) instead."""
    before = {n: c.canvas() for n, c in damage.CELLS.items()}
    got = damage.copies(damage.SEED)
    a = [(c.key, c.cell, c.kind, c.what) for c in got]
    assert a == [(o.copy.key, o.copy.cell, o.copy.kind, o.copy.what) for o in outcomes.values()]
    assert a != [(c.key, c.cell, c.kind, c.what) for c in damage.copies(damage.SEED + 1)]
    cdl_before = {n: c.netlist() for n, c in damage.CELLS.items() if c.cdl}
    for c in got:
        assert faults.same_canvas(c.canvas, before[c.cell]) == (c.kind in ("good", damage.NETLIST)), (c.key, c.what)
        if c.cell in cdl_before:
            assert (c.netlist() != cdl_before[c.cell]) == (c.kind == damage.NETLIST), (c.key, c.what)
    for n, c in damage.CELLS.items():
        assert faults.same_canvas(before[n], c.canvas()), n
        assert not c.cdl or c.netlist() == cdl_before[n], n


def test_report_is_current(outcomes):
    rows = lambda text: [l for l in text.splitlines() if l.startswith("| ") or l.startswith("Seed")]
    with open(damage.REPORT) as f:
        assert rows(f.read()) == rows(damage.report(outcomes))


def test_a_move_is_checked_to_end_below_the_rule():
    """move_toward_neighbour checks its own result: asked to stop at the rule, it refuses; one
    grid step below, the separation check at the rule finds the pair."""
    c = damage.CELLS["stscl_buf"].canvas()
    m1 = c.regions["Metal1"].merged()
    poly = next(p for p in damage_draw.sorted_polys(m1)
                if (n := damage_draw.nearest(p, m1 - db.Region(p), 4 * R.M1_b)) and n[0] > R.M1_b)
    with pytest.raises(AssertionError, match="still keeps"):
        damage_draw.move_toward_neighbour(c, "Metal1", poly, R.M1_b)
    assert "moved" in damage_draw.move_toward_neighbour(c, "Metal1", poly, R.M1_b - R.grid)


def test_the_magic_netgen_step_passes_a_good_copy_and_fails_a_cut_one(outcomes, tmp_path):
    """The step the suite runs on what every batch check passes (none at seed 15): it works and
    can fail."""
    good = next(o.copy for o in _of(outcomes, "good") if o.copy.cell == "stscl_buf")
    (cut,) = _of(outcomes, named="tail_cont")
    with ThreadPoolExecutor(2) as pool:
        g, c = pool.map(lambda cp: damage_batch.magic_netgen(cp, str(tmp_path)), (good, cut.copy))
    assert g.match, g.verdict
    assert not c.match, c.verdict
