#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot.py  PNG of a layout, its port labels set out below it
# ------------------------------------------------------------------------------
# python3 layout/plot.py build/gds/hyad_vdta.gds docs/hyad_vdta_layout.png [width]
# Colours and layer names are the kit's (sg13g2.lyp); the device cells are shown flat. KLayout draws
# the layout without its texts; the top cell's port labels are then written in staggered rows under
# it, each with a leader to its label's point, so that ports a few um apart stay readable.
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use('Agg')
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

ROWS = 5                      # label rows; neighbours by x go to different rows
MIN_GAP = 0.05                # of the width: labels closer than this in one row move down a row

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 640
lyp = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')

# ---- the layout, without texts ----
view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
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
layout = view.active_cellview().layout()
top = layout.top_cell()
box = top.dbbox()
height = int(width * box.height() / box.width())
with tempfile.TemporaryDirectory() as tmp:
    raw = os.path.join(tmp, 'raw.png')
    view.save_image_with_options(raw, width, height, 0, 0, 0, box, False)
    img = mpimg.imread(raw)

# ---- the top cell's port labels ----
labels = {}
for li in layout.layer_indexes():
    for shape in top.shapes(li).each():
        if shape.is_text():
            t = shape.text
            labels.setdefault(t.string, (t.x * layout.dbu, t.y * layout.dbu))
if not labels:
    sys.exit('plot: no port labels in the top cell of %s' % gds)


def px(x, y):
    return ((x - box.left) / box.width() * width, (box.top - y) / box.height() * height)


rows = [[] for _ in range(ROWS)]
for name, (x, y) in sorted(labels.items(), key=lambda kv: (kv[1][0], kv[0])):
    u, v = px(x, y)
    free = [r for r in rows if not r or u - r[-1][1] >= MIN_GAP * width]
    row = free[0] if free else min(rows, key=lambda r: r[-1][1])   # else the row whose last is farthest
    row.append((name, u, v))

# ---- picture: the layout on top, a label strip under it ----
strip = 22 * ROWS + 10
dpi = 100
fig = plt.figure(figsize=(width / dpi, (height + strip) / dpi), dpi=dpi)
ax = fig.add_axes([0, 0, 1, 1])
ax.imshow(img, extent=(0, width, height, 0))
ax.set_xlim(0, width)
ax.set_ylim(height + strip, 0)
ax.axis('off')
for k, row in enumerate(rows):
    ty = height + 14 + 22 * k
    for name, u, v in row:
        ax.plot([u, u], [v, ty - 8], color='#c00000', lw=0.6)
        ax.text(u, ty, name, ha='center', va='center', fontsize=8, color='#c00000',
                bbox=dict(boxstyle='square,pad=0.1', fc='white', ec='none'))
fig.savefig(png, dpi=dpi)
print('plot: %s (%d x %d px, %d labels, %.0f kB)'
      % (png, width, height + strip, len(labels), os.path.getsize(png) / 1e3))
