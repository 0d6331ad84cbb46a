# Calibration logic layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/results/ihp-sg13g2/sadrctrim_cal/base/6_final.gds"
PNG = ROOT / "doc/calibration_logic_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("FLOW_HOME", "")) / "platforms/ihp-sg13g2/sg13g2.lyp"

source = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
target = Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
if not source.is_file():
    sys.exit(f"picture: no routed layout at {source}; run make flow first")
if not LAYER_PROPERTIES.is_file():
    sys.exit(f"picture: no layer properties at {LAYER_PROPERTIES}")

# Draw every level in the kit's colours on white
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(source), True)
view.load_layer_props(str(LAYER_PROPERTIES))
view.max_hier()
view.zoom_fit()

# Keep the picture small
target.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(target), 640, 640)
print(f"picture: {target}, {target.stat().st_size // 1024} kB")
