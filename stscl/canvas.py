"""A drawing surface: shapes gathered per kit layer, merged once, then written to a cell."""
import klayout.db as db

from .layers import LAYERS, index


class Canvas:
    def __init__(self):
        self.regions = {name: db.Region() for name in LAYERS}
        self.labels = []  # (layer name, text, x, y)

    def box(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, cx, cy, w, h):
        self.box(layer, cx - w // 2, cy - h // 2, cx + (w - w // 2), cy + (h - h // 2))

    def region(self, layer, region):
        self.regions[layer].insert(region)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def pin(self, metal, net, box):
        """A pin: the shape on the metal's pin layer and the net name on its text layer."""
        self.regions[f"{metal}.pin"].insert(box)
        self.label(f"{metal}.text", net, box.center().x, box.center().y)

    def bbox(self, layers=("Activ", "GatPoly", "Metal1", "Metal2", "NWell", "pSD")):
        b = db.Box()
        for name in layers:
            b += self.regions[name].bbox()
        return b

    def moved(self, dx, dy):
        return self.transformed(db.Trans(dx, dy))

    def transformed(self, t, rename=None):
        """A copy under transformation t, nets renamed by the mapping `rename`."""
        rename = rename or {}
        out = Canvas()
        for name, r in self.regions.items():
            out.regions[name] = r.transformed(t)
        for layer, text, x, y in self.labels:
            p = t * db.Point(x, y)
            out.labels.append((layer, rename.get(text, text), p.x, p.y))
        return out

    def without_pins(self):
        """A copy with no pin shapes or net labels: a part placed inside a cell."""
        out = self.transformed(db.Trans())
        out.labels = []
        for name in out.regions:
            if name.endswith(".pin"):
                out.regions[name] = db.Region()
        return out

    def add(self, other):
        for name, r in other.regions.items():
            self.regions[name].insert(r)
        self.labels += other.labels

    def write(self, cell):
        layout = cell.layout()
        for name, r in self.regions.items():
            if not r.is_empty():
                cell.shapes(index(layout, name)).insert(r.merged())
        for layer, text, x, y in self.labels:
            cell.shapes(index(layout, layer)).insert(db.Text(text, db.Trans(x, y)))
