# Writes the layout plots of the docs (doc/layout_ring.png, layout_lshift.png, layout_band_search.png)
# by `make plots`.
# Run as: klayout -zz -r layout/plot.py -rd gds=IN.gds -rd png=OUT.png
import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 900)
