"""PNG picture of a layout with the kit's layer colours, for reports and a quick look."""
import os
import sys

import klayout.lay as lay

from stscl.rules import kit_root


def snapshot(gds, png, width=900, height=700):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(kit_root(), "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    return png


if __name__ == "__main__":
    snapshot(sys.argv[1], sys.argv[2])
