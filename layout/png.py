# Layout picture

import pya

# gds and png come from klayout -rd
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# keep the picture as wide as the cell is long
box = view.active_cellview().cell.dbbox()
width = 2000
height = max(200, int(width * box.height() / box.width()) + 40)
view.save_image(png, width, height)
print(f"png: wrote {png}, {width} x {height} pixels")
