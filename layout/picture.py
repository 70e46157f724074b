# ------------------------------------------------------------------------------
# picture.py   PNG picture of a drawn cell's GDS
# ------------------------------------------------------------------------------

"""Write doc/CELL_layout.png from the GDS under build/.

Run from the project root with $PYTHON_EXE, which has KLayout's module:
    $PYTHON_EXE layout/picture.py fc_ota
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SIZE = 900


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: picture.py CELL")
    cell = sys.argv[1]

    # GDS from the layout script, or else from signoff extract
    sources = [ROOT / "build" / "layout" / cell / f"{cell}.gds", ROOT / "build" / "extracted" / f"{cell}.gds"]
    found = [path for path in sources if path.exists()]
    if not found:
        sys.exit(f"no GDS of {cell} under build/; run its layout script first")

    # view of every level, kit colours
    view = lay.LayoutView()
    view.load_layout(str(found[0]), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()

    picture = ROOT / "doc" / f"{cell}_layout.png"
    view.save_image(str(picture), SIZE, SIZE)
    print(f"wrote {picture.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
