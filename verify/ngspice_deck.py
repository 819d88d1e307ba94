"""Run one ngspice deck in batch in a folder under build/, with the run folder's .spiceinit beside it
(verify/ngspice_run.py: the kit's model paths and OSDI devices, one thread), the folder claimed for
the run (ngspice_run.claim: a second run of this process in it at the same time is an error, one of
another process waits) and PDK_ROOT / PDK exported, as sizing/spice.py does."""
import os
import shutil
import subprocess

from . import ngspice_run
from .tools import ToolError


def run(deck, run_dir, name="deck", timeout=120):
    """Write run_dir/<name>.cir, run `ngspice -b`, return its stdout; ToolError on any error line,
    ngspice_run.TimeOut when it runs longer than timeout seconds."""
    if shutil.which("ngspice") is None:
        raise ToolError("ngspice not found on PATH")
    with ngspice_run.claim(run_dir):
        ngspice_run.write_spiceinit(run_dir)
        with open(os.path.join(run_dir, name + ".cir"), "w") as f:
            f.write(deck)
        try:
            proc = subprocess.run(["ngspice", "-b", name + ".cir"], cwd=run_dir, env=ngspice_run.environment(),
                                  capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise ngspice_run.TimeOut(f"{name}.cir", run_dir, timeout) from None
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
