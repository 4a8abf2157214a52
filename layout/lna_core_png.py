# lna_core layout picture
# klayout -zz -r layout/lna_core_png.py (after layout/lna_core.py)
import os
import pya

GDS = os.environ.get("GDS", "build/gds/lna_core.gds")
PNG = os.environ.get("PNG", "doc/lna_core_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# draw the flat cell with the kit's colours, no grid, on white
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, 900, 720)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
