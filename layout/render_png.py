# ----------------------------------------------------------------------------
# render_png.py  picture of the drawn DAC unit array
# ----------------------------------------------------------------------------
# Generates doc/gp_dac_array_layout.png from build/gp_dac_array.gds.
# Runs under KLayout's Python ($PYTHON_EXE).
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SIZE = (900, 1200)


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, *SIZE)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
