"""Picture of each drawn cell for the README, from build/gds/CELL.gds.

Run by `make layout-png` with the Python that carries the klayout module
($PYTHON_EXE); writes doc/img/CELL.png with the kit's layer colours.
"""
import os
import sys

import klayout.lay as lay

CELLS = ["nelvo_ea", "nelvo_buf", "nelvo_sre"]
WIDTH = 640


def main():
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    os.makedirs("doc/img", exist_ok=True)
    for cell in CELLS:
        gds = f"build/gds/{cell}.gds"
        if not os.path.exists(gds):
            sys.exit(f"{gds} missing: run make layout")
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        index = view.load_layout(gds, True)
        view.load_layer_props(lyp)
        view.select_cell(view.cellview(index).layout().top_cell().cell_index(), index)
        view.max_hier()
        view.zoom_fit()
        box = view.cellview(index).layout().top_cell().dbbox()
        height = max(1, int(WIDTH * box.height() / box.width()))
        view.save_image(f"doc/img/{cell}.png", WIDTH, height)
        print(f"doc/img/{cell}.png {WIDTH}x{height}")


if __name__ == "__main__":
    main()
