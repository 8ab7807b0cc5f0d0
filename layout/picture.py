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
    layers = sys.argv[4] if len(sys.argv) > 4 else None
    if layers:
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # write a small picture
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)
    print(f"picture: {png}, {width} x {height} pixels")


if __name__ == "__main__":
    main()
