"""Build the Liberty files with liberty-parser (liberty.types.Group / Attribute) from flow.liberty_char's
results, write views/lib/nimble_tail_<corner>.lib, and read them back.

  write(corner, bias, results)  -> path written (parsed back before it replaces the old file)
  read(path)                    -> liberty.types.Group (the library)
  recorded_hash(library)        -> the inputs sha256 the file records (flow.liberty_inputs)

Conventions (also in each file's header):
- units: ns, pF, V, uA, nW; internal energy in pJ (pF x V^2);
- a differential pair's delay is between the zero crossings of the input pair (A - A_N) and of the
  output pair (Z - Z_N), i.e. each leg's 50 % point when the legs are symmetric (thresholds 50 %);
  transitions are 20-80 % of the swing (slew thresholds 20 / 80, derate 1), of the pair's
  difference: the time of a leg's 20-80 % when the legs are symmetric. A CMOS pin (stscl_from_cmos's
  A, stscl_to_cmos's Y): 50 % and 20-80 % of VDD;
- OpenSTA ignores complementary_pin: every arc is written from both legs of the input pair (A and
  A_N) to both legs of the output pair (Z and Z_N), with its unateness; Z_N rises when Z falls, at
  the same instant, so its cell_rise is Z's cell_fall;
- internal energy of a transition: VDD x the charge the cell draws beyond its static current (about
  zero: the tail current is constant), on the true output (Z, Q, Y) related to the true input; the
  static VDD x I is the cell's leakage (cell_leakage_power: the mean over its input states).
"""
import functools
import itertools
import os
import re

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from flow import liberty_bench as lb, liberty_char as lc, liberty_inputs
from flow.runner import write_atomic
from sizing.replica_bias import sizing
from stscl import spec, cell_registry

OUT = os.path.join(cell_registry.ROOT, "views", "lib")
LIBRARY = "nimble_tail"
T, C, E, P = 1e9, 1e12, 1e12, 1e9          # s -> ns, F -> pF, J -> pJ, W -> nW
HASH_KEY = "inputs sha256 "


def path_of(corner):
    return os.path.join(OUT, f"{LIBRARY}_{corner}.lib")


def num(v):
    return float(f"{v:.5g}")


def row(values, scale):
    return EscapedString(", ".join(f"{v * scale:.5g}" for v in values))


def table(name, template, index_1, index_2, values, s1, s2, scale):
    g = Group(name, [template])
    g["index_1"] = [row(index_1, s1)]
    if index_2 is not None:
        g["index_2"] = [row(index_2, s2)]
    g["values"] = [row(r, scale) for r in values]
    return g


class Templates:
    """The lu_table / power_lut templates a library needs, named by their index ranges."""

    def __init__(self):
        self.groups, self.names = [], {}

    def get(self, kind, i1, i2):
        key = (kind, tuple(i1), tuple(i2))
        if key not in self.names:
            n = f"{kind}_{len(i1)}x{len(i2)}_{len(self.names)}"
            self.names[key] = n
            g = Group("power_lut_template" if kind == "energy" else "lu_table_template", [n])
            if kind == "constraint":
                g["variable_1"], g["variable_2"] = "constrained_pin_transition", "related_pin_transition"
                g["index_1"], g["index_2"] = [row(i1, T)], [row(i2, T)]
            else:
                g["variable_1"] = "input_transition_time" if kind == "energy" else "input_net_transition"
                g["variable_2"] = "total_output_net_capacitance"
                g["index_1"], g["index_2"] = [row(i1, T)], [row(i2, C)]
            self.groups.append(g)
        return self.names[key]


def unateness(cell, pin):
    """positive_unate / negative_unate / non_unate of the true output with respect to true input pin."""
    f = lc.FUNCTIONS[lc.family(cell)]
    others = [q for q in lb.Pins(cell, open(lb.extracted_netlist(cell)).read()).inputs if q != pin]
    up = down = False
    for bits in itertools.product((0, 1), repeat=len(others)):
        s = dict(zip(others, bits))
        a, b = f(dict(s, **{pin: 0})), f(dict(s, **{pin: 1}))
        up |= b > a
        down |= b < a
    return "non_unate" if up and down else ("positive_unate" if up else "negative_unate")


FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}
EDGE_FLIP = {"rising_edge": "falling_edge", "falling_edge": "rising_edge", "setup_rising": "setup_falling",
             "setup_falling": "setup_rising", "hold_rising": "hold_falling", "hold_falling": "hold_rising"}


def timing_group(related, sense, ttype, tabs, tmpl, complement_out):
    """tabs: {"rise"/"fall": {delay, transition}} of the true output; complement_out: for the other
    leg (its rise is the true leg's fall)."""
    g = Group("timing", [])
    g["related_pin"] = EscapedString(related)
    g["timing_sense"] = sense
    g["timing_type"] = ttype
    edges = {"rise": "fall", "fall": "rise"} if complement_out else {"rise": "rise", "fall": "fall"}
    for out_edge in ("rise", "fall"):
        t = tabs[edges[out_edge]]
        g.groups.append(table(f"cell_{out_edge}", tmpl, t["slews"], t["loads"], t["delay"], T, C, T))
        g.groups.append(table(f"{out_edge}_transition", tmpl, t["slews"], t["loads"], t["transition"], T, C, T))
    return g


def power_group(related, tabs, tmpl):
    g = Group("internal_power", [])
    g["related_pin"] = EscapedString(related)
    for out_edge in ("rise", "fall"):
        t = tabs[out_edge]
        g.groups.append(table(f"{out_edge}_power", tmpl, t["slews"], t["loads"], t["energy"], T, C, E))
    return g


def arc_tables(res, out):
    """{"rise"/"fall": {slews, loads, delay, transition, energy}} of output `out` in an arc result."""
    tabs = {}
    for edge in ("rise", "fall"):
        t = res["tables"][out][edge]
        tabs[edge] = dict(t, slews=res["slews"], loads=res["loads"])
    return tabs


def pin_group(name, direction, attrs=()):
    g = Group("pin", [name])
    g["direction"] = direction
    for k, v in attrs:
        g[k] = v
    return g


def input_caps(res, pin, swing):
    q = res["pin_charge"].get(pin)
    if not q:
        return None
    rise, fall = abs(q["rise"]) / swing, abs(q["fall"]) / swing
    return (rise + fall) / 2, rise, fall


def cap_attrs(caps):
    c, r, f = caps
    return [("capacitance", num(c * C)), ("rise_capacitance", num(r * C)), ("fall_capacitance", num(f * C))]


def power_pins(cell_group):
    for n, t in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        g = Group("pg_pin", [n])
        g["voltage_name"] = n
        g["pg_type"] = t
        cell_group.groups.append(g)


def related_power(g):
    g["related_power_pin"] = "VDD"
    g["related_ground_pin"] = "VSS"
    return g


def logic_cell(cell, corner, res, area, tm):
    """The cell group of a characterised logic cell. res: {what: result} of its tasks."""
    c = lb.corners()[corner]
    pins = lb.Pins(cell, open(lb.extracted_netlist(cell)).read())
    k = lc.kind(cell)
    st = res["static"]
    g = Group("cell", [cell])
    g["area"] = num(area)
    g["cell_leakage_power"] = num(c.vdd * float(np.mean(st["i_vdd"])) * P)
    power_pins(g)
    swing_of = lambda p: c.vdd if p in pins.cmos_in else sizing()["V_SW"]
    fam = lc.family(cell)
    seq = k in ("latch", "dff")
    if seq:
        grp = Group("latch" if k == "latch" else "ff", ["IQ", "IQN"])
        if k == "latch":
            grp["enable"], grp["data_in"] = EscapedString("CK"), EscapedString("D")
        else:
            grp["clocked_on"], grp["next_state"] = EscapedString("CK"), EscapedString("D")
        g.groups.append(grp)
    # --- inputs
    cap_src = {}
    for p in pins.inputs:
        src = res.get(f"arc:{p}") or (res.get("ckq") if p == "CK" or (p == "D" and k == "dff") else None)
        cap_src[p] = src
    for p in pins.inputs:
        legs = [p] + ([pins.pair[p]] if p in pins.pair else [])
        for leg in legs:
            pg = related_power(pin_group(leg, "input"))
            caps = input_caps(cap_src[p], leg, swing_of(p))
            if caps:
                for a, v in cap_attrs(caps):
                    pg[a] = v
            if leg == p and p in pins.pair:
                pg["complementary_pin"] = EscapedString(pins.pair[p])
            pg["max_transition"] = num(max_transition(cell, p) * T)
            if seq and p == "CK":
                pg["clock"] = "true"
            if seq and p == "D":
                comp = leg != p
                for test in ("setup", "hold"):
                    rise, fall = res[f"{test}:1"], res[f"{test}:0"]
                    if comp:
                        rise, fall = fall, rise
                    edge = "rising" if k == "dff" else "falling"
                    for ck, e in (("CK", edge), ("CK_N", "falling" if edge == "rising" else "rising")):
                        tg = Group("timing", [])
                        tg["related_pin"] = EscapedString(ck)
                        tg["timing_type"] = f"{test}_{e}"
                        tmpl = tm.get("constraint", rise["d_slews"], rise["ck_slews"])
                        for name, r in (("rise_constraint", rise), ("fall_constraint", fall)):
                            tg.groups.append(table(name, tmpl, r["d_slews"], r["ck_slews"], r["values"], T, T, T))
                        pg.groups.append(tg)
            g.groups.append(pg)
    for b in ("VBN", "VBP"):
        pg = pin_group(b, "input", [("capacitance", num(st["bias_pin_c"][b] * C))])
        g.groups.append(pg)
    # --- outputs
    for o in pins.outputs:
        legs = [o] + ([pins.out_pair[o]] if o in pins.out_pair else [])
        for leg in legs:
            comp = leg != o
            pg = related_power(pin_group(leg, "output"))
            if seq:
                pg["function"] = EscapedString("IQN" if comp else "IQ")
            else:
                f = {"stscl_buf": "A", "stscl_to_cmos": "A", "stscl_from_cmos": "A", "stscl_mux2": "(S&B)|(!S&A)",
                     "stscl_xor2": "A^B", "stscl_and2": "A&B"}[fam]
                pg["function"] = EscapedString(f"!({f})" if comp else f)
            pg["max_capacitance"] = num(max_capacitance(cell) * C)
            arcs = []       # (related true pin, result, sense, type)
            if k == "comb":
                arcs = [(p, res[f"arc:{p}"], unateness(cell, p), "combinational") for p in pins.inputs]
            else:
                if k == "latch":
                    arcs.append(("D", res["arc:D"], "positive_unate", "combinational"))
                arcs.append(("CK", res["ckq"], "non_unate", "rising_edge"))
            for p, r, sense, ttype in arcs:
                tabs = arc_tables(r, o)
                tmpl = tm.get("delay", r["slews"], r["loads"])
                s_leg = FLIP[sense] if comp else sense
                pg.groups.append(timing_group(p, s_leg, ttype, tabs, tmpl, comp))
                if p in pins.pair:
                    t2 = EDGE_FLIP.get(ttype, ttype)
                    pg.groups.append(timing_group(pins.pair[p], FLIP[s_leg], t2, tabs, tmpl, comp))
            if not comp:        # the transition's energy once, on the true output, from the true input
                for p, r, sense, ttype in arcs:
                    pg.groups.append(power_group(p, arc_tables(r, o), tm.get("energy", r["slews"], r["loads"])))
            g.groups.append(pg)
    return g


def bias_cell(corner, bias, area):
    c = lb.corners()[corner]
    g = Group("cell", ["stscl_bias"])
    g["area"] = num(area)
    g["dont_touch"] = "true"
    g["cell_leakage_power"] = num(c.vdd * bias["I_VDD"] * P)
    power_pins(g)
    for n, d in (("VBN", "inout"), ("VBP", "output"), ("VREF", "input")):
        pg = related_power(pin_group(n, d))
        if n == "VREF" and "C_VREF" in bias:
            pg["capacitance"] = num(bias["C_VREF"] * C)
        g.groups.append(pg)
    return g


def physical_cell(name, area, filler):
    g = Group("cell", [name])
    g["area"] = num(area)
    g["cell_leakage_power"] = 0
    g["dont_touch"] = "true"
    g["dont_use"] = "true"
    if filler:
        g["is_filler_cell"] = "true"
    power_pins(g)
    return g


@functools.lru_cache(maxsize=1)
def areas():
    out = {}
    for c in cell_registry.cells():
        b = c.canvas().regions["prBoundary"].bbox()
        out[c.name] = b.width() * b.height() * 1e-6
    return out


def _within_tables(limit, last, what):
    if limit > last * (1 + 1e-9):
        raise ValueError(f"{what}: the specification's limit {limit:g} passes the last index {last:g} of its "
                         "tables: it would be read off an extrapolation")
    return limit


def max_transition(cell, pin):
    """A pin's max_transition (s): the specification's for its kind ([liberty]: a CMOS input or an STSCL
    one), never past the last slew of its tables."""
    kind = "cmos" if pin in lb.CMOS_IN.get(cell, ()) else "stscl"
    return _within_tables(spec.number("liberty", f"max_transition_{kind}_ns") * 1e-9, max(lc.slews_for(cell, pin)),
                          f"{cell} {pin} max_transition")


def max_capacitance(cell):
    """An output's max_capacitance (F): the specification's for its kind ([liberty]: a CMOS output, an SFB
    one or a plain one), never past the last load of its tables."""
    kind = "cmos" if cell in lb.CMOS_OUT else "sfb" if "_sfb" in cell else "plain"
    return _within_tables(spec.number("liberty", f"max_capacitance_{kind}_pf") * 1e-12, max(lc.loads_for(cell)),
                          f"{cell} max_capacitance")


def specified(corner):
    """([cells the corner lies inside the specified range of], [cells it does not]) of the characterised
    cells (spec/nimble_tail.toml [[range]])."""
    c, ranges = lb.corners()[corner], spec.ranges()
    cells = lc.logic_cells()
    missing = [n for n in cells if n not in ranges]
    if missing:
        raise ValueError(f"no [[range]] entry for {', '.join(missing)} in {spec.PATH}")
    inside = [n for n in cells if spec.inside(ranges[n], c.vdd, c.temp)]
    return inside, [n for n in cells if n not in inside]


def range_lines(corner):
    """The header's statement of where each cell is specified, for this corner."""
    c = lb.corners()[corner]
    inside, outside = specified(corner)
    words = [f" Specified range (spec/nimble_tail.toml [[range]]: each cell from its lowest to its highest supply and",
             " temperature at which make pvt passes it at every process corner, nothing beyond). This corner,",
             f" {c.vdd:g} V {c.temp:g} C, lies inside it for: {', '.join(inside) or 'no cell'};",
             f" NOT SPECIFIED for: {', '.join(outside) or 'no cell'}."]
    return [w for w in words]


def header(corner, digest):
    c = lb.corners()[corner]
    s = sizing()
    return "\n".join([
        "/*",
        f" {LIBRARY}_{corner}: STSCL cells of nimble-tail (IHP SG13G2), {c.model} {c.temp:g} C VDD {c.vdd:g} V.",
        " Generated by `make liberty` (python -m flow.liberty: flow/liberty_char.py measures, flow/liberty_write.py",
        " writes with liberty-parser); do not edit by hand.",
        f" Measured with ngspice on the extracted netlists (build/extract/<cell>/<cell>_sim.spice), mos_{c.model},",
        f" the cells' VBN / VBP at the extracted stscl_bias's operating point (I_SS {s['I_SS'] * 1e9:g} nA, VREF = VDD - V_SW,",
        f" V_SW {s['V_SW'] * 1e3:g} mV); STSCL inputs between VDD - V_SW and VDD, the complement leg mirrored;",
        " every output leg loaded with the table's C.",
        " Delay: zero crossing of the input pair (A - A_N) to zero crossing of the output pair (Z - Z_N), i.e. each",
        " leg's 50 % point for symmetric legs; transition: 20-80 % of the pair's difference. CMOS pins: VDD/2, 20-80 % of VDD.",
        " OpenSTA ignores complementary_pin: every arc is written from both input legs to both output legs.",
        " Internal energy: VDD x the charge beyond the static current (about zero: STSCL's tail current is constant;",
        " the static VDD x I is cell_leakage_power). Setup / hold: D against the capturing (DFF: CK rising) or closing",
        " (latch: CK falling) edge, a 10 % push-out of the delay (latch hold: a glitch of at most 10 % of the swing).",
        *range_lines(corner),
        f" {HASH_KEY}(extracted netlists, sizing.json, the bench sources, the specification's parts they read): {digest}",
        "*/", ""])


def library(corner, bias, results, digest, area):
    c = lb.corners()[corner]
    lib = Group("library", [f"{LIBRARY}_{corner}"])
    inside, outside = specified(corner)
    for k, v in [("comment", EscapedString(f"nimble-tail STSCL cells; not specified at this corner: "
                                           f"{' '.join(outside) or 'none'}; {HASH_KEY}{digest}")),
                 ("delay_model", "table_lookup"), ("time_unit", EscapedString("1ns")),
                 ("voltage_unit", EscapedString("1V")), ("current_unit", EscapedString("1uA")),
                 ("leakage_power_unit", EscapedString("1nW")), ("pulling_resistance_unit", EscapedString("1kohm")),
                 ("capacitive_load_unit", [1, "pf"]), ("nom_process", 1), ("nom_temperature", c.temp),
                 ("nom_voltage", c.vdd), ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
                 ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                 ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
                 ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80),
                 ("slew_derate_from_library", 1), ("default_cell_leakage_power", 0), ("default_fanout_load", 1),
                 ("default_inout_pin_cap", 0), ("default_input_pin_cap", 0), ("default_output_pin_cap", 0),
                 ("default_leakage_power_density", 0), ("default_max_transition", num(spec.number("liberty", "max_transition_stscl_ns") * 1e-9 * T)),
                 ("default_operating_conditions", corner)]:
        lib.attributes.append(Attribute(k, v))
    lib.attributes.append(Attribute("voltage_map", ["VDD", c.vdd]))
    lib.attributes.append(Attribute("voltage_map", ["VSS", 0]))
    oc = Group("operating_conditions", [corner])
    oc["process"], oc["temperature"], oc["voltage"] = 1, c.temp, c.vdd
    lib.groups.append(oc)
    tm = Templates()
    by_cell = {}
    for r in results:
        by_cell.setdefault(r["cell"], {})[r["what"]] = r
    cells = []
    for cell in cell_registry.cells():
        n = cell.name
        if n in by_cell:
            cells.append(logic_cell(n, corner, by_cell[n], area[n], tm))
        elif n == "stscl_bias":
            cells.append(bias_cell(corner, bias, area[n]))
        elif not cell.lvs:
            cells.append(physical_cell(n, area[n], n.startswith("stscl_fill")))
    lib.groups += tm.groups + cells
    return lib


def write(corner, bias, results, out=None):
    """Build, check by parsing back, and write the corner's Liberty file; returns its path."""
    path = out or path_of(corner)
    digest = liberty_inputs.inputs_hash()
    text = header(corner, digest) + str(library(corner, bias, results, digest, areas())) + "\n"
    back = parse_liberty(text)
    if recorded_hash(back) != digest or len(back.get_groups("cell")) != len(cell_registry.cells()):
        raise RuntimeError(f"{path}: the library does not read back as written")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    write_atomic(path, text)
    return path


def read(path):
    with open(path) as f:
        return parse_liberty(f.read())


def recorded_hash(lib):
    m = re.search(HASH_KEY + r"([0-9a-f]{64})", str(lib.get("comment")))
    return m.group(1) if m else None
