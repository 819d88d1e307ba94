"""stscl_fill_1 / _2 / _4: rails and bias tracks only, 1, 2 or 4 sites wide."""
from .. import row
from .frame import frame, vdd_well

SIZES = (1, 2, 4)


def draw(sites):
    if sites not in SIZES:
        raise ValueError(f"fill of {sites} sites: sizes are {SIZES}")
    c = frame(sites * row.site_w(), bias=False)
    vdd_well(c, sites * row.site_w())
    return c, {}
