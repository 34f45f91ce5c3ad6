import sys

import klayout.db
import klayout.lay


def main(gds, png):
    layout = klayout.db.Layout()
    layout.read(gds)
    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    width = 1200
    view.save_image(png, width, int(width * box.height() / box.width()) + 20)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py CORE.gds CORE.png")
    main(sys.argv[1], sys.argv[2])
