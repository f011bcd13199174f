import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (64, 20): 0x8fbc8f, (65, 20): 0x2e8b57, (65, 44): 0x556b2f, (66, 20): 0xd62728,
    (67, 20): 0x9467bd, (68, 20): 0x1f77b4, (69, 20): 0xff7f0e, (125, 44): 0xbcbd22,
}


def main(source, target, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    for (layer, datatype), colour in COLOURS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = 0xff000000 | colour
        node.frame_color = 0xff000000 | colour
        node.dither_pattern = 2 if layer == 64 else 1
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(target, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
