import os
import sys

import klayout.db as db
import klayout.lay as lay

# whole block, then the shaper and switches between the capacitors
gds = "build/gds/mixcore.gds"
pictures = [("doc/mixcore_layout.png", None), ("doc/mixcore_core.png", (-40, -8, 40, 16))]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
for png, box in pictures:
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.save_image(png, 1000, 300)
    print(f"layout/picture.py generated {png} from {gds}", file=sys.stderr)
