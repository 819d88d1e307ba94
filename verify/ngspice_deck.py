"""Run one ngspice deck in batch in a folder under build/, with the kit's .spiceinit copied beside
it (the kit's model paths and OSDI devices) and PDK_ROOT / PDK exported, as sizing/spice.py does."""
import os
import shutil
import subprocess

from stscl.rules import kit_root
from .tools import ToolError


def run(deck, run_dir, name="deck", timeout=120):
    """Write run_dir/<name>.cir, run `ngspice -b`, return its stdout; ToolError on any error line."""
    if shutil.which("ngspice") is None:
        raise ToolError("ngspice not found on PATH")
    os.makedirs(run_dir, exist_ok=True)
    shutil.copyfile(os.path.join(kit_root(), "libs.tech", "ngspice", ".spiceinit"), os.path.join(run_dir, ".spiceinit"))
    with open(os.path.join(run_dir, name + ".cir"), "w") as f:
        f.write(deck)
    env = dict(os.environ, PDK_ROOT=os.path.dirname(kit_root()), PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", name + ".cir"], cwd=run_dir, env=env, capture_output=True,
                          text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    text = proc.stdout + "\n" + proc.stderr
    with open(os.path.join(run_dir, name + ".log"), "w") as f:
        f.write(text)
    bad = [l for l in text.splitlines() if l.lower().startswith(("error", "fatal")) or "cannot find" in l.lower()
           or "unknown subckt" in l.lower() or "could not find" in l.lower()]
    if proc.returncode != 0 or bad:
        raise ToolError(f"ngspice failed on {run_dir}/{name}.cir (rc {proc.returncode}): " + "; ".join(bad[:5]))
    return proc.stdout


def value(stdout, key):
    """The number ngspice printed as `key = <number>`."""
    for line in stdout.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[0].lower() == key.lower() and parts[1] == "=":
            return float(parts[2])
    raise KeyError(f"ngspice printed no {key}")
