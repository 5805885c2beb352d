"""doc/chirp_core.png: the four drawn chirp core cells from build/gds, side by side and labelled."""

import os

import klayout.db as db
import klayout.lay as lay

CELLS = [["ring_osc", "divider", "inj_driver"], ["cap_bank"]]
GAP = 8.0
TITLE = (255, 0)
TEXT_SIZE = 4.0
WIDTH = 1800
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def read(layout, name):
    """Copy build/gds/NAME.gds into layout as a cell of that name."""
    source = db.Layout()
    source.read("build/gds/{}.gds".format(name))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("chirp_core")
    titles = layout.layer(*TITLE)

    # rows from the top down, each title under its cell
    y = 0.0
    for row in CELLS:
        cells = [read(layout, name) for name in row]
        height = max(cell.dbbox().height() for cell in cells)
        x = 0.0
        for cell in cells:
            extent = cell.dbbox()
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - extent.left, y - height - extent.bottom)))
            text = db.DText(cell.name, db.DTrans(x, y - height - 1.5 * TEXT_SIZE))
            text.size = TEXT_SIZE
            top.shapes(titles).insert(text)
            x += extent.width() + GAP
        y -= height + 2 * TEXT_SIZE + GAP

    # render without a window
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", "0.3")
    index = view.show_layout(layout, False)
    view.load_layer_props(PROPERTIES)
    node = lay.LayerPropertiesNode()
    node.source = "{}/{}@{}".format(TITLE[0], TITLE[1], index + 1)
    node.frame_color = node.fill_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    extent = top.dbbox()
    height = int(WIDTH * extent.height() / extent.width() * 1.08) + 40
    os.makedirs("doc", exist_ok=True)
    view.save_image("doc/chirp_core.png", WIDTH, height)
    print("wrote doc/chirp_core.png")


if __name__ == "__main__":
    main()
