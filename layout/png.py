# Picture of the drawn core for the documents.
# Run as: klayout -zz -rd gds=build/gds/eucos_core.gds -rd png=doc/plots/layout_core.png -r layout/png.py

import pya

SHOWN = {
    (1, 0): "#2e8b57", (5, 0): "#d62728", (128, 0): "#ff9896", (31, 0): "#c5b0d5",
    (8, 0): "#1f77b4", (10, 0): "#9467bd", (30, 0): "#17becf", (50, 0): "#bcbd22",
    (67, 0): "#ff7f0e", (126, 0): "#8c564b", (36, 0): "#7f7f7f",
}

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    colour = SHOWN.get((info.layer, info.datatype))
    if colour is None:
        continue
    props = pya.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 2
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
view.save_image(png, round(900 * box.width() / box.height()), 900)
