# TDC layout plot

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "shevrin_tdc.gds"
OUTPUT = ROOT / "doc" / "tdc_layout.png"
TOP = "shevrin_tdc"
WIDTH = 1600


def fail(message):
    sys.exit(f"error: {message}")


def main():
    parser = argparse.ArgumentParser(description="Plot the TDC layout to a PNG.")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    # check the inputs before drawing anything
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        fail(f"layer properties not found at {properties}")
    if not arguments.gds.is_file():
        fail(f"{arguments.gds} not found, run layout/tdc.py first")
    layout = db.Layout()
    try:
        layout.read(str(arguments.gds))
    except RuntimeError as error:
        fail(f"cannot read {arguments.gds}: {error}")
    cell = layout.cell(TOP)
    if cell is None:
        fail(f"cell {TOP} not in {arguments.gds}")

    # set up the view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # Hide the pin labels, because at this scale they cover the samplers.
    view.set_config("text-visible", "false")
    index = view.load_layout(str(arguments.gds), False)
    view.cellview(index).cell_name = TOP
    view.load_layer_props(str(properties))
    view.max_hier()

    # size the image to the cell's aspect ratio
    box = cell.dbbox()
    margin = 0.02 * box.width()
    frame = box.enlarged(margin, margin)
    height = round(WIDTH * frame.height() / frame.width())
    view.zoom_box(frame)

    # write the plot
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(arguments.output), WIDTH, height, target=frame)
    print(f"wrote {arguments.output}: {WIDTH} x {height} px of {TOP}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
