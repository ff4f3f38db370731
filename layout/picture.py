# Run as: klayout -zz -r layout/picture.py -rd folder=build/layout -rd out=doc/quantizer_layout.png
import os

import pya

CELLS = ["comparator", "srlatch", "ffcap"]
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("quantizer")

# CELLS SIDE BY SIDE
x = 0
for name in CELLS:
    part = pya.Layout()
    part.read(os.path.join(folder, name + ".gds"))
    source = part.top_cell()
    box = source.bbox()
    target = layout.create_cell(name)
    target.copy_tree(source)
    top.insert(pya.CellInstArray(target.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + 4000

# RENDER
view = pya.LayoutView()
path = os.path.join(os.environ.get("TMPDIR", "/tmp"), "quantizer_picture.gds")
layout.write(path)
view.load_layout(path, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(out, 1400, 560)
os.remove(path)
