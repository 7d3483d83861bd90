# Layout picture

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: snapshot.py LAYOUT.gds IMAGE.png")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"snapshot: no layout at {gds}")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()

    # Write the image
    print(f"snapshot: {gds} -> {png}")
    view.save_image(png, 800, 800)


if __name__ == "__main__":
    main()
