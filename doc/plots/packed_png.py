# ----------------------------------------------------------------------
# packed_png.py
# Writes a figure as a small palette PNG
# ----------------------------------------------------------------------

import io


class TooLarge(Exception):
    pass


# Overlapping translucent areas give many shades, so the image is cut
# down to a palette. The size is checked before the file is written, so
# a refusal leaves no PNG behind.
def save(figure, output, dpi, colours, largest, metadata=None):
    from matplotlib import pyplot
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi, metadata=metadata)
    pyplot.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=colours)
    packed = io.BytesIO()
    image.save(packed, format="png", optimize=True)

    size = len(packed.getvalue())
    if size > largest:
        raise TooLarge(f"{output} would be {size} bytes, more than {largest}")
    with open(output, "wb") as handle:
        handle.write(packed.getvalue())
