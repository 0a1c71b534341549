# Picture of a drawn stage: klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG
# [-rd width=PIXELS]. The kit's layer colours, a white background, the cell's
# outline and its port labels.

import os
import pya

width = int(globals().get("width", "1000"))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "1.5")
view.set_config("apply-text-trans", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

# PCell annotations off: only the ports stay written
hidden = {(63, 0), (40, 0), (51, 0), (52, 0)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()

# Outline
layout = view.cellview(0).layout()
box = layout.top_cell().dbbox()
outline = pya.Annotation()
outline.p1 = box.p1
outline.p2 = box.p2
outline.outline = pya.Annotation.OutlineBox
outline.style = pya.Annotation.StyleLine
outline.fmt = ""
outline.fmt_x = ""
outline.fmt_y = ""
view.insert_annotation(outline)

# Frame with a small margin, the height from the cell's aspect
# The side margin holds the labels of ports on the cell's edge.
margin = 0.02 * max(box.width(), box.height())
frame = box.enlarged(max(margin, 8.0), margin)
view.zoom_box(frame)
height = int(round(width * frame.height() / frame.width()))
view.save_image(png, width, height)
