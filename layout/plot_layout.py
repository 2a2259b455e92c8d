# ==========================================================================================
# plot_layout.py: a PNG of the comparator core's layout, from the GDS that make core-gds writes.
#   klayout -zz -r layout/plot_layout.py            (or $PYTHON_EXE layout/plot_layout.py)
# Layer colours from the kit's sg13g2.lyp. Environment (all optional):
#   GDS (build/layout/comparator_core.gds), PNG (doc/img/comparator_core.png), WIDTH (800 px),
#   WINDOW "x1,y1,x2,y2" in um to zoom in while debugging (then unrotated), ROTATE (1: the
#   cell, which is tall, is drawn turned by 90 degrees, its bottom row on the right).
# ==========================================================================================
import os

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:  # inside klayout -zz the modules are pya
    import pya as db
    import pya as lay

gds = os.environ.get("GDS", "build/layout/comparator_core.gds")
png = os.environ.get("PNG", "doc/img/comparator_core.png")
width = int(os.environ.get("WIDTH", "800"))
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(gds):
    raise SystemExit(f"plot_layout: no layout at {gds} (run make core-gds)")

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
rotate = os.environ.get("ROTATE", "1") == "1" and "WINDOW" not in os.environ
if rotate:
    turned = layout.create_cell(top.name + "_r90")
    turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    top = turned
view = lay.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = top
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = top.dbbox()
if "WINDOW" in os.environ:
    x1, y1, x2, y2 = (float(v) for v in os.environ["WINDOW"].split(","))
    box = db.DBox(x1, y1, x2, y2)
view.zoom_box(box.enlarged(1.0, 1.0))
height = max(1, int(width * (box.height() + 2.0) / (box.width() + 2.0)))
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, width, height)
print(f"plot_layout: {png} ({width} x {height} px) from {gds}, {box.width():.1f} x {box.height():.1f} um")
