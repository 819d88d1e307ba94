"""Where the kit's sign-off scripts lie, and running them with a log kept in the run folder."""
import os
import shutil
import subprocess

from stscl.rules import kit_root


class ToolError(RuntimeError):
    pass


def kit_python():
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not os.path.exists(exe):
        raise ToolError("PYTHON_EXE is not set to the Python that runs the kit's run_drc.py/run_lvs.py")
    return exe


def kit_script(tool):
    path = os.path.join(kit_root(), "libs.tech", "klayout", "tech", tool, f"run_{tool}.py")
    if not os.path.exists(path):
        raise ToolError(f"the kit's run_{tool}.py is missing at {path}")
    return path


def run_logged(cmd, run_dir, log_name, env=None, timeout=900):
    """Run cmd; write the command line and its output into run_dir; return CompletedProcess."""
    if shutil.which(cmd[0]) is None and not os.path.exists(cmd[0]):
        raise ToolError(f"{cmd[0]} not found")
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, log_name + ".cmd"), "w") as f:
        f.write(" ".join(cmd) + "\n")
    proc = subprocess.run(cmd, capture_output=True, text=True, env=env, timeout=timeout)
    with open(os.path.join(run_dir, log_name + ".log"), "w") as f:
        f.write(proc.stdout)
        f.write(proc.stderr)
    return proc
