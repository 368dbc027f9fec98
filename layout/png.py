# ============================================================================
# png.py  Picture of a cell's layout for the README
# ============================================================================
# klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG [-rd size=900]
import pya

size = int(globals().get("size", "900"))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# Layer colours
colours = {
    (64, 20): 0xb0b0b0, (65, 20): 0x2ca02c, (65, 44): 0x98df8a,
    (66, 20): 0xd62728, (67, 20): 0x9467bd, (68, 20): 0x1f77b4,
    (69, 20): 0xff7f0e, (70, 20): 0x17becf, (71, 20): 0xbcbd22,
    (89, 44): 0x8c564b,
}
layout = view.cellview(0).layout()
it = view.begin_layers()
while not it.at_end():
    node = it.current().dup()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in colours
    if node.visible:
        node.fill_color = colours[key]
        node.frame_color = colours[key]
        node.dither_pattern = 5
        node.transparent = False
    view.set_layer_properties(it, node)
    it.next()

# Picture in the cell's own proportions
view.zoom_fit()
bbox = layout.top_cell().dbbox()
view.save_image(png, size, max(200, int(size * bbox.height() / bbox.width())) + 20)
