"""Layout picture of the drawn first resonator: klayout -zz -r layout/plot_layout.py -rd gds=... -rd png=..."""
import pya

gds = globals().get("gds", "build/layout/resonator1.gds")
png = globals().get("png", "docs/resonator1.png")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
# kit layers shown: diffusion, poly, li, met1..met5, MIM
show = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (64, 20)}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if (lp.source_layer, lp.source_datatype) not in show:
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1000, 640)
