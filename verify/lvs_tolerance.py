"""How far a MOS device's W and L may differ between layout and CDL before each LVS setup the project
uses calls it a mismatch, read from the setup itself (never typed here):

  klayout_deck(model)   the kit's KLayout LVS deck (libs.tech/klayout/tech/lvs): the deck sets a
                        tolerance only on its inductor and diode classes (custom_devices.lvs) and
                        extracts MOS devices with KLayout's own mos4 class, so KLayout's built-in
                        compare applies. Its value is not in the deck's text: it is measured from
                        the KLayout the deck runs in ($PYTHON_EXE), by bisection on two one-device
                        netlists (builtin_relative). A tolerance statement the reader cannot place,
                        or a MOS class other than mos4, is an error, never a default.
  netgen_setup(model)   the kit's netgen setup (libs.tech/netgen/ihp-sg13g2_setup.tcl): the
                        `property "-circuitN $dev" tolerance {w X} {l Y}` lines of the block whose
                        device list holds the model; both circuits must give the same values.

Each returns a Tolerance: relative w and l, and where the value came from.
"""
import functools
import glob
import json
import os
import re
import subprocess
from dataclasses import dataclass

from stscl.rules import kit_root
from .tools import ToolError, kit_python

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
BISECTIONS = 60                 # halvings of the log interval (a count, not a time)


@dataclass(frozen=True)
class Tolerance:
    w: float                    # relative
    l: float
    source: str

    def of(self, param):
        return {"w": self.w, "l": self.l}[param.lower()]


def klayout_deck_dir():
    d = os.path.join(kit_root(), "libs.tech", "klayout", "tech", "lvs")
    if not os.path.isdir(d):
        raise ToolError(f"the kit's KLayout LVS deck is missing at {d}")
    return d


SETS_TOLERANCE = re.compile(r"\btolerance\s*\(|equal_parameters\s*=|EqualDeviceParameters")
CLASS = re.compile(r"^\s*class\s+(\w+)\s*<\s*RBA::(\w+)")


def deck_statements(deck_dir):
    """[(file, line number, text, enclosing Ruby class's base or "")] of every line of the deck that
    sets a compare tolerance (comments aside)."""
    out = []
    for path in sorted(glob.glob(os.path.join(deck_dir, "**", "*.lvs"), recursive=True)):
        base = ""
        for n, line in enumerate(open(path, errors="replace"), 1):
            code = line.split("#", 1)[0]
            m = CLASS.match(code)
            if m:
                base = m.group(2)
            elif re.match(r"^end\b", code):
                base = ""
            if SETS_TOLERANCE.search(code):
                out.append((os.path.relpath(path, deck_dir), n, line.strip(), base))
    return out


def klayout_deck(model, deck_dir=None):
    """The kit deck's W / L tolerance for `model` (an lv MOS)."""
    deck_dir = deck_dir or klayout_deck_dir()
    for f, n, text, base in deck_statements(deck_dir):
        if not base or "MOS" in base.upper() or model in text:
            raise ToolError(f"the kit LVS deck sets a tolerance this reader cannot place ({f}:{n}: {text}): "
                            f"read it before trusting a tolerance for {model}")
    texts = "".join(open(p, errors="replace").read()
                    for p in glob.glob(os.path.join(deck_dir, "**", "*.lvs"), recursive=True))
    calls = re.findall(rf"mos4\(\s*['\"]{re.escape(model)}['\"]\s*([,)])", texts)
    if not calls:
        raise ToolError(f"the kit LVS deck under {deck_dir} extracts no mos4('{model}')")
    if any(c != ")" for c in calls):
        raise ToolError(f"the kit LVS deck extracts {model} with arguments to mos4 (a class of its own?): not read")
    rel = builtin_relative()
    return Tolerance(rel["w"], rel["l"], f"KLayout's built-in device compare (the deck extracts {model} with "
                     f"mos4 and sets no tolerance on it), measured in $PYTHON_EXE's KLayout {rel['version']}")


PROBE = r"""
import json, math, sys
import klayout
import klayout.db as db

def same(param, rel):
    out = []
    for value in (1.0, 1.0 + rel):
        nl = db.Netlist()
        dc = db.DeviceClassMOS4Transistor()
        dc.name = "M"
        nl.add(dc)
        c = db.Circuit()
        c.name = "TOP"
        nl.add(c)
        d = c.create_device(dc, "M1")
        nets = [c.create_net(n) for n in "DGSB"]
        for t, net in zip("DGSB", nets):
            d.connect_terminal(t, net)
            c.connect_pin(c.create_pin(t), net)
        d.set_parameter("W", 1.0)
        d.set_parameter("L", 1.0)
        d.set_parameter(param, value)
        out.append(nl)
    return db.NetlistComparer().compare(*out)

got = {}
for param in ("W", "L"):
    lo, hi = math.log(1e-12), math.log(1e-1)
    if not same(param, 1e-12) or same(param, 1e-1):
        sys.exit(f"the built-in compare of {param} is not a relative tolerance in 1e-12 .. 1e-1")
    for _ in range(int(sys.argv[1])):
        mid = 0.5 * (lo + hi)
        if same(param, math.exp(mid)):
            lo = mid
        else:
            hi = mid
    got[param.lower()] = math.exp(lo)
got["version"] = klayout.__version__
print(json.dumps(got))
"""


@functools.lru_cache(maxsize=None)
def builtin_relative():
    """{"w", "l": the largest relative difference KLayout's built-in MOS compare still calls equal,
    "version"} of the KLayout in $PYTHON_EXE (the one run_lvs.py runs in)."""
    proc = subprocess.run([kit_python(), "-c", PROBE, str(BISECTIONS)], capture_output=True, text=True, timeout=300)
    if proc.returncode:
        raise ToolError(f"the KLayout tolerance probe failed: {proc.stderr.strip()[-500:]}")
    try:
        got = json.loads(proc.stdout)
    except json.JSONDecodeError:
        raise ToolError(f"the KLayout tolerance probe printed no result: {proc.stdout[-300:]!r}") from None
    if not {"w", "l", "version"} <= set(got):
        raise ToolError(f"the KLayout tolerance probe printed {got}")
    return got


def netgen_setup_path():
    path = os.path.join(kit_root(), "libs.tech", "netgen", "ihp-sg13g2_setup.tcl")
    if not os.path.exists(path):
        raise ToolError(f"the kit's netgen setup is missing at {path}")
    return path


def netgen_setup(model, path=None):
    """The netgen setup's W / L tolerance for `model`."""
    path = path or netgen_setup_path()
    text = open(path, errors="replace").read()
    blocks = re.split(r"(?m)^set devices \{\}\s*$", text)[1:]
    mine = [b for b in blocks if re.search(rf"(?m)^\s*lappend devices {re.escape(model)}\s*$", b)]
    if len(mine) != 1:
        raise ToolError(f"{path}: {len(mine)} device lists hold {model} (one expected)")
    got = {}
    for circuit, pairs in re.findall(r'property\s+"-(circuit[12]) \$dev"\s+tolerance\s+((?:\{[^}]*\}\s*)+)', mine[0]):
        vals = {}
        for pair in re.findall(r"\{([^}]*)\}", pairs):
            parts = pair.split()
            if len(parts) != 2:
                raise ToolError(f"{path}: {model}: cannot read the tolerance {{{pair}}}")
            try:
                vals[parts[0].lower()] = float(parts[1])
            except ValueError:
                raise ToolError(f"{path}: {model}: cannot read the tolerance {{{pair}}}") from None
        got[circuit] = vals
    if set(got) != {"circuit1", "circuit2"}:
        raise ToolError(f"{path}: the device list holding {model} sets its tolerance for {sorted(got) or 'no circuit'}"
                        ", not for both circuits")
    if got["circuit1"] != got["circuit2"]:
        raise ToolError(f"{path}: {model}: the two circuits' tolerances differ: {got}")
    t = got["circuit1"]
    if not {"w", "l"} <= set(t):
        raise ToolError(f"{path}: {model}: no tolerance on {sorted({'w', 'l'} - set(t))}")
    return Tolerance(t["w"], t["l"], f"{os.path.basename(path)}: property tolerance {{w {t['w']:g}}} {{l {t['l']:g}}}")
