"""NWell-to-substrate junction capacitance of the bulk-drain PMOS load wells, which neither
Magic nor klayout-pex extracts, added to the extracted netlist as a capacitor on the well's net.

Where each number comes from
----------------------------
The process spec ($PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf) gives source/
drain junction C (CJUNCTIONN/P) but no NWell-to-substrate value. The kit's only NWell-to-
substrate junction model is subckt `ddnwpsub` (the outer junction of the `isolbox`) in
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib. Its capacitance is in two diodes,
evaluated here at its default xd=0 (xds=0), read from that file at run time:
  - `doutcaparea`  (model doutcaparea_mod, area=ab in um2, pj=pb in um):
        cj   = 70.13e-18 F/um2                       (area term)
        cjsw = '(471.3008 - 320.939*xds + ...)*1e-18' -> 471.3008e-18 F/um at xds=0 (perimeter)
  - `doutcapcorner` (model doutcapcorner_mod, pj=mf*14.4): cjsw at xds=0 = 389.8354e-18 F/um,
        times the fixed 14.4: 5.61 fF per well, whatever its size (the corner term).
So C0 = cj*A + cjsw*P + cjsw_corner*14.4, at zero bias. This is an upper bound: the well sits
near VDD, reverse-biased; the same ddnwpsub in ngspice (tt) gives 9.46 fF at 0 V, 7.79 fF at
0.5 V and 6.94 fF at 1.0 V for a 2.34 x 1.48 um well (reports/extraction.md). ddnwpsub is
characterised for the isolbox's NWell (over nBuLay); our load wells have no nBuLay, so it is the
kit's nearest model, not a measured plain-NWell junction.

Which wells: every NWell polygon (klayout.db, merged) holding PMOS devices (their positions and
bulk nets from Magic's .ext). A well whose PMOS bulk is also its drain, on a net other than
VDD, is a load well and gets its C on that net (the output, or the internal core node of an SFB
cell), to the substrate net (the NMOS bulk, VSS). A VDD well (a tap's) holds no output and is
listed but not added. Anything else is an error.
"""
import math
import os
import re
from dataclasses import dataclass

import klayout.db as db

from stscl.layers import LAYERS
from stscl.rules import kit_root
from .magic_extract import devices
from .subckt import add_before_ends
from .tools import ToolError


def diodes_lib():
    return os.path.join(kit_root(), "libs.tech", "ngspice", "models", "diodes.lib")


def _model(text, name):
    m = re.search(rf"(?ims)^\.model\s+{name}\s+d\b(.*?)(?=^\.model|\Z)", text)
    if not m:
        raise ToolError(f"{diodes_lib()} has no .model {name}")
    return m.group(1)


def _param(body, key, where):
    m = re.search(rf"\+\s*{key}\s*=\s*('[^']*'|\S+)", body)
    if not m:
        raise ToolError(f"{diodes_lib()}: {where} has no {key}")
    expr = m.group(1).strip("'")
    return float(eval(expr, {"__builtins__": {}}, {"xds": 0.0, "sqrt": math.sqrt, "ln": math.log}))


@dataclass(frozen=True)
class JunctionParams:
    cj_area: float      # F/um2
    cjsw_perim: float   # F/um
    c_corner: float     # F per well

    def c0(self, area_um2, perim_um):
        return self.cj_area * area_um2 + self.cjsw_perim * perim_um + self.c_corner


def kit_params():
    text = open(diodes_lib()).read()
    sub = re.search(r"(?ims)^\.subckt\s+ddnwpsub\b(.*?)^\.ends", text)
    if not sub:
        raise ToolError(f"{diodes_lib()} has no subckt ddnwpsub")
    body = sub.group(1)
    pj = re.search(r"doutcapcorner_mod\s+area=\S+\s+pj=mf\*([0-9.eE+-]+)", body)
    if not pj or not re.search(r"doutcaparea_mod\s+area=mf\*abus\s+pj=mf\*pbs", body):
        raise ToolError(f"{diodes_lib()}: ddnwpsub's doutcaparea/doutcapcorner lines changed")
    area = _model(body, "doutcaparea_mod")
    corner = _model(body, "doutcapcorner_mod")
    return JunctionParams(_param(area, "cj", "doutcaparea_mod"), _param(area, "cjsw", "doutcaparea_mod"),
                          _param(corner, "cjsw", "doutcapcorner_mod") * float(pj.group(1)))


@dataclass
class Well:
    net: str
    area_um2: float
    perim_um: float
    kind: str           # "load" (C added) or "vdd" (a supply well, not on a signal)
    c_f: float = 0.0


def wells(gds, top, ext, vdd="VDD"):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(top)
    if cell is None:
        raise ToolError(f"{gds} has no cell {top}")
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).merged()
    pmos = [d for d in devices(ext) if "pmos" in d.model]
    params = kit_params()
    out = []
    for poly in nwell.each():
        inside = [d for d in pmos if poly.inside(db.Point(round(d.x_um / layout.dbu), round(d.y_um / layout.dbu)))]
        area, perim = poly.area() * layout.dbu ** 2, poly.perimeter() * layout.dbu
        if not inside:
            continue  # a tap's well: no device, tied to VDD by its ntap
        bulks = {d.bulk for d in inside}
        if len(bulks) != 1:
            raise ToolError(f"{top}: one NWell holds PMOS with bulks {sorted(bulks)}")
        net = bulks.pop()
        if net == vdd:
            out.append(Well(net, area, perim, "vdd"))
        elif all(net in d.terminals for d in inside):
            out.append(Well(net, area, perim, "load", params.c0(area, perim)))
        else:
            raise ToolError(f"{top}: NWell on {net} holds a PMOS whose drain is not its bulk")
    pmos_out = [d for d in pmos if not any(
        p.inside(db.Point(round(d.x_um / layout.dbu), round(d.y_um / layout.dbu))) for p in nwell.each())]
    if pmos_out:
        raise ToolError(f"{top}: {len(pmos_out)} PMOS lie in no NWell (GDS and .ext disagree?)")
    return out


def substrate_net(ext):
    bulks = {d.bulk for d in devices(ext) if "nmos" in d.model}
    if len(bulks) != 1:
        raise ToolError(f"NMOS bulks {sorted(bulks)}: no single substrate net")
    return bulks.pop()


def with_junction_caps(netlist_text, load_wells, sub):
    lines = [f"* NWell-substrate junction C at 0 V (ddnwpsub, diodes.lib): "
             f"well {w.area_um2:.4f} um2 / {w.perim_um:.3f} um on {w.net}\n"
             f"CJW{i} {w.net} {sub} {w.c_f * 1e15:.5f}f" for i, w in enumerate(load_wells)]
    return add_before_ends(netlist_text, lines)


def kit_model_c(area_um2, perim_um, volts, run_dir):
    """{reverse bias V: C in F} of the kit's ddnwpsub itself (ngspice AC at 1 MHz, dio_tt):
    the check that C0 above reads diodes.lib right, and the bias dependence it leaves out."""
    from .ngspice_deck import run, value
    deck = ["* ddnwpsub small-signal C", ".lib cornerDIO.lib dio_tt", "V1 w 0 dc 0 ac 1",
            f"X1 w 0 ddnwpsub ab={area_um2:.6g}p pb={perim_um:.6g}u", ".control"]
    for i, v in enumerate(volts):
        deck += [f"alter V1 dc = {v}", "ac lin 1 1e6 1e6", f"let c{i} = imag(-i(V1))/(2*pi*1e6)", f"print c{i}"]
    out = run("\n".join(deck + [".endc", ".end", ""]), run_dir, "ddnwpsub")
    return {v: value(out, f"c{i}") for i, v in enumerate(volts)}
