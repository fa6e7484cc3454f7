# ------------------------------------------------------------------------------
# render.py    layout picture of a cell for the documents
# ------------------------------------------------------------------------------
# Run as klayout -zz -r layout/render.py -rd gds=... -rd png=... -rd lyp=...

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
extent = view.cellview(0).cell.dbbox()
width = 800
height = int(width * extent.height() / extent.width())
view.save_image_with_options(png, width, height, 0, 0, 0, extent, True)
