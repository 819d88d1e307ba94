"""Where the Python 3.12 that klayout-pex needs is (no registry this project uses serves it: Debian 13
has 3.13, and klayout-pex 0.6.12 installs on 3.12 only). Standard library only, so that .ci/check-tools
can ask before the project's venv exists:

    python3 verify/python312.py      prints the path, or exits 1 with a line naming what was looked for

Order: $PYTHON312, else a python3.12 on the PATH that is not a pyenv shim (a shim fails unless 3.12 is
pyenv's active version), else the newest 3.12 under $PYENV_ROOT (else ~/.pyenv)/versions."""
import glob
import os
import shutil
import sys


def find():
    """The path of a Python 3.12 ("" if none is found)."""
    if os.environ.get("PYTHON312"):
        return os.environ["PYTHON312"]
    found = shutil.which("python3.12")
    if found and "shims" not in found:
        return found
    root = os.environ.get("PYENV_ROOT") or os.path.expanduser("~/.pyenv")
    pythons = sorted(glob.glob(os.path.join(root, "versions", "3.12*", "bin", "python")))
    return pythons[-1] if pythons else ""


def main():
    exe = find()
    if not exe or not os.path.exists(exe):
        print("Python 3.12 for klayout-pex: none found ($PYTHON312, python3.12 on the PATH, "
              "$PYENV_ROOT/versions/3.12*)")
        return 1
    print(exe)
    return 0


if __name__ == "__main__":
    sys.exit(main())
