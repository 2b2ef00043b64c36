import argparse
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="draw a cell of a GDS file into a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="csa")
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.gds)
    if not layout.has_cell(arguments.cell):
        sys.exit(f"figure: {arguments.gds} has no cell {arguments.cell}")
    box = layout.cell(arguments.cell).dbbox()
    height = round(arguments.width * box.height() / box.width())

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.select_cell(layout.cell(arguments.cell).cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(arguments.png, arguments.width, height)
    print(f"figure: {arguments.png}, {arguments.width} x {height} pixels of {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
