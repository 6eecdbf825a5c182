# Core layout picture

import os

import pya

GDS = "build/layout/chipnotchmixer_core.gds"
PNG = "doc/plots/layout.png"
WIDTH = 800

print(f"png: drawing {GDS}")
view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# Keep the picture small: solid fills compress far better than stipples
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.dither_pattern = 1
    view.set_layer_properties(layer, props)
    layer.next()

box = view.box()
height = round(WIDTH * box.height() / box.width())
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, WIDTH, height)
print(f"png: wrote {PNG} ({WIDTH} x {height}, {os.path.getsize(PNG) // 1024} kB)")
