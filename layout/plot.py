import sys

import pya

# klayout -zz -r layout/plot.py -rd gds=build/layout/hbt_core.gds -rd png=doc/plots/hbt_core.png [-rd box=x1,y1,x2,y2]
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# kit layers worth seeing, others hidden
shown = {"1/0", "5/0", "6/0", "8/0", "10/0", "19/0", "29/0", "30/0", "49/0", "50/0", "66/0", "67/0",
         "125/0", "126/0", "133/0", "134/0", "36/0", "24/0", "28/0"}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.source_layer is not None and f"{props.source_layer}/{props.source_datatype}" in shown
    view.set_layer_properties(layer, props)
    layer.next()

area = globals().get("box")
if area:
    x1, y1, x2, y2 = (float(value) for value in area.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(png, 900, 900)
