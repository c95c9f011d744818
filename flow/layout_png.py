# Render a GDS to PNG with the kit's layer properties.
# klayout -zz -rd gds=<file> -rd png=<out> [-rd lyp=<sg13g2.lyp>] -r flow/layout_png.py
import pya

gds = globals().get("gds")
png = globals().get("png")
lyp = globals().get("lyp", "")
view = pya.LayoutView()
view.load_layout(gds, True)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 1400)
print("wrote", png)
