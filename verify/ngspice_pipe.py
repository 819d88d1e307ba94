"""One ngspice process kept open (`ngspice -p`, commands on its standard input) so that many analyses
of one circuit pay for loading the kit's models once: a characterisation table of 36 transients costs
about 36 x 0.06 s instead of 36 x 0.5 s of start-up (`alter` between runs).

    with Session(deck_text, run_dir) as s:
        s.cmd("alter c_z = 1e-14", "tran 1n 10u", "wrdata out.txt v(z)")
        cols = s.table("out.txt")        # {vector name: numpy array}, "time" first

run_dir gets the run folder's .spiceinit (verify/ngspice_run.py: the kit's model paths and OSDI devices,
one thread) and is claimed until close() (ngspice_run.claim: a second run of this process in it at the
same time is an error, one of another process waits); PDK_ROOT / PDK are exported, as
verify.ngspice_deck does.
A command whose output has an error line raises ToolError (the session stays usable). A command that
runs longer than timeout seconds ends the session and raises ngspice_run.TimeOut."""
import os
import shutil
import subprocess
import threading

import numpy as np

from . import ngspice_run
from .tools import ToolError

MARK = "@@nimble-tail-done@@"
BAD = ("error", "fatal")


class Session:
    def __init__(self, deck, run_dir, name="deck", timeout=600):
        if shutil.which("ngspice") is None:
            raise ToolError("ngspice not found on PATH")
        self.run_dir, self.timeout = run_dir, timeout
        self.claim = ngspice_run.claim(run_dir)
        self.proc = self.log = None
        try:
            ngspice_run.write_spiceinit(run_dir)
            self.deck = os.path.join(run_dir, name + ".cir")
            with open(self.deck, "w") as f:
                f.write(deck.rstrip() + "\n")
            self.proc = subprocess.Popen(["ngspice", "-p"], cwd=run_dir, env=ngspice_run.environment(),
                                         stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                         text=True, bufsize=1)
            self.log = open(os.path.join(run_dir, name + ".log"), "w")
            self.cmd("set wr_singlescale", "set wr_vecnames", f"source {name}.cir")
        except BaseException:           # a deck that does not load: its process ends, its folder is freed
            self.close()
            raise

    def cmd(self, *lines):
        """Send command lines; return what ngspice printed for them (ToolError on an error line)."""
        text = "\n".join(lines)
        self.log.write(text + "\n")
        try:
            self.proc.stdin.write(f"{text}\necho {MARK}\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise ToolError(f"ngspice ended in {self.run_dir}")
        out = []
        fired = threading.Event()

        def hung():                     # a hung analysis ends the session
            fired.set()
            self.proc.kill()
        watchdog = threading.Timer(self.timeout, hung)
        watchdog.start()
        try:
            while True:
                line = self.proc.stdout.readline()
                if not line:
                    if fired.is_set():
                        raise ngspice_run.TimeOut(f"ngspice -p session ({lines[-1][:200]})", self.run_dir, self.timeout)
                    raise ToolError(f"ngspice ended in {self.run_dir} after: {lines[-1][:200]}\n" + "".join(out[-20:]))
                if line.strip() == MARK:
                    break
                out.append(line)
        finally:
            watchdog.cancel()
        self.log.write("".join(out))
        bad = [l.strip() for l in out if "->" not in l and l.strip().lower().startswith(BAD)
               or "could not find" in l.lower() or "unknown subckt" in l.lower()]
        if bad:
            raise ToolError(f"ngspice in {self.run_dir}: " + "; ".join(bad[:5]))
        return "".join(out)

    def table(self, name):
        """A wrdata file (wr_singlescale, wr_vecnames) as {vector: array}; its first column is time."""
        path = os.path.join(self.run_dir, name)
        with open(path) as f:
            head = f.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        return {h: data[:, k] for k, h in enumerate(head)}

    def close(self):
        if self.proc is not None and self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=20)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        if self.log is not None:
            self.log.close()
        self.claim.release()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
