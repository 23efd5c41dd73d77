import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_png.py needs the klayout Python module: run it with $PYTHON_EXE")

CELLS = ("volpin_core", "volpin_trim", "volpin_filter")
GAP = 10.0  # um between cells
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1600  # pixels; the height follows the drawing


def main(gds, out):
    # PLACE THE CELLS SIDE BY SIDE
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("volpin_drawn")
    x = 0.0
    for name in CELLS:
        source = db.Layout()
        source.read(str(gds / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    # RENDER
    combined = gds / "volpin_drawn.gds"
    layout.write(str(combined))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(combined), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(str(out), WIDTH, int(WIDTH * box.height() / box.width()) + 40)


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"), Path(sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"))
