"""Draws the top cell of a GDS as a PNG in the kit's colours, the generator of the committed layout pictures."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from .. import kit

WIDTH = 1200
MARGIN = 0.04
LIMIT_BYTES = 150_000

# widths tried, fractions of the one asked
NARROWER = (1.0, 0.7, 0.5)


class PictureError(RuntimeError):
    """A layout that cannot be drawn, or a picture that stays too large."""


def layer_properties():
    path = kit.pdk_root() / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not path.is_file():
        raise PictureError(f"the kit has no KLayout layer properties at {path}")
    return path


def render(gds, png, width=WIDTH):
    """Writes png and returns its (width, height) in pixels.

    The image holds the cell's bounding box and a margin of MARGIN of its longer side all round,
    so the height follows from the width.
    """
    gds, png = Path(gds), Path(png)
    if png.suffix.lower() != ".png":
        raise PictureError(f"{png}: the picture must be a .png file")
    if not gds.is_file():
        raise PictureError(f"{gds}: no such file")
    properties = layer_properties()

    view = lay.LayoutView()
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds}: cannot be read ({error})") from None
    layout = view.cellview(index).layout()
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise PictureError(f"{gds}: {len(tops)} top cells ({', '.join(tops) or 'none'}), not one")
    cell = layout.cell(tops[0])
    box = cell.dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise PictureError(f"{gds}: cell {cell.name} has no area to draw")
    view.max_hier()
    view.load_layer_props(str(properties))
    margin = MARGIN * max(box.width(), box.height())
    shown = box.enlarged(margin, margin)

    png.parent.mkdir(parents=True, exist_ok=True)
    for fraction in NARROWER:
        pixels = max(1, round(width * fraction))
        height = max(1, round(pixels * shown.height() / shown.width()))
        view.resize(pixels, height)
        view.zoom_box(shown)
        view.save_image(str(png), pixels, height)
        if png.stat().st_size <= LIMIT_BYTES:
            return pixels, height
    size = png.stat().st_size
    png.unlink()
    raise PictureError(f"{png}: {size} bytes at {pixels} x {height} px, over the limit of {LIMIT_BYTES} bytes "
                       f"even at {NARROWER[-1]:g} of {width} px wide, so it was removed")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingressdrive.layout.picture", description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=WIDTH, help="pixels, before any narrowing")
    args = parser.parse_args(argv)
    if args.width < 1:
        parser.error("--width must be at least 1")
    try:
        width, height = render(args.gds, args.png, args.width)
    except (PictureError, kit.KitError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: wrote {args.png}, {width} x {height} px, {args.png.stat().st_size / 1000:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
