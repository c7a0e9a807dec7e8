# kiezo_core layout picture

import os
import sys

import klayout.lay as lay

WIDTH = 640
HEIGHT = 800


def main(gds, png):
    props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"render_png: no layout at {gds}")
    if not os.path.isfile(props):
        sys.exit(f"render_png: no layer properties at {props}")

    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()

    # write the picture
    view.save_image(png, WIDTH, HEIGHT)
    print(f"render_png: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
