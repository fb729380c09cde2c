import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(sys.argv[3])
view.max_hier()
view.zoom_fit()
view.save_image(png, 2000, 2000)
print(png)
