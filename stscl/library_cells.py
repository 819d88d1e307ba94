"""Every cell of stscl.cell_registry as a nimble_tail PCell.

A family per cell: its variants are a drop-down (output drive plain / 1 / 2 / 4 for the logic
cells, width 1 / 2 / 4 sites for the fill); a cell with no variants takes no parameter. Each
PCell draws the registry's cell of its variant, so the library and build/library/nimble_tail.gds
are one drawing.
"""
from functools import lru_cache

from . import cell_registry, row
from .cells import and2, bias, buf, dff, dlatch, fill, from_cmos, mux2, tap, to_cmos, xor2
from .pcell import INT, Param, StsclPCell, count_in
from .primitives.sfb_pair import DRIVES
from .sizing_data import follower_units
from .rules import DBU_UM

PLAIN = 0       # the drive of a cell without source-follower (SFB) outputs; gamma_I = 1 / units (the core's tail two units)
FILL = "stscl_fill"
DRIVE = Param("drive", "output drive: plain or SFB 1, 2, 4", PLAIN, INT,
              (("plain", PLAIN),) + tuple((str(n), n) for n in DRIVES))
SIZED = 0       # units: the drive's sized count of follower tail units
# The SFB cells' own parameter beside the drive: the tail units of each follower, which set
# gamma_I = I_SS / (2 I_B) = 1 / units (the core's tail being two units).
UNITS_MAX = 16
UNITS = Param("units", f"tail units per follower, 0 (sized) or 1-{UNITS_MAX}", SIZED, INT,
              convert=count_in(0, UNITS_MAX))
SFB_PARAMS = (UNITS,)

DRIVE_FAMILIES = (buf, mux2, xor2, and2, dlatch, dff)
SINGLE_CELLS = (bias, to_cmos, from_cmos, tap)


@lru_cache(maxsize=1)
def registry_cells():
    return {c.name: c for c in cell_registry.cells()}


class RegistryCell(StsclPCell):
    """A registry cell picked by the parameters: variant(values) is its registry name."""

    def variant(self, values):
        raise NotImplementedError

    def drawing(self, values):
        return registry_cells()[self.variant(values)].canvas()

    def display_text_impl(self):
        try:
            return self.variant(self.raw())
        except (KeyError, ValueError):
            return super().display_text_impl()


class DriveFamily(RegistryCell):
    PARAMS = (DRIVE,) + SFB_PARAMS
    MODULE = None   # a cell module with name(n) / draw(n, units)

    def variant(self, values):
        n, units = values["drive"], values.get("units", SIZED)
        if units < 0 or (units and n == PLAIN):
            raise ValueError(f"units={units}: tail units per follower apply to SFB drives (1, 2, 4) only, >= 1, "
                             f"or 0 for the drive's sized count")
        if units in (SIZED, None) or units == follower_units(n):
            return self.MODULE.name(n)
        return f"{self.MODULE.name(n)}_u{units}"

    def drawing(self, values):
        name = self.variant(values)
        if name in registry_cells():
            return registry_cells()[name].canvas()
        return self.MODULE.draw(values["drive"], values["units"])[0]

    def callback_impl(self, name):
        """In the Instance Properties dialog: `units` shows for the SFB drives only; bad values
        marked (StsclPCell)."""
        super().callback_impl(name)
        self.units.visible = self.drive.value != PLAIN


class Fill(RegistryCell):
    PARAMS = (Param("sites", f"width in placement sites of {row.site_w() * DBU_UM:g} um", fill.SIZES[0], INT,
                    tuple((str(n), n) for n in fill.SIZES)),)

    def variant(self, values):
        return f"{FILL}_{values['sites']}"


class SingleCell(RegistryCell):
    NAME = None

    def variant(self, values):
        return self.NAME


CELL_PCELLS = {m.NAME: type(m.NAME, (DriveFamily,), {"MODULE": m}) for m in DRIVE_FAMILIES}
CELL_PCELLS.update({m.NAME: type(m.NAME, (SingleCell,), {"NAME": m.NAME}) for m in SINGLE_CELLS})
CELL_PCELLS[FILL] = Fill
