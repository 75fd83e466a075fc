# Picture of the column's layout, run as klayout -zz -r layout/plot_layout.py [-rd gds=FILE] [-rd png=FILE]
import os

import klayout.db as db
import klayout.lay as lay

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(here)
gds = globals().get('gds', os.path.join(root, 'build', 'layout', 'sram_column_sense.gds'))
png = globals().get('png', os.path.join(root, 'doc', 'sram_column_sense_layout.png'))
properties = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')
HIDDEN = {(51, 0), (63, 0), (40, 0), (32, 0)}  # device markers and buried layer
HEIGHT = 1400  # pixels

view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('default-text-size', '0.25')
view.load_layout(gds, True)
view.load_layer_props(properties)
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False

# Cell outline as a black frame on a layer of its own
cell = view.active_cellview().cell
box = cell.dbbox()
outline = view.active_cellview().layout().layer(db.LayerInfo(255, 0))
cell.shapes(outline).insert(db.Region(cell.bbox().enlarged(80, 80)) - db.Region(cell.bbox()))
frame = lay.LayerPropertiesNode()
frame.source = '255/0@1'
frame.fill_color = frame.frame_color = 0x000000
frame.dither_pattern = 0
view.insert_layer(view.end_layers(), frame)

view.max_hier()
view.zoom_box(box.enlarged(0.5, 0.5))
width = int(HEIGHT * (box.width() + 1) / (box.height() + 1))
view.save_image_with_options(png, width, HEIGHT, 0, 0, 0, db.DBox(), False)
print(f'wrote {png}: {width} x {HEIGHT} pixels of a {box.width():.2f} x {box.height():.2f} um cell')
