"""Every ngspice run of the project: started by one of the runners only, on one thread, in a folder
of its own.

- Who starts ngspice: a scan (ast) of every .py under flow/ sizing/ verify/ stscl/ finds each call
  that starts a process naming ngspice, each Popen, each command list or name holding the ngspice
  program, each command line `ngspice -...` in a string and each libngspice; only the runners
  (RUNNERS) may. Damaged copies: a runner's own source put elsewhere, and small modules that start
  ngspice in other ways, are found.
- One thread: a deck whose transient lasts a few seconds, run through each runner (sizing/spice.py
  run, verify/ngspice_deck.py run, verify/ngspice_pipe.py Session); the running ngspice process's
  `Threads:` of /proc/<pid>/status is read while it runs and must be 1 at every reading. Damaged
  copy: the run folder's .spiceinit written without `set num_threads=1` gives more than one.
- One folder per run: each grid a flow runs in parallel maps its points to distinct run folders
  (ngspice_run.one_folder_each); a damaged naming (a coordinate dropped) maps two points to one.
  Two runs of one process in one folder at the same time: the second is refused (ngspice_run.claim);
  with the claim made a no-op (the damaged copy) it is not. A run of another process (a test module
  beside this one under pytest-xdist) in a folder this one holds waits until it is released; with the
  claim a no-op it does not wait.
"""
import ast
import os
import pathlib
import re
import subprocess
import sys
import threading
import time

import pytest

from flow import pdp, postlayout as pl, proof_ring, pvt, supply_delay, tail_current
from sizing import spice
from stscl import cell_registry
from verify import ngspice_deck, ngspice_pipe, ngspice_run

import planted

CLAIM_HOLDS_NOTHING = "ngspice_claim_holds_nothing.patch"
WITHOUT_ONE_THREAD = "ngspice_spiceinit_without_one_thread.patch"

ROOT = cell_registry.ROOT
SCANNED = ("flow", "sizing", "verify", "stscl")
RUNNERS = ("verify/ngspice_deck.py", "verify/ngspice_pipe.py")

# --- who starts ngspice

STARTERS = re.compile(r"^(subprocess\.(run|call|check_call|check_output|Popen|getoutput|getstatusoutput)"
                      r"|os\.(system|popen|exec\w*|spawn\w*|posix_spawn\w*)|asyncio\.create_subprocess_\w+"
                      r"|pty\.spawn|(\w+\.)*run_logged|Popen|run_logged)$")
COMMAND_LINE = re.compile(r"(^|[\s/])ngspice\s+-\w")


def _program(value):
    """Whether a string constant names the ngspice program."""
    v = value.strip()
    return v == "ngspice" or v.endswith("/ngspice")


def _dotted(node):
    if isinstance(node, ast.Name):
        return node.id
    if isinstance(node, ast.Attribute):
        base = _dotted(node.value)
        return f"{base}.{node.attr}" if base else node.attr
    return ""


def _strings(node):
    return [n.value for n in ast.walk(node) if isinstance(n, ast.Constant) and isinstance(n.value, str)]


def starts(source, path="<source>"):
    """[(line, what)] of every place in source that starts ngspice or may (see the module docstring)."""
    found = []
    for node in ast.walk(ast.parse(source, path)):
        if isinstance(node, ast.Call):
            name = _dotted(node.func)
            if name.split(".")[-1] == "Popen":
                found.append((node.lineno, f"Popen: {name}"))
            elif STARTERS.match(name) and any(_program(s) or COMMAND_LINE.search(s)
                                              for a in node.args + [k.value for k in node.keywords]
                                              for s in _strings(a)):
                found.append((node.lineno, f"{name} with ngspice in its arguments"))
        elif isinstance(node, (ast.List, ast.Tuple)) and node.elts:
            first = node.elts[0]
            if isinstance(first, ast.Constant) and isinstance(first.value, str) and _program(first.value):
                found.append((node.lineno, "a command list whose program is ngspice"))
        elif isinstance(node, (ast.Assign, ast.AnnAssign)) and isinstance(node.value, ast.Constant) \
                and isinstance(node.value.value, str) and _program(node.value.value):
            found.append((node.lineno, "a name given the ngspice program"))
        elif isinstance(node, ast.Constant) and isinstance(node.value, str):
            if "libngspice" in node.value:
                found.append((node.lineno, "the ngspice shared library"))
            elif COMMAND_LINE.search(node.value):
                found.append((node.lineno, "an ngspice command line"))
    return sorted(set(found))


def sources():
    out = []
    for top in SCANNED:
        for d, _, files in os.walk(os.path.join(ROOT, top)):
            out += [os.path.join(d, f) for f in files if f.endswith(".py")]
    return sorted(out)


def test_only_the_runners_start_ngspice():
    files = sources()
    assert len(files) > 100, f"only {len(files)} sources found under {SCANNED}"
    bad = []
    for path in files:
        rel = os.path.relpath(path, ROOT)
        if rel in RUNNERS:
            continue
        bad += [f"{rel}:{line}: {what}" for line, what in starts(open(path).read(), path)]
    assert not bad, "ngspice started outside verify/ngspice_deck.py and verify/ngspice_pipe.py:\n" + "\n".join(bad)


def test_the_scan_finds_the_runners_and_damaged_copies():
    """Each runner's own start is found (so a copy of it elsewhere fails the test above), and so are
    other ways of starting ngspice."""
    for rel in RUNNERS:
        assert starts(open(os.path.join(ROOT, rel)).read()), f"the scan does not see {rel}'s ngspice"
    damaged = {
        "run": 'import subprocess\nsubprocess.run(["ngspice", "-b", "x.cir"], cwd="d")\n',
        "list first": 'import subprocess\ncmd = ["ngspice", "-b", "x.cir"]\nsubprocess.run(cmd)\n',
        "name": 'import subprocess\nexe = "ngspice"\nsubprocess.run([exe, "-b", "x.cir"])\n',
        "path": 'import subprocess\nsubprocess.check_output(["/usr/bin/ngspice", "-b", "x.cir"])\n',
        "shell": 'import os\nos.system("ngspice -b deck.cir > log")\n',
        "popen": 'import subprocess\np = subprocess.Popen(cmd, stdin=subprocess.PIPE)\n',
        "run_logged": 'from verify.tools import run_logged\nrun_logged(["ngspice", "-b", "x.cir"], "d", "x")\n',
        "library": 'import ctypes\nlib = ctypes.CDLL("libngspice.so")\n',
    }
    for what, text in damaged.items():
        assert starts(text), f"the scan misses a damaged module ({what}): {text}"
    assert not starts('import shutil\nok = shutil.which("ngspice")\nmsg = f"ngspice printed no {1}"\n')


# --- one thread

# an NMOS inverter on the kit's models: a transient of a few seconds on one thread
DECK = """* one ngspice thread
.lib cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 0 1n 1n 5n 10n)
XM1 out in 0 0 sg13_lv_nmos w=1u l=0.13u
r1 vdd out 10k
"""
TRAN = "tran 1n 30u"
CONTROL = f".control\n{TRAN}\n.endc\n.end\n"


def _status(pid):
    fields = {}
    with open(f"/proc/{pid}/status") as f:
        for line in f:
            key, _, val = line.partition(":")
            fields[key] = val.strip()
    return fields


def _our_ngspice(run_dir):
    """Threads of every ngspice child of this process running in run_dir: {pid: threads}."""
    want, out = os.path.realpath(run_dir), {}
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            st = _status(pid)
            if st.get("Name") != "ngspice" or int(st.get("PPid", -1)) != os.getpid():
                continue
            if os.path.realpath(os.readlink(f"/proc/{pid}/cwd")) != want:
                continue
            out[int(pid)] = int(st["Threads"])
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue            # a process that ended while it was read
    return out


def threads_while(run, run_dir):
    """Run run() in a thread; read the thread count of its ngspice process (in run_dir) every 20 ms
    while it runs. Returns [threads per reading]; an error of run() is raised."""
    err = []

    def body():
        try:
            run()
        except BaseException as e:
            err.append(e)
    t = threading.Thread(target=body)
    t.start()
    readings = []
    while t.is_alive():
        readings += list(_our_ngspice(run_dir).values())
        time.sleep(0.02)
    t.join()
    if err:
        raise err[0]
    return readings


def _deck_run(run_dir):
    ngspice_deck.run(DECK + CONTROL, str(run_dir), "threads", timeout=300)


def _sizing_run(run_dir):
    saved = spice.BUILD
    spice.BUILD = pathlib.Path(run_dir).parent          # build/sizing/<name>: here, <tmp>/<name>
    try:
        spice.run(pathlib.Path(run_dir).name, DECK + CONTROL, timeout=300)
    finally:
        spice.BUILD = saved


def _session_run(run_dir):
    with ngspice_pipe.Session(DECK + ".end\n", str(run_dir), "threads", timeout=300) as s:
        s.cmd(TRAN)


RUNS = {"sizing/spice.py run": _sizing_run,
        "verify/ngspice_deck.py run": _deck_run,
        "verify/ngspice_pipe.py Session": _session_run}


def thread_readings(runner, run_dir):
    """[threads of runner's ngspice process at each reading, whether the run folder's .spiceinit holds
    ngspice_run.ONE_THREAD]."""
    readings = threads_while(lambda: RUNS[runner](run_dir), run_dir)
    return [readings, ngspice_run.ONE_THREAD in open(os.path.join(run_dir, ".spiceinit")).read().splitlines()]


@pytest.mark.parametrize("runner", list(RUNS))
def test_each_runner_runs_ngspice_on_one_thread(runner, tmp_path):
    readings, line = thread_readings(runner, str(tmp_path / "one"))
    assert len(readings) >= 10, f"{runner}: {len(readings)} readings of its ngspice process (too short a run to read)"
    assert set(readings) == {1}, f"{runner}: ngspice threads read {sorted(set(readings))}"
    assert line


@pytest.mark.parametrize("runner", list(RUNS))
def test_without_the_line_ngspice_runs_more_threads(runner, tmp_path):
    """The damaged copy (tests/planted/ngspice_spiceinit_without_one_thread.patch): the run folder's
    .spiceinit without `set num_threads=1` (the kit's alone)."""
    r = planted.call(WITHOUT_ONE_THREAD, "test_ngspice_runs:thread_readings", str(tmp_path / "copy"), runner,
                     str(tmp_path / "kit_only"))
    assert r.raised == "", r.output[-2000:]
    readings, line = r.value
    assert not line
    assert readings and max(readings) > 1, f"{runner}: threads read {sorted(set(readings))} without the line"


# --- one folder per run

def _grids():
    """{flow: (points, the flow's run folder of a point, a damaged naming that drops a coordinate)}."""
    cells = pl.logic_cells()
    return {
        "pvt": (pvt.points(), lambda j: pl.run_dir_of(*j[:4], **j[4]),
                lambda j: pl.run_dir_of(*j[:4])),                    # I_SS dropped (and the step it sets)
        "postlayout": ([j + ({},) for j in pl.jobs_for(cells)], lambda j: pl.run_dir_of(*j[:4], **j[4]),
                       lambda j: pl.run_dir_of(j[0], j[1], j[2], 0.7)),           # VDD dropped
        "pdp": (pdp.points(), lambda p: pdp.run_dir_of(*p), lambda p: pdp.run_dir_of(p[0], 10e-15)),
        "supply_delay": (supply_delay.points(), lambda p: supply_delay.run_dir_of(*p),
                         lambda p: supply_delay.run_dir_of(p[0], 0.7)),
        "tail_current": (tail_current.points(cells), lambda p: tail_current.run_dir_of(*p),
                         lambda p: tail_current.run_dir_of(p[0], p[1], 27)),
        "proof_ring": (proof_ring.points(), lambda p: os.path.join(proof_ring.BUILD, proof_ring.point_name(*p)),
                       lambda p: os.path.join(proof_ring.BUILD, proof_ring.point_name(p[0], p[1], 10e-15))),
    }


@pytest.mark.parametrize("flow", ["pvt", "postlayout", "pdp", "supply_delay", "tail_current", "proof_ring"])
def test_every_point_of_a_grid_has_its_own_folder(flow):
    pts, folder, damaged = _grids()[flow]
    assert len(pts) > 1
    ngspice_run.one_folder_each([(p, folder(p)) for p in pts])
    with pytest.raises(ngspice_run.SharedFolder):
        ngspice_run.one_folder_each([(p, damaged(p)) for p in pts])


def test_the_pvt_folders_carry_the_tail_current():
    """The twin of a 10 nA point at 1 nA: another folder and another deck name."""
    a = [j for j in pvt.points(["stscl_buf"]) if j[1:4] == ("tt", 27, 0.7)]
    assert len(a) == 2 and a[0][4]["i_ss"] != a[1][4]["i_ss"]
    assert len({pl.run_dir_of(*j[:4], **j[4]) for j in a}) == 2
    assert len({pl.coordinates(*j[1:4], j[4]["i_ss"]) for j in a}) == 2


def test_sizing_refuses_two_decks_of_one_name():
    with pytest.raises(ngspice_run.SharedFolder):
        spice.run_many([("twice", "* a\n.end\n"), ("twice", "* b\n.end\n")])


def second_run_in_a_held_folder(folder):
    """A batch run in a folder a Session of this process holds: "refused" or "ran"."""
    with ngspice_pipe.Session(DECK + ".end\n", folder, "held"):
        try:
            ngspice_deck.run(DECK + ".control\nop\n.endc\n.end\n", folder, "second")
        except ngspice_run.SharedFolder as e:
            assert "another ngspice run" in str(e)
            return "refused"
    return "ran"


def test_a_second_run_in_a_busy_folder_is_refused(tmp_path):
    """A Session holds its folder: a batch run there at the same time is refused; in a copy whose claim
    holds nothing (tests/planted/ngspice_claim_holds_nothing.patch) it runs."""
    assert second_run_in_a_held_folder(str(tmp_path / "busy")) == "refused"
    r = planted.call(CLAIM_HOLDS_NOTHING, "test_ngspice_runs:second_run_in_a_held_folder", str(tmp_path / "copy"),
                     str(tmp_path / "busy_in_copy"))
    assert (r.raised, r.value) == ("", "ran"), r.output[-2000:]


# the release time is read while the folder is still held: a waiter can start only after it
HOLDER = """
import sys, time
from verify import ngspice_run
with ngspice_run.claim(sys.argv[1]):
    print("held", flush=True)
    time.sleep(float(sys.argv[2]))
    released = time.time()
print("released %.6f" % released, flush=True)
"""


def run_beside_a_holder(folder, hold=2.0):
    """Another process holds folder for `hold` s; a batch run there from this one: [when it started,
    when the other released] (s since the epoch)."""
    p = subprocess.Popen([sys.executable, "-c", HOLDER, folder, str(hold)], cwd=os.getcwd(), text=True,
                         stdout=subprocess.PIPE)
    assert p.stdout.readline().strip() == "held"
    started = {}
    real_run = subprocess.run

    def timed(*a, **kw):
        started.setdefault("t", time.time())
        return real_run(*a, **kw)
    subprocess.run = timed
    try:
        ngspice_deck.run(DECK + ".control\nop\n.endc\n.end\n", folder, "waiting")
    finally:
        subprocess.run = real_run
    released = float(p.stdout.readline().split()[1])
    p.wait(timeout=60)
    return [started["t"], released]


def test_a_run_waits_while_another_process_holds_its_folder(tmp_path):
    """A run of another process (a test module beside this one) in a folder held here waits for it; in
    a copy whose claim holds nothing it starts at once."""
    start, released = run_beside_a_holder(str(tmp_path / "shared"))
    assert start >= released
    r = planted.call(CLAIM_HOLDS_NOTHING, "test_ngspice_runs:run_beside_a_holder", str(tmp_path / "copy"),
                     str(tmp_path / "shared_in_copy"))
    assert r.raised == "", r.output[-2000:]
    start, released = r.value
    assert start < released
