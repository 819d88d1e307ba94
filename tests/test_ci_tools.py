"""The tool check of CI's set-up (.ci/check-tools, run by .ci/run before make test): it passes on this
machine, and stops with one line naming what is missing when the kit is not in PDK_ROOT (a PDK_ROOT
holding only the made-up kit `nokit`), when a kit file, OpenROAD-flow-scripts, the kit's Python or any
one program is missing, or when two are missing at once. Also: .gitignore hides the run output the flows
write, and .ci/run installs before it checks and checks before it tests."""
import os
import shutil
import subprocess

import pytest

from stscl.cell_registry import ROOT

CHECK = os.path.join(ROOT, ".ci", "check-tools")
PROGRAMS = ("ngspice", "magic", "netgen", "klayout", "openroad", "sta", "yosys", "iverilog", "vvp", "make",
            "git", "patch", "python3")
SHELL_TOOLS = ("bash", "grep", "sed", "tr", "ls", "head", "cut", "dirname", "id")


def check(env=None, **changes):
    e = dict(os.environ if env is None else env)
    e.update(changes)
    p = subprocess.run(["bash", CHECK], capture_output=True, text=True, env=e, stdin=subprocess.DEVNULL,
                       timeout=120)
    return p.returncode, p.stdout.splitlines(), p.stderr


def bin_without(tmp_path, *left_out):
    """A PATH of one folder linking every program the check looks for (and the shell tools it uses)
    but those left out."""
    d = tmp_path / "bin"
    d.mkdir()
    for name in PROGRAMS + SHELL_TOOLS:
        if name in left_out:
            continue
        real = shutil.which(name)
        assert real, f"{name} is not on this machine's PATH"
        if name == "python3":       # the pyenv shim needs the rest of pyenv's PATH: link the program
            real = subprocess.run([real, "-c", "import sys; print(sys.executable)"], capture_output=True,
                                  text=True, check=True).stdout.strip()
        os.symlink(real, d / name)
    return str(d)


def test_the_check_passes_here():
    rc, lines, err = check()
    assert rc == 0, lines + [err]
    assert all(l.startswith("check-tools: ") for l in lines)
    for name in PROGRAMS:
        assert any(l.startswith(f"check-tools: {name} /") for l in lines), name
    assert any("kit ihp-sg13g2 at" in l for l in lines)


def test_a_pdk_root_holding_only_nokit_is_one_line_naming_the_kit(tmp_path):
    (tmp_path / "nokit").mkdir()
    rc, lines, _ = check(PDK_ROOT=str(tmp_path))
    assert rc == 1
    assert lines == [f"check-tools: missing: the kit ihp-sg13g2 is not in PDK_ROOT={tmp_path} (it holds: nokit)"]


def test_pdk_root_unset(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    rc, lines, _ = check(env)
    assert rc == 1 and len(lines) == 1 and "PDK_ROOT is not set" in lines[0]


def test_a_kit_without_its_lvs_script_is_named(tmp_path):
    """A copy of the kit's tree (links) with run_lvs.py left out: the one missing file is named."""
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    for f in ("libs.tech/klayout/tech/drc/run_drc.py", "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
              "libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models/cornerMOSlv.lib",
              "libs.tech/magic/ihp-sg13g2.magicrc", "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
              "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"):
        dst = tmp_path / "ihp-sg13g2" / f
        dst.parent.mkdir(parents=True, exist_ok=True)
        os.symlink(os.path.join(kit, f), dst)
    rc, lines, _ = check(PDK_ROOT=str(tmp_path))
    assert rc == 1
    assert lines == ["check-tools: missing: the kit file $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"]


def test_orfs_missing_is_named(tmp_path):
    (tmp_path / "nokit").mkdir()
    rc, lines, _ = check(FLOW_HOME=str(tmp_path / "nokit"))
    assert rc == 1 and lines == [f"check-tools: missing: OpenROAD-flow-scripts with platform ihp-sg13g2 at "
                                 f"FLOW_HOME={tmp_path / 'nokit'}"]


@pytest.mark.parametrize("exe", ["true", "no site-packages"])
def test_a_kit_python_that_cannot_run_the_decks_is_named(exe, tmp_path):
    """/bin/true exits 0 on any command line; the kit's Python without its site-packages (python -S)
    cannot import klayout: both are told."""
    if exe == "true":
        exe = shutil.which("true")
    else:
        exe = str(tmp_path / "python_no_site")
        with open(exe, "w") as f:
            f.write(f"#!/bin/sh\nexec {os.environ['PYTHON_EXE']} -I -S \"$@\"\n")
        os.chmod(exe, 0o755)
    rc, lines, _ = check(PYTHON_EXE=exe)
    assert rc == 1 and lines == [f"check-tools: missing: PYTHON_EXE={exe} cannot import klayout.db, docopt and yaml"]


@pytest.mark.parametrize("program", PROGRAMS)
def test_each_program_left_off_the_path_is_named(tmp_path, program):
    rc, lines, _ = check(PATH=bin_without(tmp_path, program))
    assert rc == 1, lines
    assert lines == [f"check-tools: missing: {program} is not on the PATH"]


def test_two_things_missing_are_one_line_naming_both(tmp_path):
    (tmp_path / "nokit").mkdir()
    rc, lines, _ = check(PATH=bin_without(tmp_path, "openroad"), PDK_ROOT=str(tmp_path))
    assert rc == 1 and len(lines) == 1
    assert "the kit ihp-sg13g2 is not in" in lines[0] and "openroad is not on the PATH" in lines[0]


def test_the_path_of_one_folder_is_complete(tmp_path):
    """The PATH the tests above build passes when nothing is left out (so each failure above is the
    program left out, not the PATH)."""
    rc, lines, err = check(PATH=bin_without(tmp_path))
    assert rc == 0, lines + [err]


def test_no_python312_is_named(tmp_path):
    """No Python 3.12 anywhere the search looks: one line naming it."""
    rc, lines, _ = check(PATH=bin_without(tmp_path), PYTHON312="", PYENV_ROOT=str(tmp_path / "nopyenv"),
                         HOME=str(tmp_path))
    assert rc == 1 and len(lines) == 1 and "Python 3.12 for klayout-pex" in lines[0]


def test_gitignore_hides_run_output():
    rules = open(os.path.join(ROOT, ".gitignore")).read().split()
    for pattern in ("*.gds", "*.oas", "*.raw", "*.lyrdb", "*.lvsdb", "*.spef", "*.def", "*.log", "build/"):
        assert pattern in rules, pattern
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert not [f for f in tracked.split() if f.endswith((".gds", ".oas", ".raw", ".spef", ".def", ".log"))]


def test_ci_installs_then_checks_then_tests():
    lines = [l.strip() for l in open(os.path.join(ROOT, ".ci", "run")) if l.strip() and not l.startswith("#")]
    steps = [l for l in lines if l.startswith(("bash .ci/", "make"))]
    assert steps == ["bash .ci/install-debian", "bash .ci/check-tools", "make test"]
    install = open(os.path.join(ROOT, ".ci", "install-debian")).read()
    assert install.index("apt-get update") < install.index("apt-get install")
