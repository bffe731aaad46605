#!/usr/bin/env python3
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("render: the klayout Python module is needed (pip install klayout)")

CELLS = ["preamp", "trim", "latch"]
WIDTH = 1600  # pixels
MARGIN = 4.0  # um on the sheet
GAP = 10.0
TITLE = 2.6  # text height
NOTE = (1000, 0)  # titles, scale bars and legend text
DETAIL = db.DBox(-0.2, -0.2, 38.0, 31.6)  # preamp devices and the resistor ends

# LAYER STYLE
# Drawn in list order, so the last entry is on top: name, GDS layer, fill, frame, dither pattern.
STYLE = [
    ("nwell", (64, 20), 0xffffff, 0x909090, 1),
    ("diff", (65, 20), 0x40c040, 0x209020, 0),
    ("tap", (65, 44), 0x1f8f3f, 0x1f8f3f, 0),
    ("poly", (66, 20), 0xe02020, 0xb01010, 4),
    ("li1", (67, 20), 0x60b8f0, 0x3090d0, 1),
    ("licon", (66, 44), 0x202020, 0x202020, 0),
    ("met1", (68, 20), 0x3050e0, 0x2030c0, 5),
    ("mcon", (67, 44), 0x202020, 0x202020, 0),
    ("met2", (69, 20), 0xa040d0, 0x8020b0, 9),
    ("via", (68, 44), 0x202020, 0x202020, 0),
]
LEGEND = ["diff", "tap", "poly", "nwell", "li1", "met1", "met2", "licon"]


def fail(message):
    sys.exit(f"render: {message}")


def text(layout, string, x, y, height=TITLE):
    generator = db.TextGenerator.default_generator()
    region = generator.text(string, layout.dbu, height / generator.dheight())
    return region.moved(round(x / layout.dbu), round(y / layout.dbu))


def scale_bar(layout, x, y, length, magnification):
    span = length * magnification
    region = db.Region(db.DBox(x, y, x + span, y + 0.5).to_itype(layout.dbu))
    for tick in (x, x + span):
        region.insert(db.DBox(tick - 0.25, y, tick + 0.25, y + 1.5).to_itype(layout.dbu))
    return region + text(layout, f"{length:g} um", x + span + 1.5, y, 2.0)


class Sheet:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("core_layout")
        self.notes = db.Region()

    def panel(self, cell, magnification, left, top, title, bar):
        """Places a cell with its title above and a scale bar below, and returns the panel's bottom."""
        box = cell.dbbox()
        self.notes += text(self.layout, title, left, top - TITLE)
        top -= TITLE + 2.0
        shift = db.DCplxTrans(magnification, 0, False, left - box.left * magnification, top - box.top * magnification)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), shift))
        bottom = top - box.height() * magnification - 3.5
        self.notes += scale_bar(self.layout, left, bottom, bar, magnification)
        return bottom

    def legend(self, left, top):
        layers = {name: layer for name, layer, *_ in STYLE}
        for index, name in enumerate(LEGEND):
            x = left + (index // 4) * 30.0
            y = top - (index % 4) * 6.0 - 3.0
            swatch = db.DBox(x, y, x + 5.0, y + 3.0).to_itype(self.layout.dbu)
            self.cell.shapes(self.layout.layer(*layers[name])).insert(swatch)
            self.notes += text(self.layout, "contact" if name == "licon" else name, x + 7.0, y + 0.2)

    def finish(self):
        self.cell.shapes(self.layout.layer(*NOTE)).insert(self.notes)


def size(cell):
    box = cell.dbbox()
    return f"{cell.name}  {box.width():.1f} x {box.height():.1f} um"


# LOAD
folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
output = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png")
layout = db.Layout()
for name in CELLS:
    path = folder / f"{name}.gds"
    if not path.is_file():
        fail(f"{path} is missing, run `make layout` first")
    layout.read(str(path))
cells = {name: layout.cell(name) for name in CELLS}
for name, cell in cells.items():
    if cell is None:
        fail(f"{folder / name}.gds holds no cell named {name}")
preamp, trim, latch = cells["preamp"], cells["trim"], cells["latch"]
detail = layout.cell(layout.clip(preamp.cell_index(), DETAIL.to_itype(layout.dbu)))

# ARRANGE
# The preamp spans the sheet at 1x. Everything below it is drawn at 2x: trim with a detail of
# the preamp's device end under it, and latch in a column on the right.
sheet = Sheet(layout)
bottom = sheet.panel(preamp, 1.0, 0.0, 0.0, size(preamp), 20)
top = bottom - GAP
trim_bottom = sheet.panel(trim, 2.0, 0.0, top, size(trim) + "  (2x)", 10)
latch_left = max(preamp.dbbox().width() - latch.dbbox().width() * 2.0, trim.dbbox().width() * 2.0 + GAP)
sheet.panel(latch, 2.0, latch_left, top, size(latch) + "  (2x)", 10)
sheet.panel(detail, 2.0, 0.0, trim_bottom - GAP, "preamp  device end  (2x)", 10)
sheet.legend(DETAIL.width() * 2.0 + 2 * GAP, trim_bottom - GAP - TITLE - 2.0)
sheet.finish()

# RENDER
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
view.select_cell(sheet.cell.cell_index(), index)
view.max_hier()
view.clear_layers()
for layer, fill, frame, pattern in [style[1:] for style in STYLE] + [(NOTE, 0x000000, 0x000000, 0)]:
    properties = lay.LayerProperties()
    properties.source = f"{layer[0]}/{layer[1]}@1"
    properties.fill_color = fill
    properties.frame_color = frame
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)

extent = sheet.cell.dbbox().enlarged(MARGIN, MARGIN)
height = round(WIDTH * extent.height() / extent.width())
output.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(output), WIDTH, height, 1, 1, 1, extent, False)
print(f"render: {output} {WIDTH} x {height} px")
