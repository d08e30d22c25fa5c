"""Renders a layout's GDS to the PNG in doc/ with the kit's layer colours (make layout-png)."""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: render_png.py LAYOUT.gds OUT.png")
    source, target = argv[1:]
    if not os.path.exists(source):
        raise SystemExit(f"{source}: no such file")
    view = lay.LayoutView()
    view.load_layout(source)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 700)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
