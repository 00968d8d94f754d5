"""Input cases"""
import random
from pathlib import Path

from draw import KIT_LAYER_FILE, Case
from pair import GOOD, pair


def good_gds(folder, name):
    return pair(GOOD)().write(Path(folder) / name)


def arguments(path, kind="pair_abba", kit="sky130", cell="pair", layers=None):
    extra = ["--layers", str(layers)] if layers else []
    return ["--kit", kit, "--kind", kind, "--cell", cell, *extra, str(path)]


def missing_gds(folder):
    return arguments(Path(folder) / "missing.gds")


def random_bytes(folder):
    path = Path(folder) / "random.gds"
    path.write_bytes(random.Random(3).randbytes(4096))
    return arguments(path)


def cut_off(folder):
    path = good_gds(folder, "cut_off.gds")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return arguments(path)


def last_record_cut(folder):
    path = good_gds(folder, "no_endlib.gds")
    path.write_bytes(path.read_bytes()[:-4])
    return arguments(path)


def empty_file(folder):
    path = Path(folder) / "empty.gds"
    path.write_bytes(b"")
    return arguments(path)


def missing_cell(folder):
    return arguments(good_gds(folder, "other_cell.gds"), cell="pair_abba")


def layer_file_without(folder):
    path = Path(folder) / "no_met2.lyp"
    text = KIT_LAYER_FILE.read_text()
    assert "<name>met2.drawing - 69/20</name>" in text
    path.write_text(text.replace("<name>met2.drawing - 69/20</name>", "<name>met2.other - 69/20</name>"))
    return arguments(good_gds(folder, "layers.gds"), layers=path)


def garbled_layer_file(folder):
    path = Path(folder) / "garbled.lyp"
    path.write_text("<layer-properties><properties><name>poly.drawing - 66/20</name>")
    return arguments(good_gds(folder, "garbled_layers.gds"), layers=path)


def missing_layer_file(folder):
    return arguments(good_gds(folder, "missing_layers.gds"), layers=Path(folder) / "missing.lyp")


def good(folder):
    return arguments(good_gds(folder, "good.gds"))


def unknown_kit(folder):
    return arguments(good_gds(folder, "nokit.gds"), kit="nokit")


def unknown_kind(folder):
    return arguments(good_gds(folder, "kind.gds"), kind="pair_aabb")


CASES = [
    Case("missing GDS", missing_gds, "fail", "no such file"),
    Case("GDS of random bytes", random_bytes, "fail", "cannot be read"),
    Case("GDS cut off in the middle", cut_off, "fail", "cannot be read"),
    Case("GDS without its last record", last_record_cut, "fail", "cannot be read"),
    Case("empty GDS", empty_file, "fail", "cannot be read"),
    Case("missing cell", missing_cell, "fail", "no cell pair_abba"),
    Case("layer file without met2.drawing", layer_file_without, "fail", "no layer named met2.drawing"),
    Case("garbled layer file", garbled_layer_file, "fail", "garbled layer file"),
    Case("missing layer file", missing_layer_file, "fail", "no such layer file"),
    Case("kit nokit", unknown_kit, "fail", "unknown kit nokit"),
    Case("kind pair_aabb", unknown_kind, "fail", "unknown kind pair_aabb"),
    Case("interpreter without klayout", good, "fail", "cannot import klayout.db", flags=("-S",)),
]
