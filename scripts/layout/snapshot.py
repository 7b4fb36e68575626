# klayout -zz -r scripts/layout/snapshot.py -rd gds=build/layout/CELL.gds -rd png=doc/CELL.png \
#   [-rd size=WIDTHxHEIGHT, 1400x600 unless given]
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
shown = {"65/20": "#8fbf60", "65/44": "#5f9f30", "66/20": "#d04040", "64/20": "#c8c8ff",
         "67/20": "#a060c0", "68/20": "#4060e0", "69/20": "#e09030", "70/20": "#30b0b0",
         "89/44": "#e0e040", "71/20": "#b03080", "68/5": "#000000", "69/5": "#000000"}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = "%d/%d" % (lp.source_layer, lp.source_datatype)
    lp.visible = key in shown
    if key in shown:
        lp.fill_color = lp.frame_color = int(shown[key][1:], 16)
        lp.dither_pattern = 5 if key in ("64/20", "70/20", "71/20", "89/44") else 0
    view.set_layer_properties(it, lp)
    it.next()
view.zoom_fit()
width, height = (int(n) for n in globals().get("size", "1400x600").split("x"))
view.save_image(png, width, height)
