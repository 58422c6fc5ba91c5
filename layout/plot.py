# Writes doc/layout.png from build/layout/cobias_core.gds (make layout-png, or $PYTHON_EXE layout/plot.py).
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/cobias_core.gds"
PNG = ROOT / "doc/layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Wells, poly, metals and the MIM layer only. Implants and markers hide the wiring at this size.
SHOWN = {(64, 20), (65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (66, 13)}


def main():
    for path in (GDS, PROPERTIES):
        if not path.exists():
            print(f"error: {path} is missing", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    layout = view.cellview(0).layout()
    shown = 0
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
        shown += layer.visible
    if shown == 0:
        print("error: none of the plotted layers is in the layer properties", file=sys.stderr)
        return 1
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(PNG), 900, 900)
    print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
