"""alabq curve files"""

import struct
import zlib

SIGNATURE = b"\x89PNG\r\n\x1a\n"
KEY = "Description"


def save(figure, path, run):
    """Write a curve with its run printed under it and kept in the PNG's Description text."""
    if not run:
        raise ValueError("a curve must name the run that made it")
    figure.text(0.01, 0.005, run, fontsize=6, color="grey", va="bottom")
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    figure.savefig(path, metadata={KEY: run})
    print(f"curves: wrote {path}")


def run_of(path):
    """The run named in a curve's Description text; an error when the file has none."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.startswith(SIGNATURE):
        raise ValueError(f"{path} is not a PNG file")
    position = len(SIGNATURE)
    while position + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        position += 12 + length
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            if key.decode("latin-1") == KEY:
                return value.decode("latin-1")
        elif kind == b"iTXt":
            key, _, rest = body.partition(b"\0")
            if key.decode("latin-1") == KEY:
                compressed, _method = rest[0], rest[1]
                _language, _, rest = rest[2:].partition(b"\0")
                _translated, _, text = rest.partition(b"\0")
                return (zlib.decompress(text) if compressed else text).decode("utf-8")
        elif kind == b"IEND":
            break
    raise ValueError(f"{path} names no run; draw it again with make plots")
