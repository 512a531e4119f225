"""doc/slice_layout.png from build/gds/dawlatch_slice.gds, from the project's root:

klayout -zz -r layout/plot.py [-rd gds=PATH -rd png=PATH]
"""
import pya

GDS = globals().get('gds', 'build/gds/dawlatch_slice.gds')
PNG = globals().get('png', 'doc/slice_layout.png')
WIDTH = 560            # pixels; the height follows the slice

# layer, colour, fill pattern (0 solid, 1 frame only, 2+ stipples); each drawn over the ones before
LAYERS = [
    ((31, 0), 0xe8e8e8, 0, 'NWell'),
    ((1, 0), 0x38a838, 0, 'Activ'),
    ((5, 0), 0xd03030, 0, 'GatPoly'),
    ((8, 0), 0x3a64d8, 0, 'Metal1'),
    ((10, 0), 0x2aa7a7, 0, 'Metal2'),
    ((30, 0), 0xc03cc0, 0, 'Metal3'),
    ((50, 0), 0xe0a000, 0, 'Metal4'),
    ((67, 0), 0x8c8c8c, 1, 'Metal5'),
    ((36, 0), 0xb8860b, 5, 'MIM'),
    ((126, 0), 0x9a7b00, 1, 'TopMetal1'),
]

view = pya.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.load_layout(GDS, False)
view.clear_layers()
for (layer, dtype), colour, pattern, name in LAYERS:
    lp = pya.LayerPropertiesNode()
    lp.source = '%d/%d@1' % (layer, dtype)
    lp.name = name
    lp.fill_color = colour
    lp.frame_color = colour
    lp.dither_pattern = pattern
    lp.width = 1
    view.insert_layer(view.end_layers(), lp)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
height = int(round(WIDTH * box.height() / box.width()))
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(PNG, WIDTH, height)
print('%s: %d x %d' % (PNG, WIDTH, height))
