"""Drawn cell pictures for the datasheet"""

import sys

import klayout.lay as lay

WIDTH = 900


def main(gds, png):
    # Draw every layer, with the kit's layer colours where the viewer has them
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"plot_layout: {gds} to {png}, {WIDTH} x {height} pixels", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds CELL.png")
    main(sys.argv[1], sys.argv[2])
