# generator: the klayout module (klayout.lay), run as $PYTHON_EXE layout/plot.py build/layout/detector.gds doc/detector_layout.png
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.add_missing_layers()
view.zoom_fit()
view.save_image(png, 1100, 520)
