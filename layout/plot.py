"""Picture of the drawn core for the documentation."""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 760, 640


def main(gds, png):
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # save the picture
    view.save_image(png, WIDTH, HEIGHT)
    print("%s: %d x %d picture of %s" % (png, WIDTH, HEIGHT, gds))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
