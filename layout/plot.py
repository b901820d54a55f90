# generator: the klayout module (klayout.lay), run as $PYTHON_EXE layout/plot.py build/layout/detector.gds doc/detector_layout.png
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.add_missing_layers()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 1000, round(1000 * box.height() / box.width()))
