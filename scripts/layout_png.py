# Generated-file writer: draws a cell's layout picture in doc/ from its GDS.
# Run as: klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG -rd lyp=LYP [-rd width=PIXELS]
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Substrate-level layers (well, diffusion implants) clutter the picture at this size.
hidden = {"nwell", "pwell", "nsdm", "psdm", "hvtp", "npc", "areaid", "pr_boundary"}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if any(word in props.name.lower() for word in hidden):
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

box = view.cellview(0).layout().top_cell().dbbox()
width = int(globals().get("width", 1200))
height = int(width * box.height() / box.width()) + 40
view.zoom_box(box.enlarged(2, 2))
view.save_image(png, width, height)
print(f"wrote {png}")
