"""Draws a GDS as a PNG with the kit's layer colours (run with the klayout Python)."""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1200)
parser.add_argument("--zoom", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                    help="window in um, default the whole cell")
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(args.gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# the drawing and text layers of a core, without the recognition layers over the devices
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (49, 0), (50, 0),
         (31, 0), (128, 0), (14, 0), (8, 25), (10, 25), (30, 25), (50, 25)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

if args.zoom:
    view.zoom_box(db.DBox(*args.zoom))
else:
    view.zoom_fit()
box = view.box()
height = int(args.width * box.height() / box.width())
view.save_image(args.png, args.width, height)
