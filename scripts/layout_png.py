# Layout picture from a GDS file

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) != 4:
        sys.stderr.write("usage: layout_png.py LAYOUT.gds CELL OUTPUT.png\n")
        return 1
    gds_path, cell_name, png_path = arguments[1:]
    if not os.path.isfile(gds_path):
        sys.stderr.write(f"layout_png: cannot read {gds_path}\n")
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.stderr.write(f"layout_png: the kit's layer properties are missing at {properties}\n")
        return 1

    # Load the layout and show the named cell with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds_path, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        sys.stderr.write(f"layout_png: {gds_path} holds no cell {cell_name}\n")
        return 1
    view.select_cell(cell.cell_index(), index)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the picture small: the width follows the cell's aspect ratio
    box = cell.dbbox()
    width = 1200
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(png_path, width, min(height, 1600))
    print(f"layout_png: {cell_name} ({box.width():.1f} x {box.height():.1f} um) -> {png_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
