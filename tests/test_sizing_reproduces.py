"""The committed sizing is what our own simulation gives now: rerun ngspice, compare sizing.json
and reports/sizing.md (issue 29: the report kept current)."""
import json
import math
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

from sizing import run
from stscl import sizing_data


def _walk(a, b, path=""):
    if isinstance(a, dict):
        assert set(a) == set(b), f"{path}: keys differ"
        for k in a:
            _walk(a[k], b[k], f"{path}.{k}")
    elif isinstance(a, list):
        assert len(a) == len(b), f"{path}: lengths differ"
        for i, (x, y) in enumerate(zip(a, b)):
            _walk(x, y, f"{path}[{i}]")
    elif isinstance(a, float) and isinstance(b, float):
        assert math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-18), f"{path}: {a} != {b}"
    else:
        assert a == b, f"{path}: {a!r} != {b!r}"


@pytest.fixture(scope="module")
def fresh_root(tmp_path_factory):
    out = tmp_path_factory.mktemp("sizing")
    assert run.main(str(out)) == 0
    return str(out)


@pytest.fixture(scope="module")
def fresh(fresh_root):
    with open(os.path.join(fresh_root, "sizing", "sizing.json")) as f:
        return json.load(f)


def committed_report():
    with open(os.path.join(ROOT, "reports", "sizing.md")) as f:
        return f.read()


def test_the_report_is_todays(fresh_root):
    with open(os.path.join(fresh_root, "reports", "sizing.md")) as f:
        assert f.read() == committed_report(), "run make sizing"


def test_sizing_json_reproduces(fresh):
    _walk(fresh, sizing_data.data())


def test_devices_and_swing_exactly(fresh):
    committed = sizing_data.data()
    assert fresh["devices"] == committed["devices"]
    assert (fresh["V_SW"], fresh["V_SW_sfb_core"], fresh["I_SS"]) == \
        (committed["V_SW"], committed["V_SW_sfb_core"], committed["I_SS"])


def test_a_stale_report_is_told(fresh_root):
    """The committed report with one figure changed (its first decimal digit moved by one) no longer
    equals the fresh one."""
    import re
    text = committed_report()
    m = re.search(r"\d\.(\d)", text)
    stale = text[:m.start(1)] + str((int(m[1]) + 1) % 10) + text[m.end(1):]
    with open(os.path.join(fresh_root, "reports", "sizing.md")) as f:
        assert f.read() != stale
