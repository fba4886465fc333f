# Block layout view

import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 12.0
LABEL_UM = 8.0
LABEL_LAYER = (1000, 0)


def progress(text):
    print(f"render_layout: {text}", flush=True)


def fail(text):
    print(f"render_layout: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def shelves(sizes, width):
    # Fill rows from the left up to a width and stack them
    places, x, y, row_height = [], 0.0, 0.0, 0.0
    for block_width, block_height in sizes:
        if x > 0 and x + block_width > width:
            x, y, row_height = 0.0, y + row_height + GAP_UM, 0.0
        places.append((x, y))
        x += block_width + GAP_UM
        row_height = max(row_height, block_height)
    total_width = max(px + w for (px, _), (w, _) in zip(places, sizes))
    return places, total_width, y + row_height


def main():
    if len(sys.argv) < 6 or len(sys.argv) % 2:
        fail("usage: render_layout.py OUTPUT.png WIDTH HEIGHT NAME GDS [NAME GDS ...]")
    output, width, height = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
    blocks = list(zip(sys.argv[4::2], sys.argv[5::2]))

    # Copy each block into one layout
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    cells = []
    for name, path in blocks:
        if not os.path.isfile(path):
            fail(f"{path} is missing")
        source = db.Layout()
        source.read(path)
        tops = source.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, not one")
        cell = layout.create_cell(name)
        cell.copy_tree(tops[0])
        cells.append((name, cell))
        box = cell.dbbox()
        progress(f"read {path}")
        print(f"block {name} {box.width():.2f} {box.height():.2f}", flush=True)

    # Pick the row width whose view best fits the picture
    # Each block is given a label below it, so its height includes the label.
    sizes = []
    for _, cell in cells:
        box = cell.dbbox()
        sizes.append((box.width(), box.height() + 2 * LABEL_UM))
    aspect = width / height
    best = None
    for row_width in sorted({w for w, _ in sizes} | {sum(w for w, _ in sizes[:k]) for k in range(1, len(sizes) + 1)}):
        places, total_width, total_height = shelves(sizes, row_width + 1e-6)
        scale = min(width / total_width, height / total_height)
        if best is None or scale > best[0]:
            best = (scale, places)
    places = best[1]

    # Place the blocks with their labels
    label_layer = layout.layer(*LABEL_LAYER)
    generator = db.TextGenerator.default_generator()
    for (name, cell), (x, y) in zip(cells, places):
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, y + 2 * LABEL_UM - box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        label = generator.text(name, layout.dbu, LABEL_UM)
        top.shapes(label_layer).insert(label.moved(db.Vector(round(x / layout.dbu), round(y / layout.dbu))))

    # Draw the view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    properties = lay.LayerPropertiesNode()
    properties.source = f"{LABEL_LAYER[0]}/{LABEL_LAYER[1]}@1"
    properties.fill_color = 0x000000
    properties.frame_color = 0x000000
    properties.dither_pattern = 0
    properties.name = "labels"
    view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, width, height)
    progress(f"wrote {output}")


if __name__ == "__main__":
    main()
