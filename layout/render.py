import pya

# The capacitors' Metal5 and TopMetal1 plates cover half the cell, so they are hidden to show the rows.
HIDDEN = {(67, 0), (125, 0), (126, 0), (36, 0), (129, 0), (63, 0)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in HIDDEN or node.source_datatype in (2, 25):
        node.visible = False
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 1000, int(1000 * box.height() / box.width()) + 60)
