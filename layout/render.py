"""Plot of a drawn block."""

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

SOURCE = "layout/render.py"
HIDDEN = ("areaid", "pr", "comment", "text", "label", "pin", "boundary")


def add_text_chunk(path, key, value):
    """Put a tEXt chunk in front of the PNG's IEND."""
    data = open(path, "rb").read()
    body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end = data.rindex(b"IEND") - 4
    with open(path, "wb") as out:
        out.write(data[:end] + chunk + data[end:])


def main():
    gds, png = sys.argv[1], sys.argv[2]
    cell = os.path.splitext(os.path.basename(gds))[0]
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    print(f"reading {gds}")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()

    # Hide marker layers that cover the devices
    cursor = view.begin_layers()
    while not cursor.at_end():
        props = cursor.current()
        if any(word in props.name.lower() for word in HIDDEN):
            props.visible = False
            view.set_layer_properties(cursor, props)
        cursor.next()

    # Write the title into the picture
    layout = view.cellview(index).layout()
    top = view.cellview(index).cell
    title = layout.layer(db.LayerInfo(255, 0, "title"))
    box = top.dbbox()
    top.shapes(title).insert(db.DText(f"{cell}, drawn by layout/{cell}.tcl, plotted by {SOURCE}", db.DTrans(box.left, box.top + 3.0), 3.0, 0))
    view.add_missing_layers()

    # Render and label the file
    frame = box.enlarged(4.0, 10.0)
    scale = 1000 / max(frame.width(), frame.height())
    view.zoom_box(frame)
    view.save_image_with_options(png, round(frame.width() * scale), round(frame.height() * scale), 0, 0, 0, db.DBox(), False)
    add_text_chunk(png, "Software", SOURCE)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
