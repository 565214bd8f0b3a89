# ==============================================================================
# layout_png.py        Picture of a GDS cell for the documents
# ==============================================================================
# Run as: klayout -zz -r layout_png.py -rd gds=FILE -rd out=PNG -rd note=TEXT
# The note goes into a tEXt chunk of the PNG, which has no first line.

import os
import struct
import zlib

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(out, 1000, 1100)

# note after the header chunk
with open(out, "rb") as handle:
    data = handle.read()
body = b"Comment\x00" + note.encode("ascii")
chunk = struct.pack(">I", len(body)) + b"tEXt" + body
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
header_end = 8 + 25
with open(out, "wb") as handle:
    handle.write(data[:header_end] + chunk + data[header_end:])
print("%s: %d bytes" % (out, os.path.getsize(out)))
