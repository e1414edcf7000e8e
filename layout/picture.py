import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
PROPERTIES = os.path.join(KIT, "tech", "sg13g2.lyp")

# drawn layers only, so that markers and pin shapes do not hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (14, 0), (128, 0), (36, 0),
         (8, 25), (10, 25), (30, 25)}


def main(arguments):
    if len(arguments) != 2:
        print("usage: picture.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    source, target = arguments
    if not os.path.isfile(source):
        print(f"picture: no layout {source}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(source)
    if os.path.isfile(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(target, 900, 900)
    print(f"{target}: {os.path.getsize(target) // 1024} kB")
    return 0


sys.exit(main(sys.argv[1:]))
