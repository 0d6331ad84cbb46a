# Layout picture for the documentation

import sys

import klayout.lay as lay

# draw the metals, plates and resistor bodies over a white background
source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.max_hier()
styles = {
    (1, 0): "#60a060", (5, 0): "#d04040", (128, 0): "#b08030", (8, 0): "#4060d0",
    (10, 0): "#a040c0", (30, 0): "#30a0a0", (50, 0): "#c08020", (67, 0): "#808080",
    (36, 0): "#d0a0a0", (126, 0): "#505050", (31, 0): "#c0c0ff",
}
view.clear_layers()
for (layer, datatype), colour in styles.items():
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = 0
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()

# keep the picture small
view.save_image(target, 420, 1160)
print(f"picture: {target}")
