# ==========================================================================
# png.py                 picture of a GDS in the kit's layer colours
# ==========================================================================
# Run as klayout -zz -rd gds=GDS -rd png=PNG -r layout/png.py
import os
import sys
import klayout.lay as lay

width = int(globals().get("width", "800"))
colours = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.exists(colours):
    sys.exit("png.py: no layer properties at " + colours)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
view.zoom_box(box)
view.save_image(png, width, round(width * box.height() / box.width()))
