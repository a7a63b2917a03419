"""Draws doc/logic_layout.png, a small copy of the final layout picture that the flow leaves in its reports.

Usage: python3 doc/plot_logic_layout.py [FLOW_FOLDER]   (default build/flow, where `make flow` runs)
"""

import sys
from pathlib import Path

from PIL import Image

HERE = Path(__file__).resolve().parent
PICTURE = Path("reports", "sky130hd", "ks_logic", "base", "final_all.webp.png")
SIDE = 480          # pixels; the flow's picture is about 1100 on a side


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else HERE.parent / "build" / "flow")
    source = folder / PICTURE
    if not source.is_file():
        sys.exit(f"no {source}: run make flow first")
    image = Image.open(source).convert("RGB")
    image.thumbnail((SIDE, SIDE), Image.LANCZOS)
    image.quantize(colors=64).save(HERE / "logic_layout.png", optimize=True)
    print(f"doc/logic_layout.png from {source}")


if __name__ == "__main__":
    main()
