import os
import sys

import klayout.lay as lay

# whole block, then the shaper and switches between the capacitors, framed by the rails
gds = "build/gds/mixcore.gds"
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
layout = view.cellview(0).layout()
rails = layout.top_cell().dbbox_per_layer(layout.find_layer(8, 0)).enlarged(2, 6)
pictures = [("doc/mixcore_layout.png", None), ("doc/mixcore_core.png", rails)]
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
for png, box in pictures:
    if box:
        view.zoom_box(box)
    else:
        view.zoom_fit()
    view.save_image(png, 1000, 300)
    print(f"layout/picture.py generated {png} from {gds}", file=sys.stderr)
