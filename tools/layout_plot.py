# ----------------------------------------------------------------------------
# layout_plot.py   picture of a drawn cell for the datasheet
# ----------------------------------------------------------------------------
# Runs under the Python that carries the klayout module ($PYTHON_EXE).
import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

SIZE = 900
HIDDEN = {"areaid", "prBoundary", "boundary", "text", "pin", "label"}


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to PNG.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--hide", nargs="*", default=[],
                        help="more layers to leave out, by name (met3, capm)")
    parser.add_argument("--turn", action="store_true",
                        help="turn the cell a quarter, its bottom edge to the left, for a tall block")
    parser.add_argument("--size", type=int, default=SIZE, help="pixels along the longer side")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit("layout_plot: no GDS at %s" % args.gds)
    pdk = os.environ.get("PDK_ROOT")
    layers = os.path.join(pdk or "", "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit("layout_plot: no sky130A layer properties under PDK_ROOT")

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit("layout_plot: %s has no cell %s" % (args.gds, args.cell))
    if cell.dbbox().empty():
        sys.exit("layout_plot: cell %s is empty" % args.cell)
    gds, name = args.gds, args.cell

    # a turned copy, written beside the picture and removed after
    if args.turn:
        turned = layout.create_cell(args.cell + "_turned")
        turned.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R270)))
        handle, gds = tempfile.mkstemp(suffix=".gds", dir=os.path.dirname(os.path.abspath(args.png)))
        os.close(handle)
        layout.write(gds)
        cell, name = turned, turned.name
    box = cell.dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.active_cellview().cell_name = name
    view.max_hier()

    # text and marker layers clutter a small picture
    hidden = HIDDEN | set(args.hide)
    for node in view.each_layer():
        if any(word in node.source + node.name for word in hidden):
            node.visible = False

    # the longer side takes the picture's full size, so a tall block stays small
    scale = args.size / max(box.width(), box.height())
    width, height = int(box.width() * scale) + 1, int(box.height() * scale) + 1
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    try:
        view.save_image(args.png, width, height)
    finally:
        if args.turn:
            os.remove(gds)
    print("layout_plot: %s, %.1f um x %.1f um = %.0f um2" % (
        args.png, box.width(), box.height(), box.width() * box.height()))


if __name__ == "__main__":
    main()
