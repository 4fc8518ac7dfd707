"""Render a drawn capacitor bank to a PNG, with each unit's capacitor name on it."""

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
    ((68, 20), 0x2040ff, 2),   # metal1
    ((69, 20), 0xff40ff, 2),   # metal2
    ((70, 20), 0x20c0c0, 2),   # metal3
    ((89, 44), 0x606060, 1),   # MIM
    ((71, 20), 0xff9020, 2),   # metal4
    ((255, 0), 0x000000, 0),   # unit names
]


def read_units(path):
    units = []
    try:
        with open(path) as handle:
            for line in handle:
                name, x, y = line.split()
                units.append((name, float(x), float(y)))
    except (OSError, ValueError) as error:
        sys.exit(f"bank_png: cannot read the units from {path}: {error}")
    if not units:
        sys.exit(f"bank_png: {path} lists no units")
    return units


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("units", help="unit names and centres written by the bank's layout script")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    options = parser.parse_args()

    layout = db.Layout()
    layout.read(options.gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"bank_png: {options.gds} has no top cell")

    # Names go on a spare layer of a copy, so the GDS itself is left alone.
    names = layout.layer(255, 0)
    for name, x, y in read_units(options.units):
        text = db.DText("" if name == "d" else name, db.DTrans(db.DVector(x, y)))
        text.size = 3
        text.halign = db.HAlign.HAlignCenter
        text.valign = db.VAlign.VAlignCenter
        top.shapes(names).insert(text)
    folder = tempfile.mkdtemp()
    annotated = os.path.join(folder, "bank_annotated.gds")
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
    view.save_image(options.png, options.width, int(options.width * box.height() / box.width()))
    os.remove(annotated)
    os.rmdir(folder)
    print(f"bank_png: wrote {options.png}")


if __name__ == "__main__":
    main()
