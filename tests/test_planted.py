"""tests/planted.py, the planted-bug helper: every patch under tests/planted/ is applied by a test,
says in its first lines that it is a deliberate test bug and applies exactly to a copy of today's
tree (the product's file itself untouched); the copy holds the tree but build/, whose folders it
links only when asked; and the helper refuses a patch without that header, one that does not
apply, and one that changes a file outside the copied tree, and says so when `patch` is missing.
  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_planted.py -q
"""
import filecmp
import os

import pytest

import planted

PATCHES = sorted(f for f in os.listdir(planted.PLANTED) if f.endswith(".patch"))


def test_each_patch_is_applied_by_a_test():
    folder = os.path.join(planted.ROOT, "tests")
    tests = "".join(open(os.path.join(folder, f)).read() for f in os.listdir(folder)
                    if f.startswith("test_") and f.endswith(".py") and f != "test_planted.py")
    assert PATCHES and [p for p in PATCHES if f'"{p}"' not in tests] == []


@pytest.mark.parametrize("patch", PATCHES)
def test_each_patch_says_so_and_applies_to_a_copy(patch, tmp_path):
    text = open(os.path.join(planted.PLANTED, patch)).read()
    assert "deliberate test bug" in "\n".join(text.splitlines()[:5]).lower()
    dest = planted.copy(patch, str(tmp_path / "repo"))
    for f in planted.targets(text):
        real, copied = os.path.join(planted.ROOT, f), os.path.join(dest, f)
        assert not filecmp.cmp(real, copied, shallow=False), f"{patch} left {f} as it is"
        assert not os.path.islink(copied)
    assert os.listdir(os.path.join(dest, "build")) == []
    assert not os.path.exists(os.path.join(dest, ".git"))
    assert filecmp.cmp(os.path.join(planted.ROOT, "README.md"), os.path.join(dest, "README.md"), shallow=False)


def _broken(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


GOOD = open(os.path.join(planted.PLANTED, "abutment_drops_an_orientation.patch")).read()
HEADER, DIFF = GOOD.split("\n\n", 1)


def test_a_patch_without_its_header_is_refused(tmp_path):
    with pytest.raises(planted.PatchError, match="deliberate test bug"):
        planted.copy(_broken(tmp_path, "p.patch", DIFF), str(tmp_path / "repo"))
    late = "\n" * 5 + HEADER + "\n\n" + DIFF          # the words, but not in the first five lines
    with pytest.raises(planted.PatchError, match="deliberate test bug"):
        planted.copy(_broken(tmp_path, "q.patch", late), str(tmp_path / "repo2"))


def test_a_patch_that_does_not_apply_exactly_is_refused(tmp_path):
    off = DIFF.replace('-ORIENTS = ("R0", "MY", "MX", "R180")', '-ORIENTS = ("R0", "MY", "MX", "R90")')
    with pytest.raises(planted.PatchError, match="does not apply"):
        planted.copy(_broken(tmp_path, "p.patch", HEADER + "\n\n" + off), str(tmp_path / "repo"))
    # one context line changed: it would apply with fuzz, and must not
    fuzzy = DIFF.replace(" TAP = \"stscl_tap\"", " TAP = \"stscl_tap_x\"")
    assert fuzzy != DIFF
    with pytest.raises(planted.PatchError, match="does not apply"):
        planted.copy(_broken(tmp_path, "q.patch", HEADER + "\n\n" + fuzzy), str(tmp_path / "repo2"))


def test_a_patch_outside_the_copied_tree_is_refused(tmp_path):
    for path in ("build/library/x.py", "flow/no_such_module.py"):
        text = HEADER + "\n\n" + DIFF.replace("flow/abutment.py", path)
        with pytest.raises(planted.PatchError, match="not a file of the copied tree"):
            planted.copy(_broken(tmp_path, "p.patch", text), str(tmp_path / path.replace("/", "_")))


def test_no_patch_program_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(planted.PatchError, match="patch not found on PATH"):
        planted.copy("abutment_drops_an_orientation.patch", str(tmp_path / "repo"))


def test_build_folders_are_linked_only_when_read(tmp_path):
    real = os.path.join(planted.ROOT, "build", "planted_link_probe")     # a folder of build/ of its own
    os.makedirs(real, exist_ok=True)
    dest = planted.copy("abutment_drops_an_orientation.patch", str(tmp_path / "repo"), reads=("planted_link_probe",))
    assert os.listdir(os.path.join(dest, "build")) == ["planted_link_probe"]
    assert os.path.realpath(os.path.join(dest, "build", "planted_link_probe")) == os.path.realpath(real)
    with pytest.raises(FileNotFoundError):
        planted.copy("abutment_drops_an_orientation.patch", str(tmp_path / "repo2"), reads=("no_such_folder",))


def test_call_reports_what_the_function_raised_or_returned(tmp_path):
    """The enumeration test on the copy without R180 raises AssertionError; a function that returns
    gives its value, from the copy's modules (ORIENTS as patched); a value JSON cannot carry, or a
    run that does not finish, is an error."""
    r = planted.call("abutment_drops_an_orientation.patch", "tests.test_cells:test_abutment_enumerates_every_cell_of_ours",
                     str(tmp_path / "a"))
    assert r.raised == "AssertionError", r.output[-2000:]
    with pytest.raises(RuntimeError, match="did not run"):       # a value that is not JSON: an error
        planted.call("abutment_drops_an_orientation.patch", "operator:attrgetter", str(tmp_path / "b"), "ORIENTS")
    r = planted.call("abutment_drops_an_orientation.patch", "tests.test_planted:orients", str(tmp_path / "c"))
    assert r.raised == "" and r.value == ["R0", "MY", "MX"], (r.raised, r.message)


def orients():
    """(run in a copy) flow.abutment.ORIENTS as the copy has it."""
    from flow import abutment
    return list(abutment.ORIENTS)
