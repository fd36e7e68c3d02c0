# Batch KLayout view of a GDS with the kit's layer colours: snapshot.py GDS PNG [WIDTH]
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(png, width, int(width * box.height() / box.width()))
