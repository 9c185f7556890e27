import sys

import pya

gds_path = globals().get("gds")
png_path = globals().get("png")
layers = globals().get("layers")
if not gds_path or not png_path or not layers:
    sys.stderr.write("picture: give -rd gds=IN.gds -rd png=OUT.png -rd layers=KIT.lyp\n")
    sys.exit(1)

view = pya.LayoutView()
try:
    view.load_layout(gds_path, True)
except RuntimeError as error:
    sys.stderr.write(f"picture: cannot read {gds_path} ({error})\n")
    sys.exit(1)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png_path, 1000, 760)
print(f"picture: wrote {png_path}")
