# Comparator layout plot

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
print(f"plot_layout: drawing {gds}", flush=True)

# Show every level with the kit's colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.add_missing_layers()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Write a small image
view.save_image_with_options(png, 900, 700, 0, 0, 0, db.DBox(), False)
print(f"plot_layout: wrote {png} ({os.path.getsize(png)} bytes)", flush=True)
