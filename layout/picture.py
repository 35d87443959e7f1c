import sys

import klayout.lay as lay

LONG_SIDE_PX = 800


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = LONG_SIDE_PX / max(box.width(), box.height())
    view.zoom_fit()
    view.save_image(png, round(box.width() * scale), round(box.height() * scale))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
