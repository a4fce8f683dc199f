import sys

import klayout.lay


def main(gds, png, width="1200", height="330"):
    view = klayout.lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, int(width), int(height))


if __name__ == "__main__":
    main(*sys.argv[1:])
