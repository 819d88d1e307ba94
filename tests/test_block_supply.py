"""Supply current of the routed block (flow/block_supply.py, `make block-supply`, issue 14): the routed block's
section of reports/proof-supply.md is the section of today's inputs (the sha256 it records, over the block
routed in this session: conftest.py's routed_block, shared with tests/test_block.py), the deck puts every kit
cell's VDD on the CMOS source and every one of ours on the STSCL source, that deck's DC operating point gives
the currents the section reports (re-simulated), the section's ratios are its own figures' ratios, and what it
finds invalid is exactly the "supply current routed block" rows of reports/not-yet-met.md. Each check is also
run on a damaged copy and must fail there. The study itself runs only in `make block-supply`.

  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_block_supply.py -q
"""
import os
import re

import pytest

from flow import block_spice, block_supply as bsu, not_yet_met, proof_supply as ps

WORK = os.path.join(bsu.BUILD, "test")
RESIM_TOL = 0.01            # the report prints 4 significant digits; room for another build of ngspice only


@pytest.fixture(scope="module")
def text():
    return open(ps.REPORT).read()


@pytest.fixture(scope="module")
def routed(routed_block):
    return bsu.routed()


# ---------------------------------------------------------------- inputs
def stale(report_text, files=None):
    got, want = bsu.recorded_hash(report_text), bsu.inputs_hash(files)
    return [] if got == want else [f"the section records inputs {got}, today's are {want}: run make block-supply"]


def test_the_section_is_of_todays_inputs(text, routed, tmp_path):
    files = bsu.input_files(routed)
    assert stale(text, files) == []
    # damage: one capacitance of the routing changed
    label, path = next((lab, p) for lab, p in files if p.endswith(".spef"))
    lines = open(path).read().splitlines()
    k = next(k for k, l in enumerate(lines) if re.match(r"^\d+ \S+ [0-9.e-]+$", l) and not l.endswith(" 0"))
    num, node, c = lines[k].split()
    damaged = tmp_path / "damaged.spef"
    damaged.write_text("\n".join(lines[:k] + [f"{num} {node} {float(c) * 2:g}"] + lines[k + 1:]) + "\n")
    assert stale(text, [(lab, str(damaged) if p == path else p) for lab, p in files])
    # damage: the recorded digest
    digest = bsu.recorded_hash(text)
    assert stale(text.replace(digest, digest[::-1]), files)


# ---------------------------------------------------------------- the two sources
def split_problems(deck_text, b):
    """Instances whose VDD pin is not on their part's source in a deck."""
    parts = {i.name: i.part for i in b.instances}
    bad = []
    for line in re.sub(r"\n\+", " ", deck_text).splitlines():
        tok = line.split()
        if not tok or not tok[0].startswith("X") or tok[0][1:] not in parts:
            continue
        name, master = tok[0][1:], tok[-1]
        inst = next(i for i in b.instances if i.name == name)
        text = open(block_spice.extracted_netlist(master)).read() if inst.part == "stscl" else \
            open(block_spice.kit_spice()).read()
        order = block_spice.subckt.ports(text, master)
        got = tok[1:-1][order.index(block_spice.POWER)]
        if got != block_spice.SUPPLY[parts[name]]:
            bad.append(f"{name} ({master}): VDD on {got}, not {block_spice.SUPPLY[parts[name]]}")
    missing = set(parts) - {l.split()[0][1:] for l in deck_text.splitlines() if l.startswith("X")}
    return bad + [f"{m}: not in the deck" for m in sorted(missing)]


def test_each_part_on_its_own_source(routed):
    deck = bsu.deck(routed)
    assert split_problems(deck, routed) == []
    assert {i.part for i in routed.instances} == {"stscl", "cmos"}
    # damage: one kit cell's VDD put on the STSCL source
    kit = next(i for i in routed.instances if i.part == "cmos")
    line = next(l for l in deck.splitlines() if l.startswith(f"X{kit.name} "))
    damaged = deck.replace(line, line.replace(block_spice.SUPPLY["cmos"], block_spice.SUPPLY["stscl"]))
    assert any(kit.name in p for p in split_problems(damaged, routed))


# ---------------------------------------------------------------- the operating point re-simulated
def op_problems(report_text, got):
    parts, _ = bsu.reported(report_text)
    bad = []
    for part, i in got.items():
        want = parts[bsu.PART_NAMES[part]][bsu.OP_COLUMN]
        if abs(i * 1e9 - want) > RESIM_TOL * abs(want):
            bad.append(f"{part}: {i * 1e9:.4g} nA at the operating point, reported {want:.4g}")
    return bad


def test_the_operating_point_is_reported(text, routed):
    got = bsu.operating_point(routed, os.path.join(WORK, "op"))
    assert op_problems(text, got) == []
    # damage: one kit flip-flop's VDD on the STSCL source (its quiescent current moves to the other part)
    kit = max((i for i in routed.instances if i.part == "cmos"), key=lambda i: i.master)
    deck = bsu.deck(routed, op=True)
    line = next(l for l in deck.splitlines() if l.startswith(f"X{kit.name} "))
    damaged = deck.replace(line, line.replace(block_spice.SUPPLY["cmos"], block_spice.SUPPLY["stscl"]))
    moved = bsu.operating_point(routed, os.path.join(WORK, "op_damaged"), damaged)
    assert any(p.startswith("cmos") for p in op_problems(text, moved))


# ---------------------------------------------------------------- ratios and rows
def test_the_ratios_are_the_figures_ratios(text):
    assert bsu.ratio_problems(text) == []
    _, ratios = bsu.reported(text)
    row = next(l for l in text.split(bsu.HEADING, 1)[1].splitlines() if l.startswith("| ") and
               l.count("|") == 5 and re.match(r"^\| [0-9.e+-]+ \|", l))
    cells = row.split("|")
    cells[2] = f" {float(cells[2]) * 1.05:.3g} "          # the di/dt ratio 5 % off
    damaged = text.replace(row, "|".join(cells))
    assert any(p.startswith("di/dt:") for p in bsu.ratio_problems(damaged))


def listed_problems(report_text, path=not_yet_met.PATH):
    """Where the section's failures and the one list's rows of this flow disagree."""
    line = next(l for l in report_text.split(bsu.HEADING, 1)[1].splitlines() if l.startswith("Failures of the study"))
    found = [] if line.endswith(": none") else [w.split(":")[0].strip() for w in line.split(": ", 1)[1].split("; ")]
    listed = [f[len(bsu.PREFIX) + 1:] for f in not_yet_met.figures(bsu.PREFIX, path)]
    return [] if sorted(found) == sorted(listed) else [f"section: {found}, not-yet-met.md: {listed}"]


def test_what_is_invalid_is_listed(text, tmp_path):
    assert listed_problems(text) == []
    damaged = tmp_path / "not-yet-met.md"
    damaged.write_text(not_yet_met.render(not_yet_met.rows() + bsu.rows([("swing", "damaged")])))
    assert listed_problems(text, str(damaged))
