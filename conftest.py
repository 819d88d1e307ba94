"""Project-wide pytest hooks: `make test` ends with where its time went (a table of each stage's
time: a stage is a test module) and the one list of figures not yet met (reports/not-yet-met.md,
flow/not_yet_met.py).

`make test` runs the modules side by side, one pytest-xdist worker per core (`--dist loadgroup`): each
module is one xdist group, so its module- and session-scoped fixtures are built once, on one worker;
modules that run one flow in the same run folders (SHARED) are one group, run one after the other
(build/ outputs that any module may build, the extracted cells, the limits, the tiled ring, are built
under a file lock by whichever asks first). Groups start longest first (SECONDS: each module's time in
the last measured run; a module not there comes after them), so that no worker is left with a long
module at the end."""
import collections
import os
import time

import pytest

_seconds = collections.defaultdict(float)     # stage (test module) -> setup + call + teardown time
_tests = collections.Counter()                # stage -> tests run
_failed = collections.Counter()               # stage -> tests failed or errored
_started = time.time()

# modules that share run folders with another module's flow: {module: the group (a module) it runs in}
SHARED = {
    "tests/test_block_supply.py": "tests/test_block.py",        # the routed block: routed_block, build/block
    "tests/test_proof_supply.py": "tests/test_block.py",        # flow.proof_supply's bench, used by block_supply
    "tests/test_proof_ring.py": "tests/test_tiles.py",          # the tiled ring: build/tiles
    "tests/test_output_cap.py": "tests/test_tiles.py",          # build/output_cap: flow.proof_ring measures C_M there
    "tests/test_pdp.py": "tests/test_tiles.py",                 # build/pdp: flow.proof_ring's own C (flow.pdp)
    "tests/test_supply_delay.py": "tests/test_tiles.py",        # flow.pdp's bench
    "tests/test_sizing_reproduces.py": "sizing/test_converters.py",  # build/sizing/<deck>: tables read after
    "sizing/test_sizing.py": "sizing/test_converters.py",            # the run (sizing/spice.py table)
    "sizing/test_replica_bias.py": "sizing/test_converters.py",
    "tests/test_converters.py": "sizing/test_converters.py",
    "tests/test_no_logic_dc.py": "sizing/test_converters.py",
    "tests/test_pvt.py": "tests/test_postlayout.py",            # build/postlayout/<cell>/<point>
    "tests/test_ngspice_runs.py": "tests/test_postlayout.py",
    "tests/test_faults.py": "tests/test_postlayout.py",         # flow.faults simulates with flow.postlayout
    "tests/test_datasheets.py": "tests/test_liberty.py",        # flow.toggle_bench on flow.liberty_bench
}
# seconds per module, `make test` on 2 cores (CI=true taskset -c 0,1 bash .ci/run on 586cfbe; tests/test_damage.py and
# tests/test_lvs_setups.py from issue 22's tree, pytest -n 2 on taskset -c 2-5): the order groups start in, longest first
SECONDS = {
    "tests/test_cells.py": 1507, "sizing/test_converters.py": 733, "tests/test_pvt.py": 314,
    "tests/test_damage.py": 474, "tests/test_proof_ring.py": 275, "tests/test_block.py": 275,
    "tests/test_pdp.py": 202, "tests/test_tiles.py": 180, "tests/test_tail_current.py": 165,
    "tests/test_faults.py": 140, "tests/test_postlayout.py": 138, "tests/test_sizing_reproduces.py": 118,
    "tests/test_supply_delay.py": 87, "verify/test_nwb1.py": 86, "tests/test_converters.py": 78,
    "tests/test_signoff.py": 73, "tests/test_liberty.py": 58, "tests/test_block_supply.py": 29,
    "tests/test_proof_supply.py": 26, "tests/test_output_cap.py": 25, "tests/test_bias_coupling.py": 25,
    "tests/test_extraction.py": 24, "sizing/test_replica_bias.py": 15, "tests/test_magic_drc.py": 14,
    "tests/test_datasheets.py": 13, "tests/test_klayout_library.py": 12,
    "tests/test_lvs_setups.py": 107, "tests/test_pcell_ranges.py": 64,
}


def group_of(module):
    return SHARED.get(module, module)


def pytest_collection_modifyitems(config, items):
    """Each test into its module's xdist group; the groups longest first (the order pytest-xdist hands
    them out with --no-loadscope-reorder), each group's tests in collection order."""
    per_group = collections.defaultdict(float)
    for module, s in SECONDS.items():
        per_group[group_of(module)] += s
    first = {}
    for k, item in enumerate(items):
        g = group_of(item.nodeid.split("::")[0])
        item.add_marker(pytest.mark.xdist_group(name=g))
        first.setdefault(g, k)
    items.sort(key=lambda it: (-per_group.get(group_of(it.nodeid.split("::")[0]), 0.0),
                               first[group_of(it.nodeid.split("::")[0])]))


@pytest.fixture(scope="session")
def routed_block():
    """make block's flow once a session, writing nothing outside build/ (about 4 min on 2 cores): its
    build/block/block.md. tests/test_block.py checks it; tests/test_block_supply.py builds its netlist."""
    from flow import block
    assert block.main(["--no-write"]) == 0
    return open(os.path.join(block.BUILD, "block.md")).read()


@pytest.fixture(scope="session")
def converter_points():
    """sizing.converters.checked at every point, today's CDL, once a session: sizing/test_converters.py
    checks every point, tests/test_converters.py its tt 27 C 1.2 V point (one xdist group: SHARED)."""
    from sizing import converters
    return converters.checked(tag="conv_test")


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _seconds[stage] += report.duration
    if report.when == "call":
        _tests[stage] += 1
    if report.failed:
        _failed[stage] += 1


def stage_table(seconds, tests, failed):
    """Markdown-ish table of the stages, slowest first, and the total."""
    rows = ["| stage | tests | failed | time (s) | share |", "|---|---|---|---|---|"]
    total = sum(seconds.values()) or 1.0
    for stage, s in sorted(seconds.items(), key=lambda kv: -kv[1]):
        rows.append(f"| {stage} | {tests[stage]} | {failed[stage]} | {s:.0f} | {100 * s / total:.1f} % |")
    rows.append(f"| all | {sum(tests.values())} | {sum(failed.values())} | {total:.0f} | 100 % |")
    return "\n".join(rows)


def pytest_terminal_summary(terminalreporter):
    from flow import not_yet_met
    terminalreporter.section("time per stage")
    terminalreporter.write_line(stage_table(_seconds, _tests, _failed))
    terminalreporter.write_line(f"wall time {time.time() - _started:.0f} s (stages run side by side: "
                                f"their times add up to more)")
    terminalreporter.section("figures not yet met")
    terminalreporter.write_line(not_yet_met.summary())
