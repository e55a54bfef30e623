import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (70, 5)}
HEIGHT = 1000  # pixels


def main(gds, png):
    if not Path(gds).exists():
        raise SystemExit(f"plot_layout: {gds} is missing; run make layout")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    else:
        view.add_missing_layers()
    view.max_hier()

    # Cuts and implants are left out, so that the plates, rails and arrays stay readable.
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        info = db.LayerInfo.from_string(node.source.split("@")[0]) if node.source else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        layers.next()

    box = view.active_cellview().cell.dbbox()
    width = int(HEIGHT * box.width() / box.height())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.zoom_box(box.enlarged(2, 2))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, HEIGHT)
    print(f"wrote {png} ({Path(png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(*sys.argv[1:3])
