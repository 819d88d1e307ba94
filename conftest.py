"""Project-wide pytest hooks: `make test` ends with where its time went (a table of each stage's
time: a stage is a test module) and the one list of figures not yet met (reports/not-yet-met.md,
flow/not_yet_met.py)."""
import collections
import os

import pytest

_seconds = collections.defaultdict(float)     # stage (test module) -> setup + call + teardown time
_tests = collections.Counter()                # stage -> tests run
_failed = collections.Counter()               # stage -> tests failed or errored


@pytest.fixture(scope="session")
def routed_block():
    """make block's flow once a session, writing nothing outside build/ (about 4 min on 2 cores): its
    build/block/block.md. tests/test_block.py checks it; tests/test_block_supply.py builds its netlist."""
    from flow import block
    assert block.main(["--no-write"]) == 0
    return open(os.path.join(block.BUILD, "block.md")).read()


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
    terminalreporter.section("figures not yet met")
    terminalreporter.write_line(not_yet_met.summary())
