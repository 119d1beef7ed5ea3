# Renders the drawn cells to small PNGs in doc/plots, run in klayout -zz after the layout target
import os
import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
CELLS = ("scp_transconductor", "bias_mirror")
WIDTH = 560

for name in CELLS:
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(f"build/gds/{name}.gds", True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # Text and marker layers of the PCells only clutter the picture.
    for layer in view.each_layer():
        if layer.source_layer in (40, 51, 63):
            layer.visible = False
    box = view.cellview(index).cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    path = f"doc/plots/{name}.png"
    view.save_image(path, WIDTH, height)
    print(f"{path}: {WIDTH} x {height} px, {os.path.getsize(path) // 1024} kB")
