"""The PCells as KLayout sees them: `klayout -zz -r`, parameters as strings."""
import os
import shutil
import subprocess

import pytest

from stscl.rules import kit_root

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(REPO, "tests", "cases", "klayout", "place_pcells.py")


def run_klayout(out, **params):
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(kit_root(), "libs.tech", "klayout"), REPO=REPO)
    args = ["klayout", "-zz", "-rd", f"out={out}"]
    for k, v in params.items():
        args += ["-rd", f"{k}={v}"]
    return subprocess.run(args + ["-r", SCRIPT], capture_output=True, text=True, env=env, timeout=300)


@pytest.mark.skipif(shutil.which("klayout") is None, reason="needs the klayout application")
def test_every_pcell_places_in_klayout(tmp_path):
    out = tmp_path / "lib.gds"
    proc = run_klayout(out)
    assert proc.returncode == 0, proc.stderr
    placed = [l for l in proc.stdout.splitlines() if l.startswith("placed ")]
    assert len(placed) == 5 and all("empty" not in l for l in placed), proc.stdout
    assert out.exists()


def test_bad_string_parameter_names_the_rule(tmp_path):
    proc = run_klayout(tmp_path / "bad.gds", bad="1")
    assert "Gat.a" in proc.stdout + proc.stderr
    assert "placed load_pair empty" in proc.stdout
