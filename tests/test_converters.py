"""sizing/converters.py (make converters): stscl_to_cmos's Y must hand a kit input an edge within the kit
Liberty's max_transition at 1.2 V. The check is run at one point (tt 27 C 1.2 V) on today's CDL, where it
holds (the run of sizing/test_converters.py, shared through conftest.py's converter_points), and on a
damaged copy -- the converter with its one small output inverter on the slow node YB, as it was drawn
before (an edge of tens of ns) -- where it must fail.
"""
import re

import pytest

from sizing import converters as cv
from sizing.netlist import cells

POINT = ("tt", 27, cv.LIMIT_VDD)
ONE_INVERTER = ("XMIP Y YB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1\n"
                "XMIN Y YB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1\n")


def one_inverter(text):
    """The damaged copy: in the .SUBCKT stscl_to_cmos block only, the three inverters replaced by the
    one small inverter YB -> Y."""
    start = text.index(".SUBCKT stscl_to_cmos")
    end = text.index(".ENDS", start)
    block, n = re.subn(r"(?m)^XMI[PN][123] .*\n", "", text[start:end])
    assert n == 6, "the three inverters of today's CDL"
    return text[:start] + block + ONE_INVERTER + text[end:]


@pytest.fixture(scope="module")
def measured(converter_points):
    """(today's, the damaged copy's) measures at POINT: today's from conftest.py's converter_points
    (sizing.converters.checked, Y's edge resolved at 1.2 V as run() resolves it), the damaged copy's
    from run() at POINT."""
    text = one_inverter(cells("stscl_bias", "stscl_buf", "stscl_to_cmos", "stscl_from_cmos"))
    return converter_points[POINT], cv.run(text=text, tag="test_conv_damaged", points=[POINT])[POINT]


def edge_failures(point, p):
    return [f for f in cv.failures({point: p}) if "edge" in f]


def test_y_edge_meets_the_kit_limit(measured):
    today, _ = measured
    assert max(today["y_tr"], today["y_tf"]) <= cv.kit_max_transition()
    assert edge_failures(POINT, today) == []


def test_the_edge_check_fails_on_the_one_inverter_converter(measured):
    _, damaged = measured
    assert max(damaged["y_tr"], damaged["y_tf"]) > cv.kit_max_transition()
    assert edge_failures(POINT, damaged)
