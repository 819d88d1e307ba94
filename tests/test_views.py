"""Committed views and reports are what the generators make now (none is edited by hand or stale)."""
import os

from flow import site_lef, well_report
from stscl import registry, row


def committed(*path):
    with open(os.path.join(registry.ROOT, *path)) as f:
        return f.read()


def test_site_lef_is_current():
    assert committed("views", "lef", "stscl_site.lef") == site_lef.text()
    assert "SIZE 0.48 BY 7.56" in site_lef.text()


def test_well_report_is_current():
    assert committed("reports", "load-pair-wells.md") == well_report.report()


def test_load_wells_sit_nw_b1_apart_across_the_vdd_line():
    load = [p for p in registry.primitives() if p.name == "stscl_load_pair"][0].draw()
    below, above = sorted((p.bbox() for p in load.regions["NWell"].merged().each()), key=lambda b: b.bottom)
    assert above.bottom - below.top == row.load_well_gap()
    assert below.top == -row.load_well_gap() // 2


def test_load_pair_fits_the_row_frame():
    """In a cell, the pair's wells stay inside the frame's keep-outs (top/bottom and sides)."""
    load = [p for p in registry.primitives() if p.name == "stscl_load_pair"][0].draw()
    wells = load.regions["NWell"].bbox()
    assert row.row_h() - (-wells.bottom) >= row.vss_keepout_for_wells()
    assert row.row_h() - wells.top >= row.vss_keepout_for_wells()
    width = 2 * row.load_well_margin() + wells.width()
    assert -(-width // row.site_w()) * row.site_w() == 14 * row.site_w()


def test_row_architecture_tables_are_current():
    """docs/row-architecture.md's tables (kit reaches, keep-outs, edge rules) are what
    flow/row_doc.py makes from stscl/row.py and stscl/kit_edges.py now."""
    from flow import row_doc
    text = committed("docs", "row-architecture.md")
    assert text == row_doc.render(text)


def test_row_architecture_tables_check_sees_a_stale_number():
    from flow import row_doc
    text = committed("docs", "row-architecture.md")
    stale = text.replace("| pSD strip along each VSS edge, every cell: reach past the side edges | 0.07 um",
                         "| pSD strip along each VSS edge, every cell: reach past the side edges | 0.05 um")
    assert stale != text and row_doc.render(stale) != stale
