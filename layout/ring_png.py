# ------------------------------------------------------------------------------------------------
# ring_png.py: a small picture of the drawn ring
# ------------------------------------------------------------------------------------------------
"""$PYTHON_EXE layout/ring_png.py [GDS] [PNG]  (build/layout/ring.gds to doc/plots/ring_layout.png)"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

# drawn layers only, in the kit's colours (the kit's layer properties)
SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44", "69/20", "125/44"}
WIDTH, HEIGHT = 900, 1000


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    lyp = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(lyp))
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/ring.gds")
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/plots/ring_layout.png")
    render(gds, png)
    print(f"{png}: {png.stat().st_size // 1024} kB")
