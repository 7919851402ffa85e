# =============================================================================
# plot_layout.py    Picture of the drawn core for the datasheet
# =============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/mul_core.gds'
PNG = sys.argv[2] if len(sys.argv) > 2 else 'doc/img/mul_core_layout.png'
LYP = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')
WIDTH = 1200

if not os.path.exists(GDS):
    sys.exit('plot_layout: no layout at %s' % GDS)

view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.load_layout(GDS, True)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width()) + 1
os.makedirs(os.path.dirname(PNG) or '.', exist_ok=True)
view.save_image(PNG, WIDTH, height)
print('plot_layout: %s (%d x %d px)' % (PNG, WIDTH, height))
