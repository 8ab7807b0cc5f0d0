"""BERGA core layout picture"""
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    if len(sys.argv) > 4:
        view.load_layer_props(sys.argv[4])
    view.max_hier()

    # write a small picture
    cellview = view.active_cellview()
    box = cellview.layout().top_cell().dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"picture: {png}, {width} x {height} pixels")


if __name__ == "__main__":
    main()
