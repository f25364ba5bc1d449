import sys

import klayout.lay as lay

# drawing layer: colour and fill (0 solid, 1 outline), bottom up
STYLE = {
    (64, 20): (0xd8f0d8, 0),  # nwell
    (65, 20): (0x20a020, 0),  # diff
    (65, 44): (0x808000, 0),  # tap
    (66, 20): (0xd02020, 0),  # poly
    (67, 20): (0x9060c0, 1),  # li1
    (68, 20): (0x2040ff, 1),  # met1
    (69, 20): (0xff40c0, 1),  # met2
    (70, 20): (0x00b0b0, 1),  # met3
    (71, 20): (0xff8000, 1),  # met4
}


def main(argv):
    source = argv[1] if len(argv) > 1 else "build/layout/hr_core.gds"
    target = argv[2] if len(argv) > 2 else "doc/hr_core_layout.png"
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), (colour, fill) in STYLE.items():
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = fill
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 1400
    view.save_image(target, width, round(width * box.height() / box.width()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
