import sys

import klayout.lay as lay

WIDTH_PX = 360
HEIGHT_PX = 800


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
