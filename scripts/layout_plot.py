"""Layout picture of the drawn core"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

source, target = sys.argv[1], Path(sys.argv[2])
colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if not colours.exists():
    sys.exit(f"layout_plot: {colours} is missing")

# Show every level with the kit's layer colours
view = lay.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.load_layer_props(str(colours))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Draw at the layout's aspect ratio
box = view.active_cellview().cell.dbbox()
height = 1000
width = max(200, int(height * box.width() / box.height()))
view.save_image(str(target), width, height)
print(f"layout_plot: wrote {target} ({width} x {height} px, {target.stat().st_size // 1024} kB)")
