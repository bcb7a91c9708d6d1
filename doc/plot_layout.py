import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sesvat_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/sesvat_core_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 800

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
if len(sys.argv) > 6:
    box = db.DBox(*(float(v) for v in sys.argv[3:7]))
else:
    box = view.active_cellview().cell.dbbox().enlarged(10, 10)
height = max(100, int(WIDTH * box.height() / box.width()))
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG} ({WIDTH} x {height} px)")
