"""Render a drawn cell to a PNG, with an optional labelled close-up of one row."""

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
    ((89, 44), 0x806000, 3),   # MIM top plate
    ((71, 20), 0xff9020, 2),   # metal4
    ((255, 0), 0x000000, 0),   # unit labels
]


def read_labels(path):
    labels = []
    try:
        with open(path) as handle:
            for line in handle:
                text, x, y = line.split()
                labels.append((text, float(x), float(y)))
    except (OSError, ValueError) as error:
        sys.exit(f"cell_png: cannot read the labels from {path}: {error}")
    if not labels:
        sys.exit(f"cell_png: {path} lists no labels")
    return labels


def make_view(path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", "3")
    view.set_config("text-font", "1")
    view.load_layout(path, True)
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
    return view


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell", help="the top cell's name")
    parser.add_argument("png")
    parser.add_argument("--labels", help="text and centre of each unit of the close-up row")
    parser.add_argument("--closeup", help="PNG of the labelled row")
    parser.add_argument("--width", type=int, default=1000)
    options = parser.parse_args()
    if bool(options.labels) != bool(options.closeup):
        sys.exit("cell_png: --labels and --closeup go together")

    layout = db.Layout()
    layout.read(options.gds)
    top = layout.top_cell()
    if top is None or top.name != options.cell:
        sys.exit(f"cell_png: {options.gds} has no top cell named {options.cell}")

    # Labels go on a spare layer of a copy, so the GDS itself is left alone.
    labels = read_labels(options.labels) if options.labels else []
    texts = layout.layer(255, 0)
    for text, x, y in labels:
        shape = db.DText(text, db.DTrans(db.DVector(x, y)))
        shape.size = 1.5
        shape.halign = db.HAlign.HAlignCenter
        shape.valign = db.VAlign.VAlignCenter
        top.shapes(texts).insert(shape)
    folder = tempfile.mkdtemp()
    annotated = os.path.join(folder, f"{options.cell}_annotated.gds")
    layout.write(annotated)

    view = make_view(annotated)
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(options.png, options.width, int(options.width * box.height() / box.width()))
    written = [options.png]

    if labels:
        xs = [x for _, x, _ in labels]
        y = labels[0][2]
        half = 6.0
        view.zoom_box(db.DBox(min(xs) - 3, y - half, max(xs) + 3, y + half))
        view.save_image(options.closeup, options.width,
                        int(options.width * 2 * half / (max(xs) - min(xs) + 6)))
        written.append(options.closeup)
    os.remove(annotated)
    os.rmdir(folder)
    print(f"cell_png: wrote {' and '.join(written)}")


if __name__ == "__main__":
    main()
