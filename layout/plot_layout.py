# Datasheet picture of the input stage layout
import os
import klayout.lay as lay

GDS = "build/layout/akarel_input_stage.gds"
PNG = "doc/input_stage_layout.png"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
for style in ("grid-style0", "grid-style1", "grid-style2"):
    view.set_config(style, "invisible")
view.set_config("text-visible", "false")
view.load_layout(GDS)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1200, 620)
