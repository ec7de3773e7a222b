# ======================================================================
# picture.py  PNG of the drawn C-to-V amplifier
# ======================================================================

# Run as: klayout -zz -r layout/picture.py -rd gds=FILE -rd out=FILE.png

import os

import pya

PIXELS_PER_UM = 8
HIDDEN = {(63, 0), (51, 0), (40, 0)}   # PCell texts, heat marker, substrate marker

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech/sg13g2.lyp"))
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype in (2, 25):
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
width, height = int(box.width() * PIXELS_PER_UM), int(box.height() * PIXELS_PER_UM)
view.save_image(out, width, height)
print(f"{out}: {width} x {height} pixels")
