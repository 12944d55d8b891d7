import os
import struct
import zlib

import pya

GDS = "build/gds/receiver_core.gds"
PNG = "doc/receiver_core_layout.png"
SIZE = (900, 1100)
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0)}   # device texts and thermal markers

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2", False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

layout = view.cellview(0).layout()
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in HIDDEN:
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()

view.zoom_fit()
view.save_image(PNG, *SIZE)

# name the generator in the file itself
with open(PNG, "rb") as handle:
    data = handle.read()
text = b"Software\0made by layout/receiver_core_png.py from " + GDS.encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
end_of_header = 8 + 25
with open(PNG, "wb") as handle:
    handle.write(data[:end_of_header] + chunk + data[end_of_header:])
