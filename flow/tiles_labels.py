"""The tiled block's extraction labels (flow.tiles_extraction puts one label per net on our instances' pins, from
the placement, the LEF and tiles/nimble_tiles.v): checked by netgen with the ring's nodes as pins on both sides.
The extraction's own netgen run compares topology, and a label on the wrong ring node (n3 and n6 exchanged) is a
renaming it forgives; as pins, names must match. Run by make tiles (flow/tiles.py) on build/tiles/labels/.

  ring_pin_lvs(gds, out) -> LvsResult
"""
import os
import re

from flow import orfs_run, tiles
from flow.runner import write_atomic
from verify import magic_extract, netgen_lvs, subckt


def ring_pin_lvs(gds, out):
    """Magic on gds (the extraction copy, flow.tiles_extraction.extraction_gds) into out, netgen against the
    routed netlist, the block's pins and the ring's nodes (tiles.RING_NODES) as the ports of both."""
    from flow.tiles_extraction import with_ports
    top = tiles.TOP
    ex = magic_extract.extract(gds, top, out, timeout=1200)
    routed = orfs_run.lvs_netlist(tiles.DESIGN.checks_dir, top)
    ports = subckt.ports(routed, top) + tiles.RING_NODES
    routed = re.sub(rf"(?im)^(\.subckt\s+{top}\b[^\n]*)$", lambda m: m.group(1) + " " + " ".join(tiles.RING_NODES),
                    routed, count=1)
    layout = os.path.join(out, f"{top}_ring_pins.spice")
    write_atomic(layout, with_ports(open(ex.lvs).read(), ports))
    return netgen_lvs.run_netgen(layout, routed, top, os.path.join(out, "netgen"), timeout=1200)


def check(out=None):
    """make tiles' step: the extraction copy of the routed block written and checked. Returns LvsResult."""
    from flow.tiles_extraction import extraction_gds
    out = out or os.path.join(tiles.BUILD, "labels")
    os.makedirs(out, exist_ok=True)
    return ring_pin_lvs(extraction_gds(os.path.join(out, f"{tiles.TOP}.gds")), out)
