"""Tests of the curve files' run names"""

import os
import struct
import sys
import zlib

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import curves  # noqa: E402


def chunk(kind, body):
    return struct.pack(">I4s", len(body), kind) + body + struct.pack(">I", zlib.crc32(kind + body))


def png(tmp_path, *chunks):
    header = chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
    data = chunk(b"IDAT", zlib.compress(b"\0\0"))
    path = tmp_path / "curve.png"
    path.write_bytes(curves.SIGNATURE + header + b"".join(chunks) + data + chunk(b"IEND", b""))
    return str(path)




def test_run_from_a_text_chunk(tmp_path):
    path = png(tmp_path, chunk(b"tEXt", b"Software\0matplotlib"), chunk(b"tEXt", b"Description\0signoff run at abc"))
    assert curves.run_of(path) == "signoff run at abc"


@pytest.mark.parametrize("compressed", [0, 1])
def test_run_from_an_international_chunk(tmp_path, compressed):
    text = "signoff run at d\u00e9f".encode("utf-8")
    body = b"Description\0" + bytes([compressed, 0]) + b"\0\0" + (zlib.compress(text) if compressed else text)
    assert curves.run_of(png(tmp_path, chunk(b"iTXt", body))) == "signoff run at d\u00e9f"


def test_a_curve_without_its_run_fails(tmp_path):
    with pytest.raises(ValueError):
        curves.run_of(png(tmp_path, chunk(b"tEXt", b"Software\0matplotlib")))


def test_a_file_that_is_no_png_fails(tmp_path):
    path = tmp_path / "curve.png"
    path.write_text("not a picture")
    with pytest.raises(ValueError):
        curves.run_of(str(path))


def test_saved_curve_names_its_run(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots()
    axes.plot([0, 1], [0, 1])
    path = str(tmp_path / "saved.png")
    curves.save(figure, path, "signoff run of 2026-12-21 at commit abc1234")
    assert curves.run_of(path) == "signoff run of 2026-12-21 at commit abc1234"
    with pytest.raises(ValueError):
        curves.save(figure, path, "")
