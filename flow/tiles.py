"""make tiles: the tiler (issue 13). Our cells as CLASS BLOCK macros placed FIRM on even row pairs by
our own script, beside sg13g2_stdcell cells that OpenROAD places; OpenROAD routes what does not abut.

  tiles/nimble_tiles.v (the hand-written netlist: an eight-stage stscl_mux2 ring, a four-stage stscl_dff
  divider, the replica bias, the converters, kit cells), PLAN below, views/lef/nimble_tail_block.lef
    -> build/tiles/placement.tcl (tile(): every instance of ours at its column and row pair, stscl_tap
       cells at the start and end of each run and wherever a run would pass flow.abutment.run_limit())
    -> build/tiles/orfs/ (OpenROAD-flow-scripts, tiles/config.mk: the placement sourced as
       MACRO_PLACEMENT_TCL; the rows cut under our macros with no halo, tiles/taps.tcl, so that the kit's
       own power grid's Metal1 followpins end on our macros' rails)
    -> build/tiles/checks/ (block/checks.tcl), the placement against the tiler's (placement_problems()),
       the PDN overlap check, the kit's run_drc.py (full) + NW.b1 and run_lvs.py (flat) on the merged GDS
       (flow/orfs_run.py: the machinery make block uses)
    -> reports/tiles.md, the "tiles " rows of reports/not-yet-met.md

  python -m flow.tiles [--jobs N] [--no-write]
"""
import os
import re
import sys
import time
from dataclasses import dataclass

from flow import orfs_run
from flow.runner import write_atomic
from stscl import cell_registry

ROOT = cell_registry.ROOT
BUILD = os.path.join(ROOT, "build", "tiles")
REPORT = os.path.join(ROOT, "reports", "tiles.md")
CONFIG = os.path.join(ROOT, "tiles", "config.mk")
NETLIST = os.path.join(ROOT, "tiles", "nimble_tiles.v")
LEF = os.path.join(ROOT, "views", "lef", "nimble_tail_block.lef")
PLACEMENT = os.path.join(BUILD, "placement.tcl")
TOP = "nimble_tiles"
PREFIX = "tiles "
TAP = "stscl_tap"
ORIENT = "R0"
INPUTS = ("views/lef/nimble_tail_block.lef", "views/lib/nimble_tail_typ_1p20V_25C.lib")
DESIGN = orfs_run.Design(TOP, CONFIG, BUILD, INPUTS)

# The row pairs from the bottom of the core, each our instances left to right from the core's left edge;
# the tiler abuts them and puts the taps in. The ring folds over two pairs (stage 1 under stage 8, 4 under 5).
PLAN = (
    ("u_bias", "u_hold", "u_out"),
    ("u_ring_1", "u_ring_2", "u_ring_3", "u_ring_4"),
    ("u_ring_8", "u_ring_7", "u_ring_6", "u_ring_5"),
    ("u_div_1", "u_div_2", "u_div_3", "u_div_4"),
)


RING_NODES = [n for k in range(1, 9) for n in (f"n{k}", f"n{k}_n")]   # tiles/nimble_tiles.v: stage k drives n<k>
BANK = "stscl_capbank"          # the switchable capacitor bank's cells (issue 13: on every node of the ring)


class TilerError(orfs_run.FlowError):
    pass


def say(msg):
    print(f"[tiles] {msg}", flush=True)


def connections(text):
    """{instance: (master, {pin: net})} of a gate-level netlist."""
    return {m.group(2): (m.group(1), dict(re.findall(r"\.(\w+)\(([^)]*)\)", m.group(3))))
            for m in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", text, re.M | re.S)}


def unbanked(text):
    """The ring's nodes no capacitor bank cell (BANK*) is on."""
    banked = {net for master, pins in connections(text).values() if master.startswith(BANK) for net in pins.values()}
    return [n for n in RING_NODES if n not in banked]


def instances(text):
    """{instance: master} of our cells in a gate-level netlist."""
    return {i: m for i, (m, _) in connections(text).items() if m.startswith("stscl_")}


def widths_sites(lef_text):
    """{macro: width in sites} from the LEF (SIZE over the SITE's width)."""
    site = float(re.search(r"^SITE stscl_dh\b.*?SIZE ([\d.]+) BY", lef_text, re.M | re.S).group(1))
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\s.*?^\s*SIZE ([\d.]+) BY ([\d.]+)", lef_text, re.M | re.S):
        n = float(m.group(2)) / site
        if abs(n - round(n)) > 1e-6:
            raise TilerError(f"{m.group(1)} is {m.group(2)} um wide: not whole sites of {site} um")
        out[m.group(1)] = round(n)
    return out


def run_limit_sites(site_nm):
    """The longest run of ours between two taps (flow.abutment.run_limit: LU.b), in whole sites."""
    from flow import abutment
    return abutment.run_limit() // site_nm


@dataclass(frozen=True)
class Tile:
    inst: str
    master: str
    col: int        # sites from the core's left edge
    pair: int       # row pair from the core's bottom: the cell's bottom on kit row 2 * pair


def tile(plan, masters, widths, run_limit):
    """Every instance of the plan abutted left to right on its row pair, a stscl_tap before the first, after
    the last, and between two cells wherever the run since the last tap would pass run_limit (sites)."""
    placed = [i for row in plan for i in row]
    missing = sorted(set(masters) - set(placed))
    twice = sorted({i for i in placed if placed.count(i) > 1})
    unknown = sorted(set(placed) - set(masters))
    if missing or twice or unknown:
        raise TilerError(f"the plan does not place every instance of ours once: missing {missing}, twice {twice}, "
                         f"not in the netlist {unknown}")
    tiles, taps = [], 0
    for pair, row in enumerate(plan):
        col, run = 0, None

        def tap():
            nonlocal col, run, taps
            taps += 1
            tiles.append(Tile(f"stscl_tap_{taps}", TAP, col, pair))
            col += widths[TAP]
            run = 0
        for inst in row:
            w = widths[masters[inst]]
            if w > run_limit:
                raise TilerError(f"{inst} ({masters[inst]}) is wider than a run between taps")
            if run is None or run + w > run_limit:
                tap()
            tiles.append(Tile(inst, masters[inst], col, pair))
            col += w
            run += w
        tap()
    return tiles


def plan_tiles():
    return tile(PLAN, instances(open(NETLIST).read()), widths_sites(open(LEF).read()),
                run_limit_sites(site_nm()))


def site_nm():
    from stscl import row
    return row.site_w()


def placement_tcl(tiles):
    """The tiler's placement as OpenROAD Tcl (sourced by ORFS's macro-placement step): every instance of ours
    (taps created) at its column and row pair, R0, FIRM, in the frame of the core's CoreSite rows."""
    lines = ["# written by flow/tiles.py (make tiles): every instance of ours FIRM on an even row pair",
             "set block [ord::get_db_block]",
             "set xs {}; set ys {}",
             "foreach row [$block getRows] {",
             "  if {[[$row getSite] getName] ne \"CoreSite\"} { continue }",
             "  lappend xs [lindex [$row getOrigin] 0]; lappend ys [lindex [$row getOrigin] 1]",
             "  set site [$row getSite]",
             "}",
             "set x0 [lindex [lsort -integer $xs] 0]; set y0 [lindex [lsort -integer $ys] 0]",
             "set sw [$site getWidth]; set rh [$site getHeight]",
             "proc tile {name master col pair} {",
             "  global block x0 y0 sw rh",
             "  set inst [$block findInst $name]",
             "  if {$inst eq \"NULL\"} {",
             "    set m [[ord::get_db] findMaster $master]",
             "    if {$m eq \"NULL\"} { error \"tiles: no LEF master $master\" }",
             "    set inst [odb::dbInst_create $block $m $name]",
             "  }",
             "  if {[[$inst getMaster] getName] ne $master} { error \"tiles: $name is not a $master\" }",
             f"  $inst setOrient {ORIENT}",
             "  $inst setLocation [expr {$x0 + $col * $sw}] [expr {$y0 + 2 * $pair * $rh}]",
             "  $inst setPlacementStatus FIRM",
             "}"]
    lines += [f"tile {t.inst} {t.master} {t.col} {t.pair}" for t in tiles]
    lines.append(f'puts "nimble_tiles: {len(tiles)} macros of ours placed FIRM by the tiler"')
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------ checks of our own

def read_placement(checks_dir):
    """{instance: (master, x, y, orient)} of our cells as the routed database holds them (checks.tcl)."""
    out = {}
    for line in open(os.path.join(checks_dir, "placement.txt")):
        inst, master, x, y, orient = line.split()
        out[inst] = (master, int(x), int(y), orient)
    return out


def placement_problems(tiles, placed, origin, site_dbu, row_dbu):
    """What differs between the tiler's placement and the database's: a tile missing or moved, another cell of
    ours the tiler did not place. origin: the rows' (x0, y0) in dbu."""
    x0, y0 = origin
    want = {t.inst: (t.master, x0 + t.col * site_dbu, y0 + 2 * t.pair * row_dbu, ORIENT) for t in tiles}
    problems = [f"{i} missing" for i in sorted(set(want) - set(placed))]
    problems += [f"{i} ({placed[i][0]}) not the tiler's" for i in sorted(set(placed) - set(want))]
    problems += [f"{i} at {placed[i][1:]} not {want[i][1:]}" for i in sorted(set(want) & set(placed))
                 if placed[i] != want[i]]
    return problems


def overlaps(placed, widths, site_dbu, height_dbu):
    """Pairs of our cells as placed (read_placement) whose boxes overlap (R0: a box is its origin, its width
    and the double row's height)."""
    boxes = sorted((x, y, x + widths[master] * site_dbu, y + height_dbu, inst)
                   for inst, (master, x, y, _) in placed.items())
    return [(a[4], b[4]) for i, a in enumerate(boxes) for b in boxes[i + 1:]
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]]


# ------------------------------------------------------------------------------ report

INTRO = ["Made by `make tiles` (flow/tiles.py): the tiler places every instance of ours in tiles/nimble_tiles.v",
         "as a CLASS BLOCK macro (views/lef/nimble_tail_block.lef), FIRM on an even row pair, abutted, with",
         "stscl_tap cells at the LU.b pitch; OpenROAD-flow-scripts (platform ihp-sg13g2, the kit's PDN recipe:",
         "its Metal1 followpins end on our macros' rails, the rows cut with no halo) places the kit cells and",
         "routes the rest.",
         "Then block/checks.tcl, the placement against the tiler's, the PDN overlap check, the kit's run_drc.py",
         "(full) and our NW.b1 check on the merged GDS, and the kit's run_lvs.py against the routed netlist",
         "(write_cdl) with our hand-written CDL and the kit's. What is not met is a row of reports/not-yet-met.md."]


def tiled_region(tiles, widths, site_nm_, row_nm):
    cols = max(t.col + widths[t.master] for t in tiles)
    pairs = max(t.pair for t in tiles) + 1
    return cols * site_nm_ / 1000, pairs * 2 * row_nm / 1000


def rows(problems):
    return [(f"{PREFIX}{f}", "make tiles (flow/tiles.py): reports/tiles.md", m, 13) for f, m in problems]


def place(seconds):
    """The tiler: the plan's tiles, written as build/tiles/placement.tcl."""
    t = time.time()
    tiles = plan_tiles()
    os.makedirs(BUILD, exist_ok=True)
    write_atomic(PLACEMENT, placement_tcl(tiles))
    seconds["tiler"] = time.time() - t
    say(f"{len(tiles)} macros of ours placed ({sum(t.master == TAP for t in tiles)} taps)")
    return tiles


def route(jobs=2):
    """The tiler, ORFS and block/checks.tcl only (no sign-off): what the tiled block's extraction needs
    (flow.tiles_extraction, when make tiles has not run)."""
    place({})
    orfs_run.run_orfs(DESIGN, jobs)
    orfs_run.run_checks(DESIGN)


def main(argv=None):
    args = orfs_run.parser(__doc__).parse_args(argv)
    from stscl import row
    seconds = {}
    tiles = place(seconds)
    widths = widths_sites(open(LEF).read())
    r = orfs_run.run_and_check(DESIGN, args.jobs, seconds, say)
    t = time.time()
    x0, y0, dbu = (int(v) for v in r.checks.get("rows_origin_dbu"))
    placed = read_placement(DESIGN.checks_dir)
    site_dbu = row.site_w() * dbu // 1000
    moved = placement_problems(tiles, placed, (x0, y0), site_dbu, row.row_h() * dbu // 1000)
    crossed = overlaps(placed, widths, site_dbu, 2 * row.row_h() * dbu // 1000)
    seconds["placement against the tiler's"] = time.time() - t
    t = time.time()
    say("extraction labels (Magic, netgen with the ring's nodes as pins) ...")
    from flow import tiles_labels
    labels = tiles_labels.check()
    seconds["extraction labels"] = time.time() - t
    problems = orfs_run.check_problems(r.checks, r.route, r.overlaps, r.drc, r.nwb1, r.lvs)
    if moved:
        problems.append(("placement is the tiler's", f"{len(moved)}: " + "; ".join(moved[:5])))
    if crossed:
        problems.append(("overlapping cells", f"{len(crossed)} pairs of our cells overlap: "
                         + "; ".join(f"{a} / {b}" for a, b in crossed[:5])))
    if r.checks.get("ours_not_firm")[:1] != ["0"]:
        problems.append(("FIRM", " ".join(r.checks.get("ours_not_firm"))))
    if not labels.match:
        problems.append(("extraction labels", f"netgen, the ring's nodes as pins: {labels.verdict}"))
    bare = unbanked(open(NETLIST).read())
    if bare:
        problems.append(("capacitor bank", f"{len(bare)} of the ring's {len(RING_NODES)} nodes carry no switchable "
                         f"capacitor bank ({BANK}*, the proof's 10-1000 fF per leg): not drawn yet"))
    w, h = tiled_region(tiles, widths, row.site_w(), row.row_h())
    figures = {"tiled region (um)": f"{w:.2f} x {h:.2f}",
               "macros of ours placed by the tiler (logic; taps)":
                   f"{sum(t.master != TAP for t in tiles)}; {sum(t.master == TAP for t in tiles)}",
               "row pairs": str(len(PLAN))}
    figures.update(orfs_run.check_figures(r.checks, r.route, r.overlaps, r.drc, r.nwb1, r.lvs))
    figures["our cells not FIRM"] = r.checks.get("ours_not_firm")[0]
    figures["placement differing from the tiler's"] = str(len(moved))
    figures["pairs of our cells overlapping"] = str(len(crossed))
    figures["ring nodes without a capacitor bank"] = str(len(bare))
    figures["extraction labels (netgen, ring nodes as pins)"] = "match" if labels.match else "MISMATCH"
    text = orfs_run.render("nimble_tiles: our cells tiled as macros beside sg13g2_stdcell", INTRO, figures,
                           seconds, problems)
    orfs_run.publish(DESIGN, text, REPORT, PREFIX, rows(problems), problems, args.no_write, say)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except orfs_run.FlowError as e:
        print(f"make tiles: {e}", file=sys.stderr)
        sys.exit(2)
