import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("nwell", 64, 20, "#7f7f00", 0.15),
    ("diff", 65, 20, "#00cc66", 0.5),
    ("tap", 65, 44, "#009966", 0.5),
    ("poly", 66, 20, "#ff0000", 0.6),
    ("li", 67, 20, "#9966ff", 0.35),
    ("met1", 68, 20, "#0066ff", 0.4),
    ("met2", 69, 20, "#ff66cc", 0.45),
    ("met3", 70, 20, "#00cccc", 0.35),
    ("capm", 89, 44, "#996633", 0.3),
    ("met4", 71, 20, "#ffaa00", 0.35),
]


GAP_UM = 10.0


def side_by_side(paths):
    """One layout holding each GDS's top cell in a row, bottoms aligned, with its name below it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lesam_blocks")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = source.top_cell()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        label = layout.layer(68, 5)
        top.shapes(label).insert(db.DText(cell.name, x, -6.0))
        x += box.width() + GAP_UM
    return layout


def main(png, paths, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "2.0")
    layout = side_by_side(paths)
    index = view.show_layout(layout, True)
    top = view.cellview(index).layout().top_cell()
    view.clear_layers()
    for name, layer, datatype, color, alpha in LAYERS + [("text", 68, 5, "#000000", 0.0)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(color[1:], 16)
        node.frame_color = int(color[1:], 16)
        node.dither_pattern = 0 if alpha > 0.4 else 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = top.dbbox()
    view.zoom_box(box.enlarged(2.0, 2.0))
    height = int(width * (box.height() + 4) / (box.width() + 4))
    view.save_image(png, width, height)
    print(f"{png}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_layout.py IMAGE.png LAYOUT.gds [LAYOUT.gds ...]")
    main(sys.argv[1], sys.argv[2:])
