# ==============================================================================
# plot_slice.py  picture of the drawn slice for the documents
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS    = "build/layout/slice.gds"
PNG    = "doc/slice_layout.png"
WIDTH  = 1400
MARGIN = 4.0
SCALE  = 10.0


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def plot(gds, png, lyp):
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"no layout at {gds}")
    if not os.path.isfile(lyp):
        raise FileNotFoundError(f"no layer properties at {lyp}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    if not view.load_layer_props(lyp):
        raise RuntimeError(f"KLayout could not read {lyp}")
    cell = view.active_cellview().layout().top_cell()
    if cell is None or cell.bbox().empty():
        raise ValueError(f"{gds} holds no drawn cell")
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("text-visible", "false"),
                       ("grid-visible", "false"), ("ruler-color", "#000000")):
        view.set_config(key, value)

    # Scale bar under the south-west corner
    box = cell.dbbox()
    bar = lay.Annotation()
    bar.p1 = db.DPoint(box.left, box.bottom - MARGIN / 2)
    bar.p2 = db.DPoint(box.left + SCALE, box.bottom - MARGIN / 2)
    bar.fmt = "$D um"
    bar.style = lay.Annotation.StyleRuler
    view.insert_annotation(bar)

    frame = box.enlarged(MARGIN, MARGIN)
    height = int(WIDTH * frame.height() / frame.width())
    view.zoom_box(frame)
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, frame, False)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    plot(arguments[0] if arguments else GDS, arguments[1] if len(arguments) > 1 else PNG,
         layer_properties())
