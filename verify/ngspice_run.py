"""The run folder of an ngspice run and the environment it runs in: the one place the project's
ngspice runners take them from (verify/ngspice_deck.py run, which sizing/spice.py run calls, and
verify/ngspice_pipe.py Session; tests/test_ngspice_runs.py fails on code that starts ngspice
elsewhere).

  write_spiceinit(run_dir) -> run_dir/.spiceinit: the kit's (its model search path, OSDI devices)
                              followed by ONE_THREAD (rewritten only when its text differs)
  claim(run_dir)           -> run_dir held until release(): SharedFolder when another run of this
                              process holds it (a flow's naming fault); a wait while another process
                              holds it (flock on run_dir/.ngspice.lock: a test module beside this one
                              running the same deck), so that two runs at once never share a folder
  environment()            -> os.environ with PDK_ROOT / PDK set as the kit's .spiceinit reads them
  TimeOut(what, run_dir, seconds) -> the error a runner raises when a run outlasts its time-out (not a
                              ToolError: no handler of a tool's finding takes a time-out for one)
  one_folder_each(runs)    -> [(what, folder)] of runs to be made in parallel: SharedFolder naming two of
                              them that map to one folder

ONE_THREAD: ngspice 45 runs every deck on two OpenMP threads; OMP_NUM_THREADS=1 in its environment
does not change that, `set num_threads=1` in the .spiceinit it reads does (its process then shows
`Threads: 1` in /proc/<pid>/status: tests/test_ngspice_runs.py reads it for each runner)."""
import fcntl
import os
import threading

from stscl.rules import kit_root

ONE_THREAD = "set num_threads=1"
LOCK = ".ngspice.lock"


def kit_spiceinit():
    return os.path.join(kit_root(), "libs.tech", "ngspice", ".spiceinit")


def spiceinit_text():
    """The kit's .spiceinit, then ONE_THREAD on a line of its own."""
    with open(kit_spiceinit()) as f:
        kit = f.read()
    return (kit.rstrip("\n") + "\n\n* one thread per ngspice process (nimble-tail: verify/ngspice_run.py)\n"
            + ONE_THREAD + "\n")


def write_spiceinit(run_dir):
    """run_dir/.spiceinit = spiceinit_text() (run_dir made if missing); returns its path."""
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(run_dir, ".spiceinit")
    want = spiceinit_text()
    if os.path.exists(path):
        with open(path) as f:
            if f.read() == want:
                return path
    with open(path, "w") as f:
        f.write(want)
    return path


class SharedFolder(RuntimeError):
    """Two runs of one process that would use one run folder at the same time."""


_HELD = set()                   # run folders this process holds (its threads' runs)
_HELD_LOCK = threading.Lock()


class Claim:
    """A run folder held until release(): by this process an error to claim twice (two of its runs at
    once would share the folder: a naming fault of the flow), by another process (a test module run
    beside this one, pytest-xdist) a wait until that one releases it (flock on run_dir/LOCK)."""

    def __init__(self, run_dir):
        os.makedirs(run_dir, exist_ok=True)
        self.path = os.path.join(os.path.abspath(run_dir), LOCK)
        with _HELD_LOCK:
            if self.path in _HELD:
                raise SharedFolder(f"{os.path.dirname(self.path)}: another ngspice run is using this folder "
                                   f"(two runs at once must not share a run folder)")
            _HELD.add(self.path)
        try:
            self.fh = open(self.path, "w")
            fcntl.flock(self.fh, fcntl.LOCK_EX)
        except BaseException:
            with _HELD_LOCK:
                _HELD.discard(self.path)
            raise

    def release(self):
        if not self.fh.closed:
            fcntl.flock(self.fh, fcntl.LOCK_UN)
            self.fh.close()
            with _HELD_LOCK:
                _HELD.discard(self.path)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.release()


def claim(run_dir):
    return Claim(run_dir)


def environment():
    """The environment of an ngspice run: this process's, with PDK_ROOT and PDK naming the kit."""
    return dict(os.environ, PDK_ROOT=os.path.dirname(kit_root()), PDK=os.path.basename(kit_root()))


class TimeOut(Exception):
    """A run that outlasted its time-out; its message names the run and the time-out."""

    def __init__(self, what, run_dir, seconds):
        super().__init__(f"ngspice time-out: {what} in {run_dir} ran longer than {seconds:g} s")


def one_folder_each(runs):
    """runs: [(what, folder)] to be made at the same time. Returns them; SharedFolder names the first
    two that map to one folder."""
    seen = {}
    for what, folder in runs:
        key = os.path.abspath(folder)
        if key in seen:
            raise SharedFolder(f"{seen[key]} and {what} would run in one folder, {key}")
        seen[key] = what
    return runs
