#!/usr/bin/env python3
"""Render the delay_mux GDS as four stacked slices of the strip into one PNG."""
import hashlib
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, name, colour, stipple
LAYERS = [
    (64, 20, 'nwell', 0x9a9a9a, 1),
    (65, 20, 'diff', 0x20c060, 9),
    (66, 20, 'poly', 0xff3030, 5),
    (67, 20, 'li', 0xb060ff, 13),
    (68, 20, 'met1', 0x3c8cff, 4),
    (69, 20, 'met2', 0xa86a2c, 1),
    (70, 20, 'met3', 0x20d0d0, 12),
    (71, 20, 'met4', 0xffe040, 1),
    (89, 44, 'capm', 0xff60c0, 2),
]
TEXT_STYLE = (255, 0, 'text', 0xf0f0f0, 0)
PANELS = 4
WIDTH = 1600

# sizes in um
LABEL = 27.0
GAP = 6.0
TEXT = 3.0
MARGIN = 2.0


def fail(message):
    sys.exit(f'plot.py: {message}')


def read_gds(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        fail(f'cannot read {path}: {error.strerror}')
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f'{path} is not a readable GDS: {error}')
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f'{path} has {len(tops)} top cells, expected one')
    return layout, tops[0], hashlib.sha256(data).hexdigest()


def glyphs(string, x, y, dbu):
    generator = db.TextGenerator.default_generator()
    return generator.text(string, dbu, TEXT / generator.dheight()).moved(round(x / dbu), round(y / dbu))


def compose(source, top):
    """Clip the strip into panels and add labels and legend, all in one flat cell."""
    layout = db.Layout()
    dbu = layout.dbu = source.dbu
    cell = layout.create_cell(top.name)
    shapes = {(number, datatype): cell.shapes(layout.layer(number, datatype)) for number, datatype, *_ in LAYERS}
    labels = cell.shapes(layout.layer(*TEXT_STYLE[:2]))
    bbox = top.dbbox()
    length = bbox.width() / PANELS
    pitch = bbox.height() + GAP
    for panel in range(PANELS):
        x0 = bbox.left + panel * length
        window = db.Region(db.DBox(x0, bbox.bottom, x0 + length, bbox.top).to_itype(dbu))
        dx, dy = round((LABEL - x0) / dbu), round((-panel * pitch - bbox.bottom) / dbu)
        for number, datatype, *_ in LAYERS:
            index = source.find_layer(number, datatype)
            if index is not None:
                shapes[number, datatype].insert((db.Region(top.begin_shapes_rec(index)) & window).moved(dx, dy))
        start = panel * length
        middle = -panel * pitch + (bbox.height() - TEXT) / 2
        labels.insert(glyphs(f'{start:.0f}-{start + length:.0f} um', 0, middle, dbu))
    # legend row
    x, y = LABEL, -(PANELS - 1) * pitch - GAP - TEXT
    for number, datatype, name, *_ in LAYERS:
        shapes[number, datatype].insert(db.DBox(x, y, x + 2 * TEXT, y + TEXT).to_itype(dbu))
        labels.insert(glyphs(name, x + 2.6 * TEXT, y, dbu))
        x += 2.6 * TEXT + 0.6 * TEXT * (len(name) + 2)
    return layout


def render(layout, out):
    view = lay.LayoutView()
    view.set_config('background-color', '#000000')
    view.set_config('grid-visible', 'false')
    view.show_layout(layout, False)
    view.clear_layers()
    # later layers paint over earlier ones
    for number, datatype, _, colour, stipple in LAYERS + [TEXT_STYLE]:
        node = lay.LayerPropertiesNode()
        node.source = f'{number}/{datatype}'
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(MARGIN, MARGIN)
    height = round(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image_with_options(str(out), WIDTH, height, 1, 1, 1, box, False)
    return height


def add_text_chunk(out, key, value):
    """Put a tEXt chunk right after IHDR; the rest of the file stays as written."""
    data = Path(out).read_bytes()
    body = key.encode('latin-1') + b'\0' + value.encode('latin-1')
    chunk = struct.pack('>I', len(body)) + b'tEXt' + body + struct.pack('>I', zlib.crc32(b'tEXt' + body))
    Path(out).write_bytes(data[:33] + chunk + data[33:])


def main():
    if len(sys.argv) != 3:
        fail('usage: plot.py GDS PNG')
    gds, out = sys.argv[1], Path(sys.argv[2])
    source, top, digest = read_gds(gds)
    layout = compose(source, top)
    out.parent.mkdir(parents=True, exist_ok=True)
    height = render(layout, out)
    stamp = f'{Path(gds).name} sha256 {digest}'
    add_text_chunk(out, 'Source', f'layout/plot.py from {stamp}')
    print(f'{out}: {WIDTH} x {height} px from {stamp}')


if __name__ == '__main__':
    main()
