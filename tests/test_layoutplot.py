"""Layout picture tests."""

import pathlib
import struct
import sys
import zlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))
import layoutplot  # noqa: E402


def chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def tiny_png(path):
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    pixels = zlib.compress(b"\x00\xff")
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", pixels) + chunk(b"IEND", b""))


def chunks(path):
    data = path.read_bytes()[8:]
    found = []
    while data:
        length = struct.unpack(">I", data[:4])[0]
        kind, body, crc = data[4:8], data[8:8 + length], data[8 + length:12 + length]
        assert struct.unpack(">I", crc)[0] == zlib.crc32(kind + body), f"bad CRC in {kind}"
        found.append((kind, body))
        data = data[12 + length:]
    return found


def test_text_goes_after_the_header(tmp_path):
    print("add a comment to a 1-pixel PNG")
    png = tmp_path / "tiny.png"
    tiny_png(png)
    layoutplot.add_text(png, "Comment", "made here")
    kinds = [kind for kind, body in chunks(png)]
    assert kinds == [b"IHDR", b"tEXt", b"IDAT", b"IEND"]
    assert chunks(png)[1][1] == b"Comment\0made here"


def test_garbled_picture_fails(tmp_path):
    print("refuse a file that is not a PNG")
    png = tmp_path / "garbled.png"
    png.write_bytes(b"GIF89a not a png at all")
    with pytest.raises(SystemExit):
        layoutplot.add_text(png, "Comment", "x")


def test_missing_layout_fails(tmp_path):
    print("refuse a layout that was not built")
    with pytest.raises(SystemExit):
        layoutplot.plot(tmp_path / "absent.gds", tmp_path / "absent.png", 100)


def test_small_layout_is_drawn(tmp_path):
    print("draw a 20 x 10 um box and check the picture's shape and comment")
    import klayout.db as db
    layout = db.Layout()
    cell = layout.create_cell("box")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 20, 10))
    gds = tmp_path / "box.gds"
    layout.write(str(gds))
    png = tmp_path / "box.png"
    layoutplot.plot(gds, png, 200)
    header = chunks(png)[0][1]
    width, height = struct.unpack(">II", header[:8])
    assert (width, height) == (200, 100)
    assert any(kind == b"tEXt" and b"box.gds" in body for kind, body in chunks(png))
