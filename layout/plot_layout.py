# Datasheet picture of one drawn block, from its GDS
import os
import klayout.lay as lay

# klayout -zz -rd cell=akarel_gain_network -r layout/plot_layout.py
CELL = globals().get("cell", "akarel_input_stage")
GDS = f"build/layout/{CELL}.gds"
PNG = f"doc/{CELL.removeprefix('akarel_')}_layout.png"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0)}
WIDTH = 1200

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
box = view.active_cellview().cell.dbbox()
view.save_image(PNG, WIDTH, max(200, int(WIDTH * box.height() / box.width())))
