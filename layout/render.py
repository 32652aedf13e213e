import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    source, target = sys.argv[1:]
    if not os.path.exists(source):
        sys.exit(f"no layout {source}")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(properties):
        sys.exit(f"no layer properties {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 640, 1000)
    if not os.path.exists(target) or os.path.getsize(target) == 0:
        sys.exit(f"no image written to {target}")


if __name__ == "__main__":
    main()
