# ----------------------------------------------------------------------------
# plot.py    Picture of the drawn core for the datasheet
# ----------------------------------------------------------------------------
import argparse
import io
import os
import pathlib
import sys

import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches
import matplotlib.pyplot as plt
from PIL import Image

import kit_rules

ROOT = pathlib.Path(__file__).resolve().parent.parent

WIDTH_PX    = 900
DPI         = 100
RENDER_PX   = 1600
MARGIN      = 0.03
COLOURS     = 128
MAX_BYTES   = 300_000

# Contacts and via cuts are hidden. At this scale they merge into grey blocks that
# cover the device and capacitor outlines beneath them.
HIDDEN = ["6/0", "19/0", "29/0", "49/0", "66/0", "125/0", "129/0"]


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def layer_properties():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise PlotError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = pathlib.Path(kit) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise PlotError(f"no layer properties file at {path}")
    return path


def top_cell(path, name):
    try:
        _, cell = kit_rules.load(path, name)
    except kit_rules.CheckError as error:
        raise PlotError(f"{error} (run make layout)") from None
    if cell.bbox().empty():
        raise PlotError(f"cell {cell.name} in {path} is empty")
    return cell.name, cell.dbbox()


# ----------------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------------
def render(gds, cell_name, frame, properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.cellview(index).set_cell_name(cell_name)
    view.load_layer_props(str(properties), True)

    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if node.source.split("@")[0] in HIDDEN:
            node.visible = False
        layer.next()

    view.max_hier()
    height_px = round(RENDER_PX * frame.height() / frame.width())
    pixels = view.get_pixels_with_options(RENDER_PX, height_px, 1, 1, 0.0, frame)
    view.destroy()
    return Image.open(io.BytesIO(pixels.to_png_data())).convert("RGB")


def draw(image, cell_name, bbox, frame, output):
    aspect = frame.height() / frame.width()
    width_in = WIDTH_PX / DPI
    fig = plt.figure(figsize=(width_in, width_in * aspect * 0.86 + 0.9), dpi=DPI)
    axis = fig.add_axes([0.09, 0.07, 0.88, 0.86])
    axis.imshow(image, extent=(frame.left, frame.right, frame.bottom, frame.top),
                interpolation="antialiased")
    axis.add_patch(patches.Rectangle((bbox.left, bbox.bottom), bbox.width(), bbox.height(),
                                     fill=False, edgecolor="white", linewidth=1.0, linestyle="--"))
    axis.set_xlim(frame.left, frame.right)
    axis.set_ylim(frame.bottom, frame.top)
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{cell_name}, {bbox.width():.1f} um x {bbox.height():.1f} um", fontsize=12)

    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)

    # Palette to keep the file small enough to commit
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB").quantize(COLOURS, method=Image.Quantize.MEDIANCUT)
    output.parent.mkdir(parents=True, exist_ok=True)
    picture.save(output, optimize=True)
    return picture.size, output.stat().st_size


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG with the kit's layer colours.")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "layout" / "wealdo_core.gds"))
    parser.add_argument("--cell", default="wealdo_core", help="cell to draw ('' for the only top cell)")
    parser.add_argument("--output", default=str(ROOT / "doc" / "figures" / "core_layout.png"))
    args = parser.parse_args(argv)

    try:
        properties = layer_properties()
        cell_name, bbox = top_cell(pathlib.Path(args.gds), args.cell)
        frame = bbox.enlarged(MARGIN * max(bbox.width(), bbox.height()))
        image = render(args.gds, cell_name, frame, properties)
        (width, height), size = draw(image, cell_name, bbox, frame, pathlib.Path(args.output))
    except PlotError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 2

    if size > MAX_BYTES:
        print(f"plot: {args.output} is {size} bytes, over {MAX_BYTES}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}, {width} x {height} px, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
