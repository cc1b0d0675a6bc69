"""Small PNG of a drawn cell with the kit's layer colours.

$PYTHON_EXE layout/snapshot.py build/layout/bandgap.gds doc/plots/bandgap_layout.png
"""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: snapshot.py CELL.gds OUT.png")
    gds, png = argv
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout {gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                              "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 480)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1:])
