"""Draws doc/ring_layout.png from the GDS that make layout writes, with the kit's layer colours."""
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "ring_vco.gds"
OUT = ROOT / "doc" / "ring_layout.png"
LAYERS = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    for path in (GDS, LAYERS):
        if not path.is_file():
            sys.exit(f"ring_layout: {path} is missing (run make layout)")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    # the ring is about 4.5 times taller than wide, so the plot is drawn upright and small
    view.save_image(str(OUT), 300, 1200)
    print(f"ring_layout: wrote {OUT}")


if __name__ == "__main__":
    main()
