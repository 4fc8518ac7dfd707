"""Render the drawn OTA to a PNG, and a close-up of the input pair with its centroid order."""

import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

# layer, colour, dither pattern, in drawing order
LAYERS = [
    ((64, 20), 0x9090ff, 1),   # nwell
    ((65, 20), 0x20a020, 0),   # diffusion
    ((66, 20), 0xd02020, 0),   # poly
    ((67, 20), 0x909090, 0),   # local interconnect
    ((68, 20), 0x2040ff, 2),   # metal1
    ((69, 20), 0xff40ff, 2),   # metal2
    ((70, 20), 0x20c0c0, 2),   # metal3
    ((71, 20), 0xff9020, 2),   # metal4
    ((255, 0), 0x000000, 0),   # pair unit letters
]


def read_pair(path):
    units = []
    try:
        with open(path) as handle:
            for line in handle:
                letter, x, y = line.split()
                units.append((letter, float(x), float(y)))
    except (OSError, ValueError) as error:
        sys.exit(f"ota_png: cannot read the pair order from {path}: {error}")
    if not units:
        sys.exit(f"ota_png: {path} lists no pair units")
    return units


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("pair", help="unit letters and centres written by layout/ota.tcl")
    parser.add_argument("png")
    parser.add_argument("pair_png", help="close-up of the input pair row")
    parser.add_argument("--width", type=int, default=1000)
    options = parser.parse_args()

    layout = db.Layout()
    layout.read(options.gds)
    top = layout.top_cell()
    if top is None or top.name != "ota":
        sys.exit(f"ota_png: {options.gds} has no top cell named ota")

    # Letters go on a spare layer of a copy, so the GDS itself is left alone.
    letters = layout.layer(255, 0)
    units = read_pair(options.pair)
    for letter, x, y in units:
        text = db.DText(letter, db.DTrans(db.DVector(x, y)))
        text.size = 2.5
        text.halign = db.HAlign.HAlignCenter
        text.valign = db.VAlign.VAlignCenter
        top.shapes(letters).insert(text)
    folder = tempfile.mkdtemp()
    annotated = os.path.join(folder, "ota_annotated.gds")
    layout.write(annotated)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", "3")
    view.set_config("text-font", "1")
    view.load_layout(annotated, True)
    view.clear_layers()
    for (layer, datatype), colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(options.width * box.height() / box.width())
    view.save_image(options.png, options.width, height)

    # Close-up of the pair, where the letters are legible
    xs = [x for _, x, _ in units]
    y = units[0][2]
    view.zoom_box(db.DBox(min(xs) - 4, y - 9, max(xs) + 4, y + 9))
    view.save_image(options.pair_png, options.width, int(options.width * 18 / (max(xs) - min(xs) + 8)))
    os.remove(annotated)
    os.rmdir(folder)
    print(f"ota_png: wrote {options.png} and {options.pair_png}")


if __name__ == "__main__":
    main()
