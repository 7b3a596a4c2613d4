# Core layout picture
import os

import pya

# Generates doc/core_layout.png from build/core.gds through klayout -zz
source = os.environ.get("GDS", "build/core.gds")
target = os.environ.get("PNG", "doc/core_layout.png")
width = int(os.environ.get("PNG_WIDTH", "1400"))

print("Plotting %s to %s" % (source, target))
view = pya.LayoutView()
view.load_layout(source, False)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()

# show the drawn layers down to Metal5 and the top metals, not implants or markers
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (31, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

bbox = view.active_cellview().cell.dbbox().enlarged(5.0, 5.0)
height = int(width * bbox.height() / bbox.width())
view.save_image_with_options(target, width, height, 0, 0, 0, bbox, False)
print("Wrote %s (%d x %d pixels, %d bytes)" % (target, width, height, os.path.getsize(target)))
