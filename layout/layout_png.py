# Write the layout pictures doc/img/gcr_core_layout.png and doc/img/gcr_squarer_layout.png

import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ["gcr_core", "gcr_squarer"]
SIDE = 1000


def render(gds, png, side=SIDE):
    print(f"layout_png: reading {gds}")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Fit the longer side of the cell into side pixels
    box = view.active_cellview().cell.dbbox()
    scale = side / max(box.width(), box.height())
    width = round(scale * box.width())
    height = round(scale * box.height())
    view.save_image(png, width, height)
    print(f"layout_png: wrote {png}, {width} by {height} pixels, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    for name in CELLS:
        render(f"build/gds/{name}.gds", f"doc/img/{name}_layout.png")
