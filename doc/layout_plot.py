# Core layout picture

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "pa_core.gds")
PNG = os.path.join(ROOT, "doc", "pa_core_layout.png")
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing: run make layout first")
print(f"drawing {os.path.relpath(GDS, ROOT)}", flush=True)
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(COLOURS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 1000, 560)
print(f"wrote {os.path.relpath(PNG, ROOT)}: {os.path.getsize(PNG) // 1024} kB", flush=True)
