# Core layout plot

import os
import sys

import pya

WIDTH_PX = 1200
GAP_UM = 20.0

# layer, datatype, colour, dither pattern (0 solid, 1 hollow, others hatched), name
LAYERS = [
    (64, 20, 0x2a7fff, 5, "nwell"),
    (65, 20, 0x00b000, 0, "diff"),
    (66, 20, 0xd03030, 0, "poly"),
    (67, 20, 0x8040c0, 0, "li1"),
    (68, 20, 0x3060ff, 9, "met1"),
    (69, 20, 0xe040e0, 9, "met2"),
    (70, 20, 0x40c0c0, 10, "met3"),
    (89, 44, 0xf0a000, 3, "capm"),
    (71, 20, 0xc0c000, 11, "met4"),
]


# Called as: klayout -zz -r scripts/layout_png.py -rd out=PNG -rd gds="A.gds B.gds"
def main():
    out = globals().get("out", "doc/plots/core_layout.png")
    sources = [path for path in globals().get("gds", "build/layout/pump.gds").split() if os.path.exists(path)]
    if not sources:
        sys.exit("layout_png: no GDS to plot")

    # Place each cell's GDS side by side in one layout
    layout = pya.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for path in sources:
        print(f"layout_png: reading {path}")
        piece = pya.Layout()
        piece.read(path)
        source_top = piece.top_cell()
        target = layout.create_cell(source_top.name)
        target.copy_tree(source_top)
        box = target.dbbox()
        top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    # Caption the picture: layout/CELL.tcl draws every device with the kit's Magic generators
    names = ", ".join(os.path.basename(path) for path in sources)
    caption = f"{names}: drawn by layout/*.tcl with the sky130 Magic device generators, plotted by scripts/layout_png.py"
    caption_layer = layout.layer(255, 0)
    top.shapes(caption_layer).insert(pya.DText(caption, pya.DTrans(pya.DVector(0, -top.dbbox().height() * 0.1))))

    # Draw the layers that show the devices and the wiring
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "8")
    view.set_config("text-color", "#000000")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    for layer, datatype, colour, dither, name in LAYERS:
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    for layer in (67, 68, 69, 70, 71, 255):
        labels = pya.LayerPropertiesNode()
        labels.source = f"{layer}/{0 if layer == 255 else 5}@1"
        labels.name = "caption" if layer == 255 else "labels"
        labels.frame_color = 0x000000
        view.insert_layer(view.end_layers(), labels)
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    extent = top.dbbox()
    height_px = max(300, int(WIDTH_PX * extent.height() / extent.width() * 1.15))
    view.save_image(out, WIDTH_PX, height_px)
    print(f"layout_png: wrote {out} ({os.path.getsize(out)} bytes)")


main()
