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


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.clear_layers()
    for name, layer, datatype, color, alpha in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(color[1:], 16)
        node.frame_color = int(color[1:], 16)
        node.dither_pattern = 0 if alpha > 0.4 else 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = top.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = int(width * (box.height() + 2) / (box.width() + 2))
    view.save_image(png, width, height)
    print(f"{png}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
