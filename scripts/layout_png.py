import sys

import klayout.lay


def main(gds, png):
    view = klayout.lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 330)


if __name__ == "__main__":
    main(*sys.argv[1:])
