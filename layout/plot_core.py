# Fujev core layout plot
#
# Draws the GDS that `make layout` writes with the PDK's KLayout colours.
# Run from the project root, after make layout:
#   $PYTHON_EXE layout/plot_core.py build/layout/fujev_core.gds doc/plots/fujev_core.png
# Tcl has no headless renderer here, so this one plot uses KLayout's Python module.

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers shown, as GDS layer/datatype
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
    (89, 44): "capm",
}


def main(gds, png):
    print(f"plot_core: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    # Hide implants, markers and labels
    shown = 0
    for layer in view.each_layer():
        props = layer.dup()
        visible = (props.source_layer, props.source_datatype) in SHOWN
        props.visible = visible
        layer.assign(props)
        shown += visible
    print(f"plot_core: {shown} drawn layers shown")

    view.max_hier()
    view.zoom_fit()
    cell = view.cellview(0).cell
    box = cell.dbbox()
    print(f"plot_core: {cell.name} is {box.width():.2f} x {box.height():.2f} um")
    width = 1000
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"plot_core: wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_core.py LAYOUT.gds PLOT.png")
    main(*sys.argv[1:])
