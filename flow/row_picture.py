"""docs/row-architecture.png: the double-height row, drawn from real geometry.

Our load pair in a 14-site cell, its keep-outs, and the kit cell with the widest NWell
reach (sg13g2_dlhq_1) abutting on both sides, with the mirrored kit rows above and below.
  python -m flow.row_picture docs/row-architecture.png
"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

from stscl import kit_edges, registry, row  # noqa: E402
from stscl.layers import LAYERS  # noqa: E402

COLOURS = {"NWell": "#9bd49b", "pSD": "#f5c6a5", "Activ": "#5aa05a", "GatPoly": "#d04040", "Metal1": "#4a78c8"}


def kit_cell(name):
    layout = db.Layout()
    layout.read(kit_edges.kit_gds())
    cell = layout.cell(name)
    return {k: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[k]))).merged() for k in COLOURS}, \
        db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()


def draw_regions(ax, regions, t, alpha=0.55):
    for name, colour in COLOURS.items():
        for p in regions[name].transformed(t).each():
            b = p.bbox()
            ax.add_patch(Rectangle((b.left / 1e3, b.bottom / 1e3), b.width() / 1e3, b.height() / 1e3,
                                   color=colour, alpha=alpha, lw=0))


def main(out):
    h, site = row.row_h(), row.site_w()
    margin = row.load_well_margin()
    load = [p for p in registry.primitives() if p.name == "stscl_load_pair"][0].draw()
    well = load.regions["NWell"].bbox()
    width = -(-(2 * margin + well.width()) // site) * site
    fig, ax = plt.subplots(figsize=(11, 8))
    # our cell: load pair centred on the VDD rail
    t = db.Trans(width // 2 - well.center().x, h)
    draw_regions(ax, load.regions, t, 0.8)
    ax.add_patch(Rectangle((0, 0), width / 1e3, 2 * h / 1e3, fill=False, lw=2, ec="black"))
    for x in (margin, width - margin):
        ax.axvline(x / 1e3, 0.1, 0.9, ls="--", c="purple")
    ax.text(margin / 1e3 + 0.05, 0.3, f"load wells >= {margin/1e3:.2f} um\nfrom the side edges", color="purple")
    # kit neighbours: dlhq_1 (widest NWell reach), both rows, both sides
    regions, bnd = kit_cell("sg13g2_dlhq_1")
    for x0 in (-bnd.width(), width):
        draw_regions(ax, regions, db.Trans(x0, 0))
        draw_regions(ax, regions, db.Trans(db.Trans.M0, x0, 2 * h))
        for y0 in (0, h):
            ax.add_patch(Rectangle((x0 / 1e3, y0 / 1e3), bnd.width() / 1e3, h / 1e3, fill=False, ec="grey"))
    # rails
    for y, net in ((0, "VSS"), (h, "VDD"), (2 * h, "VSS")):
        ax.add_patch(Rectangle((-bnd.width() / 1e3, (y - row.rail_w() / 2) / 1e3),
                               (width + 2 * bnd.width()) / 1e3, row.rail_w() / 1e3, color="#4a78c8", alpha=0.9))
        ax.text(width / 2e3, y / 1e3, net, ha="center", va="center", color="white", weight="bold")
    for y1, y2, _ in row.supply_bands("Metal2"):    # no Metal2-Metal5 of ours: a PDN via stack may land there
        ax.add_patch(Rectangle((0, y1 / 1e3), width / 1e3, (y2 - y1) / 1e3, fill=False, hatch="//", ec="red", lw=0.8))
    ax.text(0.1, (row.row_h() + row.rail_w()) / 1e3 + 0.05, "supply band: no Metal2-5", color="red", fontsize=8)
    for net, y in row.bias_tracks():
        ax.plot([0.5, (width - 500) / 1e3], [y / 1e3] * 2, c="orange", lw=3)
        ax.text(width / 2e3 + 0.9, y / 1e3 + 0.08, f"{net} (Metal3)", color="darkorange")
    ax.set_xlim(-bnd.width() / 1e3 - 0.2, (width + bnd.width()) / 1e3 + 0.2)
    ax.set_ylim(-0.5, 2 * h / 1e3 + 0.5)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"nimble-tail double-height row: {width/1e3:.2f} x {2*h/1e3:.2f} um buffer frame "
                 f"between sg13g2_dlhq_1 cells (kit NWell reach {kit_edges.reaches()['NWell'][0]/1e3:.2f} um)")
    fig.savefig(out, dpi=110, bbox_inches="tight")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "docs/row-architecture.png")
