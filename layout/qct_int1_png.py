"""Writes doc/int1_layout.png from build/layout/qct_int1.gds (make layout first), with the
kit's layer colours. Runs under KLayout's Python: `klayout -zz -r layout/qct_int1_png.py`
or `$PYTHON_EXE layout/qct_int1_png.py` where the klayout module is installed."""
import os
import sys

try:
    import pya as lay
except ImportError:
    import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build/layout/qct_int1.gds")
png = os.path.join(root, "doc/int1_layout.png")
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(gds):
    sys.exit(f"{gds} is missing: run make layout")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the top metals and the MIM marker hide the devices under the bank, so they are drawn lighter
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if node.source_layer in (126, 134) or node.source_layer == 36:
        node.dither_pattern = 1
    iterator.next()

view.zoom_fit()
view.save_image(png, 900, 900)
print(f"wrote {png}")
