# ROTAZ OTA layout picture
#
# Draws doc/layout_rotaz_ota.png from build/layout/rotaz_ota.gds (make layout first), with the kit's layer
# colours. Run from the project's root:
#   klayout -zz -r layout/plot_rotaz_ota.py
# ($PYTHON_EXE layout/plot_rotaz_ota.py does the same through the klayout module.)
import os

try:
    import pya as kl  # inside KLayout
    lay = db = kl
except ImportError:
    import klayout.db as db
    import klayout.lay as lay

GDS = "build/layout/rotaz_ota.gds"
PNG = "doc/layout_rotaz_ota.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# The MIM plates (met3, met4) cover the whole cell: they are hidden and the capacitors' capm drawn as
# outlines over the devices, so that devices and wires read clearly; implants, markers and the cut layers
# are hidden too, and the port labels shown.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (89, 44), (66, 13),
         (68, 5), (69, 5), (70, 5)}
OUTLINED = {(89, 44)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
for props in view.each_layer():
    key = (props.source_layer, props.source_datatype)
    props.visible = key in SHOWN
    if key in OUTLINED:
        props.dither_pattern = 1  # hollow
        props.frame_color = 0x000000
        props.width = 2
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1100, 640)
print(f"wrote {PNG}")
