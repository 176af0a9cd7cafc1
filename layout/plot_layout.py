# ==========================================================================
# plot_layout.py : PNG picture of a drawn cell
# ==========================================================================
"""Usage: python3 layout/plot_layout.py GDS PNG [WIDTH HEIGHT]"""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 5):
        sys.exit(__doc__)
    gds, png = sys.argv[1], sys.argv[2]
    width, height = (int(v) for v in sys.argv[3:5]) if len(sys.argv) == 5 else (600, 900)
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout at {gds}; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                       "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
