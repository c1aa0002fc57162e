# generates the layout plots in doc/ (make plots); run as
#   klayout -zz -r tools/layout_png.py -rd gds=CELL.gds -rd lyp=LAYERS.lyp -rd png=doc/CELL.png
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# substrate and implant layers hide the devices, so only conducting layers are drawn
shown = {"nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2",
         "met3", "via3", "met4", "capm", "via4", "met5"}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    name = node.name.split(".")[0].split(" ")[0].lower() if node.name else ""
    node.visible = name in shown
    view.set_layer_properties(layer, node)
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 700)
