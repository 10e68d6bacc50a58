# Picture of the drawn pump for the documents

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
HIDDEN = ("licon", "mcon", "via", "npc", "nsdm", "psdm", "hvi", "lvtn")


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    # Contacts, implants and markers would grey out the picture at this scale.
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        name = props.name.lower() if props.name else ""
        if any(name.startswith(hidden) for hidden in HIDDEN) or props.source_datatype not in (20, 44):
            props.visible = False
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    cell = view.cellview(0).layout().top_cell()
    box = cell.dbbox().enlarged(5, 5)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else
           (os.path.join(ROOT, "build", "layout", "lakhv_pump.gds"),
            os.path.join(ROOT, "doc", "lakhv_pump_layout.png"))))
