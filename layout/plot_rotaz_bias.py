# ROTAZ bias layout picture
#
# Draws doc/layout_rotaz_bias.png from build/layout/rotaz_bias.gds (make layout first), with the kit's layer
# colours. Run from the project's root:
#   klayout -zz -r layout/plot_rotaz_bias.py
# ($PYTHON_EXE layout/plot_rotaz_bias.py does the same through the klayout module.)
import os

try:
    import pya as kl  # inside KLayout
    lay = db = kl
except ImportError:
    import klayout.db as db
    import klayout.lay as lay

GDS = "build/layout/rotaz_bias.gds"
PNG = "doc/layout_rotaz_bias.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# Implants, markers, licon-to-li and via3 cuts (the MIM contact array) are hidden so that devices and wires
# read clearly; the port labels are shown.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (69, 20), (70, 20),
         (71, 20), (68, 44), (69, 44), (89, 44), (66, 13), (68, 5), (69, 5), (70, 5)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
for props in view.each_layer():
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1100, 480)
print(f"wrote {PNG}")
