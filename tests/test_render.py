#!/usr/bin/env python3
"""Layout picture: cases"""
import os
import struct
import subprocess
import sys
import tempfile
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "pictures" / "render.py"
MET1 = (68, 20)


def draw_gds(folder):
    """Write a tiny GDS with one cell for each case and return its path."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(*MET1)

    # nest a met1 box two levels below the top
    leaf = layout.create_cell("leaf")
    leaf.shapes(layer).insert(db.Box(0, 0, 20000, 10000))
    middle = layout.create_cell("middle")
    middle.insert(db.CellInstArray(leaf.cell_index(), db.Trans()))
    nested = layout.create_cell("nested")
    nested.insert(db.CellInstArray(middle.cell_index(), db.Trans(db.Vector(1000, 1000))))

    # add cells with nothing to draw
    layout.create_cell("blank")
    hollow = layout.create_cell("hollow")
    hollow.insert(db.CellInstArray(layout.cell("blank").cell_index(), db.Trans()))
    label = layout.create_cell("label")
    label.shapes(layer).insert(db.Text("VDD", db.Trans(db.Vector(500, 500))))

    # add a tall and a wide cell
    tall = layout.create_cell("tall")
    tall.shapes(layer).insert(db.Box(0, 0, 1000, 30000))
    wide = layout.create_cell("wide")
    wide.shapes(layer).insert(db.Box(0, 0, 100000, 1000))

    path = Path(folder) / "tiny.gds"
    layout.write(str(path))
    return path


def read_png(path):
    """Width, height and rows of RGB triples of a PNG written in 8-bit RGB or RGBA."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise ValueError("no PNG signature")

    # collect the chunks and check each one's CRC
    position, header, compressed = 8, None, b""
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        crc, = struct.unpack(">I", data[position + 8 + length:position + 12 + length])
        if zlib.crc32(kind + body) != crc:
            raise ValueError(f"chunk {kind!r} has a wrong CRC")
        if kind == b"IHDR":
            header = struct.unpack(">IIBBBBB", body)
        elif kind == b"IDAT":
            compressed += body
        position += 12 + length
    if header is None:
        raise ValueError("no IHDR chunk")
    width, height, depth, colour, _, _, interlace = header
    if depth != 8 or colour not in (2, 6) or interlace != 0:
        raise ValueError(f"depth {depth}, colour type {colour}, interlace {interlace} is not read here")

    # undo the row filters
    step = 3 if colour == 2 else 4
    raw = zlib.decompress(compressed)
    stride = width * step
    rows, previous = [], bytearray(stride)
    for y in range(height):
        start = y * (stride + 1)
        kind, row = raw[start], bytearray(raw[start + 1:start + 1 + stride])
        for x in range(stride):
            left = row[x - step] if x >= step else 0
            up = previous[x]
            corner = previous[x - step] if x >= step else 0
            if kind == 1:
                row[x] = (row[x] + left) & 255
            elif kind == 2:
                row[x] = (row[x] + up) & 255
            elif kind == 3:
                row[x] = (row[x] + (left + up) // 2) & 255
            elif kind == 4:
                guess = left + up - corner
                near = min((abs(guess - left), 0, left), (abs(guess - up), 1, up), (abs(guess - corner), 2, corner))
                row[x] = (row[x] + near[2]) & 255
            elif kind != 0:
                raise ValueError(f"row {y} has filter type {kind}")
        rows.append([tuple(row[i:i + 3]) for i in range(0, stride, step)])
        previous = row
    return width, height, rows


def drawn_share(rows, left, top, right, bottom):
    """Share of the pixels in a window of the image that differ from the top left corner."""
    background = rows[0][0]
    window = [rows[y][x] for y in range(top, bottom) for x in range(left, right)]
    return sum(pixel != background for pixel in window) / len(window)


def main():
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        print(f"render: {sys.executable} cannot import klayout.db; run with $PYTHON_EXE")
        return 1

    passed = failed = 0
    with tempfile.TemporaryDirectory(prefix="render_") as folder:
        gds = draw_gds(folder)
        garbled = Path(folder) / "garbled.gds"
        garbled.write_text("not a stream file\n")
        without_kit = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        empty_kit = dict(os.environ, PDK_ROOT=folder)

        # case name, file, cell, width, picture, environment, exit code, word, (width, height) or None
        cases = [
            ("GDS missing", Path(folder) / "missing.gds", "nested", 200, "a.png", None, 1, "no such file", None),
            ("GDS garbled", garbled, "nested", 200, "a.png", None, 1, "cannot be read", None),
            ("cell missing", gds, "absent", 200, "a.png", None, 1, "no cell absent", None),
            ("cell empty", gds, "blank", 200, "a.png", None, 1, "is empty", None),
            ("cell holding an empty cell", gds, "hollow", 200, "a.png", None, 1, "is empty", None),
            ("cell holding a label alone", gds, "label", 200, "a.png", None, 1, "no area", None),
            ("PDK_ROOT not set", gds, "nested", 200, "a.png", without_kit, 1, "PDK_ROOT", None),
            ("layer file missing", gds, "nested", 200, "a.png", empty_kit, 1, "no such layer file", None),
            ("picture not a PNG", gds, "nested", 200, "a.jpg", None, 1, ".png", None),
            ("width just under the limit", gds, "nested", 15, "a.png", None, 1, "too small", None),
            ("width at the limit", gds, "nested", 16, "small.png", None, 0, "wrote", (16, 9)),
            ("nested cell", gds, "nested", 300, "deep/nested.png", None, 0, "wrote", (300, 164)),
            ("tall cell", gds, "tall", 200, "tall.png", None, 0, "wrote", (200, 200)),
            ("wide cell", gds, "wide", 200, "wide.png", None, 0, "wrote", (200, 25)),
        ]
        for name, path, cell, width, picture, environment, want, word, size in cases:
            # run the script on one case
            out = Path(folder) / "out" / picture
            command = [sys.executable, str(SCRIPT), "--cell", cell, "--out", str(out), "--width", str(width), str(path)]
            run = subprocess.run(command, capture_output=True, text=True, env=environment)
            problems = []
            if run.returncode != want:
                problems.append(f"exit {run.returncode}, want {want}")
            if "Traceback" in run.stderr:
                problems.append("traceback")
            if word not in run.stdout:
                problems.append(f"no '{word}' in the output")

            # check the picture's size, and that the nested box was drawn in its middle
            if size is not None and not problems:
                try:
                    got_width, got_height, rows = read_png(out)
                    if (got_width, got_height) != size:
                        problems.append(f"picture is {got_width} x {got_height}, want {size[0]} x {size[1]}")
                    elif cell == "nested":
                        share = drawn_share(rows, width // 4, got_height // 4, 3 * width // 4, 3 * got_height // 4)
                        if share < 0.1:
                            problems.append(f"only {share:.0%} of the middle is drawn")
                except (OSError, ValueError, zlib.error) as error:
                    problems.append(f"picture unreadable: {error}")

            ok = not problems
            passed, failed = passed + ok, failed + (not ok)
            print(f"render: {'ok  ' if ok else 'FAIL'} {name} (exit {run.returncode}, want {want})", flush=True)
            if not ok:
                print("    " + "; ".join(problems))
                print("\n".join("    " + line for line in (run.stdout + run.stderr).splitlines()[-8:]))

    print(f"render: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
