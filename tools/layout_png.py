"""Generates docs/cdta_layout.png: a picture of the drawn CDTA (build/layout/cdta.gds).

Run with KLayout in batch mode:
    klayout -zz -r tools/layout_png.py -rd gds=build/layout/cdta.gds -rd png=docs/cdta_layout.png
Optional: -rd cell=NAME draws one cell instead of cdta; -rd width=PIXELS.
"""
import pya

gds = globals().get("gds", "build/layout/cdta.gds")
png = globals().get("png", "docs/cdta_layout.png")
cell = globals().get("cell", "cdta")
width = int(globals().get("width", "900"))

# GDS layer/datatype of SKY130 -> fill colour, drawn from the bottom up
LAYERS = [
    ((64, 18), 0x9a9a9a, "dnwell"),
    ((64, 20), 0xc8c8ff, "nwell"),
    ((65, 20), 0x40a040, "diff"),
    ((66, 20), 0xd03030, "poly"),
    ((67, 20), 0x8060c0, "li1"),
    ((68, 20), 0x3070e0, "met1"),
    ((69, 20), 0xe0a020, "met2"),
    ((70, 20), 0x20b0b0, "met3"),
    ((71, 20), 0xc040c0, "met4"),
    ((89, 44), 0x606060, "capm"),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
idx = view.load_layout(gds, True)
layout = view.cellview(idx).layout()
view.select_cell(layout.cell(cell).cell_index(), idx)
view.max_hier()
view.clear_layers()
for (ln, dt), colour, name in LAYERS:
    lp = pya.LayerPropertiesNode()
    lp.source = f"{ln}/{dt}@1"
    lp.name = name
    lp.fill_color = colour
    lp.frame_color = colour
    lp.dither_pattern = 1 if ln < 68 else 5
    lp.transparent = False
    view.insert_layer(view.end_layers(), lp)
view.zoom_fit()
box = layout.cell(cell).dbbox()
height = max(200, int(width * box.height() / max(box.width(), 1e-6)))
view.save_image(png, width, height)
print(f"wrote {png}: {box.width():.1f} x {box.height():.1f} um")
