# ---------------------------------------------------------------------------
# fixup.py                  EXTBlock repair, and doc/plots/sense_core_layout.png
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/fixup.py GDS [--png doc/plots/sense_core_layout.png]
import sys

import pya

P_SD      = (14, 0)
POLY_RES  = (128, 0)
EXT_BLOCK = (111, 0)


def add_ext_block(layout, top):
    # Magic leaves out EXTBlock, which the DRC deck needs on every rppd
    psd = pya.Region(top.begin_shapes_rec(layout.layer(*P_SD)))
    resistor = pya.Region(top.begin_shapes_rec(layout.layer(*POLY_RES)))
    block = psd.merged().interacting(resistor)
    top.shapes(layout.layer(*EXT_BLOCK)).insert(block)
    return block.count()


def plot(path, png):
    view = pya.LayoutView()
    view.load_layout(path, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 1600, 280)


def main():
    path = sys.argv[1]
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()
    if "--png" in sys.argv:
        plot(path, sys.argv[sys.argv.index("--png") + 1])
        return
    count = add_ext_block(layout, top)
    layout.write(path)
    print(f"{path}: EXTBlock added over {count} resistor arrays")


main()
