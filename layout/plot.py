#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot.py  PNG of the core's layout, through KLayout's layout view
# ------------------------------------------------------------------------------
# python3 layout/plot.py build/gds/hyad_vdta.gds docs/hyad_vdta_layout.png
# Colours and layer names are the kit's (sg13g2.lyp); the device cells are shown flat.
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 640
lyp = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')

view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.load_layout(gds, True)
view.load_layer_props(lyp)
hidden = {(63, 0), (51, 0), (5, 2), (8, 2)}      # the PCells' text, heat and pin marks
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
        view.set_layer_properties(it, node)
    it.next()
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print('plot: %s (%d x %d px, %.0f kB)' % (png, width, height, os.path.getsize(png) / 1e3))
