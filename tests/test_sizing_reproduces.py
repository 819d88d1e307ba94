"""The committed sizing is what our own simulation gives now: rerun ngspice, compare."""
import json
import math
import os

import pytest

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
def fresh(tmp_path_factory):
    out = tmp_path_factory.mktemp("sizing")
    assert run.main(str(out)) == 0
    with open(os.path.join(out, "sizing", "sizing.json")) as f:
        return json.load(f)


def test_sizing_json_reproduces(fresh):
    _walk(fresh, sizing_data.data())


def test_devices_and_swing_exactly(fresh):
    committed = sizing_data.data()
    assert fresh["devices"] == committed["devices"]
    assert (fresh["V_SW"], fresh["V_SW_sfb_core"], fresh["I_SS"]) == \
        (committed["V_SW"], committed["V_SW_sfb_core"], committed["I_SS"])
