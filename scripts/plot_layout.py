# Pictures of the drawn cell and array for the documents.
# Run from the project's root: klayout -zz -r scripts/plot_layout.py
# (-rd gds=... and -rd folder=... choose other files.)

import os

import pya

gds = globals().get("gds", "build/sram_array.gds")
folder = globals().get("folder", "doc")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# the implant, threshold and npc layers hide the devices, so they stay off
hidden = {(93, 44), (94, 20), (125, 44), (95, 20)}

for name, width, height in (("sram_cell", 640, 480), ("sram_array", 900, 640)):
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(name).cell_index(), 0)
    view.max_hier()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = bool(info) and (info.layer, info.datatype) not in hidden and info.datatype in (20, 44, 5)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if name == "sram_cell" else "false")
    view.zoom_fit()
    view.save_image(os.path.join(folder, name + ".png"), width, height)
