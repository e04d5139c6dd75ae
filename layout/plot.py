# Generates doc/mixer_core_layout.png from build/layout/mixer_core.gds (make layout-png)
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout('build/layout/mixer_core.gds', 'sg13g2')
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.max_hier()

# Fill patterns turn to noise at this scale, so every layer is drawn as an outline.
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    properties.dither_pattern = 1
    properties.visible = properties.source_layer not in (63, 51, 52, 26)
    view.set_layer_properties(layers, properties)
    layers.next()

bounds = view.active_cellview().cell.dbbox()
view.zoom_box(bounds.enlarged(1.0, 1.0))
view.save_image('doc/mixer_core_layout.png', 420, int(420 * bounds.height() / bounds.width()))
