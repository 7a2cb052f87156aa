import json
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (31, 0), (128, 0), (36, 0), (50, 0), (67, 0)}
LABELS = (200, 0)
WIDTH = 1400


# floorplan view: devices, wells, resistor bodies, MIMs and the supply metals, each group framed and
# named from the layout script's record of its groups
def main():
    gds, png = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    groups = os.path.splitext(gds)[0] + ".groups.json"
    marks = layout.layer(*LABELS)
    if os.path.exists(groups):
        with open(groups) as f:
            for label, (x0, y0, x1, y1) in json.load(f):
                box = db.DBox(x0, y0, x1, y1)
                top.shapes(marks).insert(db.DPath([box.p1, db.DPoint(x1, y0), box.p2, db.DPoint(x0, y1), box.p1], 0.3))
                top.shapes(marks).insert(db.DText(label, db.DTrans(db.DVector(x0 + 0.5, (y0 + y1) / 2))))
    with tempfile.TemporaryDirectory() as folder:
        marked = os.path.join(folder, "marked.gds")
        layout.write(marked)
        view = lay.LayoutView()
        view.load_layout(marked, True)
        view.load_layer_props(LYP)
        view.max_hier()
        for node in view.each_layer():
            node.visible = (node.source_layer, node.source_datatype) in SHOWN
        props = lay.LayerProperties()
        props.source = f"{LABELS[0]}/{LABELS[1]}@1"
        props.frame_color = 0x000000
        props.fill_color = 0x000000
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.set_config("text-color", "#000000")
        view.set_config("default-text-size", "2.0")
        view.set_config("text-font", "1")
        view.zoom_fit()
        box = view.active_cellview().cell.dbbox()
        height = max(100, int(WIDTH * box.height() / box.width()) + 20)
        view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), True)


if __name__ == "__main__":
    main()
