import sys

import klayout.lay as lay

# layer colours, by GDS layer and datatype
COLOURS = {
    (64, 20): 0xcccc00,  # nwell
    (65, 20): 0x00aa00,  # diff
    (65, 44): 0x008800,  # tap
    (66, 20): 0xff0000,  # poly
    (67, 20): 0x9966ff,  # li
    (68, 20): 0x0066ff,  # met1
    (69, 20): 0xff66cc,  # met2
    (70, 20): 0x00cccc,  # met3
    (71, 20): 0x996600,  # met4
    (89, 44): 0x555555,  # capm
}


def render(gds, png, width=900, height=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        colour = COLOURS.get((node.source_layer, node.source_datatype))
        node.visible = colour is not None
        if colour is not None:
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 2
        view.set_layer_properties(layer, node)
        layer.next()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
