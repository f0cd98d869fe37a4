# klayout -zz -r doc/pictures/render.py -rd gds=build/tiles/diffpair.gds -rd png=doc/pictures/diffpair.png
import os

import klayout.db as db
import klayout.lay as lay

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 900, 900, 0, 0, 0, db.DBox(), False)
