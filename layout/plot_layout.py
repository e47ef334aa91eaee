import struct
import zlib

import klayout.db as db
import klayout.lay as lay

GDS = globals().get("gds", "build/gds/integ1.gds")
PNG = globals().get("png", "doc/integ1_layout.png")
WIDTH = int(globals().get("width", "900"))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(GDS, True)
view.max_hier()
layout = view.cellview(index).layout()

# Drawing layers only, in the kit's colours
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0),
         (8, 25), (30, 25)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in shown
    view.set_layer_properties(it, props)
    it.next()

box = layout.top_cell().dbbox().enlarged(2, 2)
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box)
view.save_image(PNG, WIDTH, height)


# CAPTION
# save_image takes no caption, so the one that the datasheet reads goes in as a text chunk after IHDR.
def add_caption(path, text):
    data = open(path, "rb").read()
    body = b"Description\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end_of_header = 8 + 4 + 4 + 13 + 4
    open(path, "wb").write(data[:end_of_header] + chunk + data[end_of_header:])


name = layout.top_cell().name
add_caption(PNG, f"{name} as drawn by layout/{name}.py, from {GDS}: active, poly, Metal1 to Metal5, TopMetal1, "
                 f"MIM and n-well, with the pin labels. Drawn by layout/plot_layout.py.")
print(f"wrote {PNG} ({WIDTH} x {height})")
