#!/usr/bin/env python3
"""Small PNG of a drawn block from its GDS.

    layout_png.py GDS PNG [--zoom X1,Y1,X2,Y2] [--width PIXELS]

The whole block is drawn on top; with --zoom, a second panel below shows that
box (um, in the block's own coordinates) at the same width. Needs the klayout
Python module.
"""
import argparse
import os
import sys

# sky130 layer, datatype, colour, stipple (KLayout's built-in patterns); via3
# is left out because the MIM's contact array would hide the plates
LAYERS = [
    ("diff", 65, 20, 0x30B030, 5),
    ("tap", 65, 44, 0x70D070, 5),
    ("poly", 66, 20, 0xE02020, 5),
    ("licon", 66, 44, 0x202020, 0),
    ("li1", 67, 20, 0xA040E0, 9),
    ("mcon", 67, 44, 0x202020, 0),
    ("met1", 68, 20, 0x2060F0, 9),
    ("via", 68, 44, 0x202020, 0),
    ("met2", 69, 20, 0xE040C0, 9),
    ("via2", 69, 44, 0x202020, 0),
    ("met3", 70, 20, 0x20B0B0, 9),
    ("capm", 89, 44, 0xF0A000, 2),
    ("met4", 71, 20, 0x806000, 1),
    ("met1 label", 68, 5, 0x000000, 1),
    ("met4 label", 71, 5, 0x000000, 1),
]


def parse_box(text):
    values = [float(v) for v in text.split(",")]
    if len(values) != 4 or values[2] <= values[0] or values[3] <= values[1]:
        raise ValueError(f"--zoom wants X1,Y1,X2,Y2 with X2 > X1 and Y2 > Y1, not {text}")
    return values


def render(view, box, width):
    height = max(1, int(round(width * box.height() / box.width())))
    return view.get_pixels_with_options(width, height, 1, 2, 0, box), height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--zoom", type=parse_box)
    parser.add_argument("--width", type=int, default=480)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"layout_png: no such GDS: {args.gds}", file=sys.stderr)
        return 1
    try:
        import klayout.db as kdb
        import klayout.lay as klay
    except ImportError:
        print("layout_png: the klayout Python module is missing", file=sys.stderr)
        return 1

    # read the layout and find its top cell
    print(f"layout_png: reading {args.gds}")
    view = klay.LayoutView()
    try:
        view.load_layout(args.gds, True)
    except RuntimeError as error:
        print(f"layout_png: cannot read {args.gds}: {error}", file=sys.stderr)
        return 1
    top = view.active_cellview().layout().top_cell()
    if top is None:
        print("layout_png: the GDS has no top cell", file=sys.stderr)
        return 1
    full = top.dbbox()
    print(f"layout_png: top cell {top.name}, {full.width():.2f} x {full.height():.2f} um")

    # show the chosen layers only
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        props = klay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.0")

    # draw the whole block, then the zoom below it
    margin = 0.02 * max(full.width(), full.height())
    panels = [render(view, full.enlarged(margin, margin), args.width)]
    if args.zoom:
        panels.append(render(view, kdb.DBox(*args.zoom), args.width))

    # stack the panels with a grey rule between them
    gap = 4
    height = sum(h for _, h in panels) + gap * (len(panels) - 1)
    image = klay.PixelBuffer(args.width, height)
    image.fill(0xFFA0A0A0)
    row = 0
    for pixels, panel_height in panels:
        for y in range(panel_height):
            for x in range(args.width):
                image.set_pixel(x, row + y, pixels.pixel(x, y))
        row += panel_height + gap

    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    image.write_png(args.png)
    if not os.path.isfile(args.png):
        print(f"layout_png: {args.png} was not written", file=sys.stderr)
        return 1
    print(f"layout_png: wrote {args.png} ({args.width} x {height} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
