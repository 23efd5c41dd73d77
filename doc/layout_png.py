import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_png.py needs the klayout Python module: run it with $PYTHON_EXE")

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
HIDDEN = ("235/4", "81/", "72/20")  # outline, markers and the met5 shield, which covers all
WIDTH = 1600  # pixels; the height follows the drawing


def main(gds, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds / "volpin.gds"), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if properties.source.startswith(HIDDEN):
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(out), WIDTH, int(WIDTH * box.height() / box.width()) + 40)


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"), Path(sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"))
