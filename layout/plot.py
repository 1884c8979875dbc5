# layout picture with the kit's layer colours
# usage: klayout -zz -r layout/plot.py -rd gds=build/gds/bsd_nswitch.gds -rd png=doc/bsd_nswitch_layout.png
import os

import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDE = {"TEXT", "EXTBlock", "SalBlock", "pSD", "nSD", "PolyRes", "RES", "ThickGateOx"}

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    name = lp.name.split(".")[0] if lp.name else ""
    if name in HIDE or lp.source_datatype != 0:
        lp.visible = False
    view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, int(globals().get("w", 1600)), int(globals().get("h", 500)))
