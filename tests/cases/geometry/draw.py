"""Sketches for the geometric check's cases"""
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db

KIT_LAYER_FILE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Sizes in nm. The sketches are extractable, not DRC clean.
CONTACT = 170
PAD = 400
MET1 = 230
TRACK = 200
TRACK_PITCH = 500
STRAP_PITCH = 600
RING_WIDTH = 500
RING_MARGIN = 600
IMPLANT = 130


def kit_layers():
    numbers = {}
    for match in re.finditer(r"<name>\s*(\S+)\s+-\s+(\d+)/(\d+)\s*</name>", KIT_LAYER_FILE.read_text()):
        numbers.setdefault(match.group(1), (int(match.group(2)), int(match.group(3))))
    return numbers


class Sketch:
    """A flat cell in nm whose nets run on metal-2 tracks to metal-1 straps on the left.

    Net names that start with '_' get no label.
    """

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.numbers = kit_layers()
        self.tracks = {}
        self.next_y = 0

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*self.numbers[layer])
        self.cell.shapes(index).insert(db.Box(round(x0), round(y0), round(x1), round(y1)))

    def text(self, layer, string, x, y):
        index = self.layout.layer(*self.numbers[layer])
        self.cell.shapes(index).insert(db.Text(string, db.Trans(db.Vector(round(x), round(y)))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y):
        """Licon, li, mcon and a metal-1 pad over a point of diffusion, tap or poly."""
        self.square("licon1.drawing", x, y, CONTACT)
        self.square("li1.drawing", x, y, CONTACT + 80)
        self.square("mcon.drawing", x, y, CONTACT)
        self.square("met1.drawing", x, y, MET1 + 60)

    def reach(self, net, x, y, track_y):
        """Run metal 1 from a contact to the net's track, with a via on the track."""
        self.box("met1.drawing", x - MET1 / 2, min(y, track_y), x + MET1 / 2, max(y, track_y))
        self.square("via.drawing", x, track_y, 150)
        self.tracks.setdefault((net, track_y), []).append(x)

    def place(self, below, above, height):
        """Bottom of the next row, with room for its tracks below and above."""
        y0 = self.next_y + 800 + len(below) * TRACK_PITCH
        bottom = {net: y0 - 700 - k * TRACK_PITCH for k, net in enumerate(below)}
        top = {net: y0 + height + 1300 + k * TRACK_PITCH for k, net in enumerate(above)}
        self.next_y = y0 + height + 1300 + len(above) * TRACK_PITCH
        return y0, bottom, top

    def mos_row(self, gates, columns, channel="n", w=2000, l=150, pitch=600, shift=None, lengths=None, widen=None):
        """One diffusion with a gate per finger: gates and columns are net names, left to right.

        Channel n draws NSDM, p draws PSDM and any other value no implant.
        """
        assert len(columns) == len(gates) + 1
        shift, lengths, widen = shift or {}, lengths or {}, widen or {}
        y0, bottom, top = self.place(list(dict.fromkeys(columns)), list(dict.fromkeys(gates)), w)
        left = [500 + i * pitch + shift.get(i, 0) for i in range(len(gates))]
        right = [x + lengths.get(i, l) for i, x in enumerate(left)]
        column_x = [left[0] - 250] + [(right[i] + left[i + 1]) / 2 for i in range(len(gates) - 1)] + [right[-1] + 250]

        # draw the diffusion, its implant and any widened finger
        x0, x1 = column_x[0] - 250, column_x[-1] + 250
        self.box("diff.drawing", x0, y0, x1, y0 + w)
        for i, extra in widen.items():
            self.box("diff.drawing", column_x[i], y0 + w, column_x[i + 1], y0 + w + extra)
        implant = {"n": "nsdm.drawing", "p": "psdm.drawing"}.get(channel)
        if implant:
            self.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + w + max(widen.values(), default=0) + IMPLANT)

        # draw each gate with a contact pad above the diffusion
        for i, net in enumerate(gates):
            centre = (left[i] + right[i]) / 2
            pad_y = y0 + w + 600
            self.box("poly.drawing", left[i], y0 - 150, right[i], pad_y)
            self.square("poly.drawing", centre, pad_y, PAD)
            self.contact(centre, pad_y)
            self.reach(net, centre, pad_y, top[net])

        # run the source-drain contacts down to their tracks
        for x, net in zip(column_x, columns):
            self.contact(x, y0 + w / 2)
            self.reach(net, x, y0 + w / 2, bottom[net])

    def res_row(self, strips, width=350, length=2000, pitch=1000, widths=None, lengths=None, headless=()):
        """Poly strips with a head at each end: strips are (top net, bottom net), left to right.

        Strips in headless lose their bottom head.
        """
        widths, lengths = widths or {}, lengths or {}
        tops = list(dict.fromkeys(top for top, _ in strips))
        bottoms = list(dict.fromkeys(bottom for _, bottom in strips))
        longest = max([length] + list(lengths.values()))
        y0, bottom_y, top_y = self.place(bottoms, tops, longest + 1200)
        for i, (top_net, bottom_net) in enumerate(strips):
            x = 500 + i * pitch
            strip_width, strip_length = widths.get(i, width), lengths.get(i, length)
            body0 = y0 + 600
            body1 = body0 + strip_length
            self.box("poly.drawing", x, body0 if i in headless else y0, x + strip_width, body1 + 600)
            self.box("poly.res", x, body0, x + strip_width, body1)
            centre = x + strip_width / 2
            self.contact(centre, body1 + 300)
            self.reach(top_net, centre, body1 + 300, top_y[top_net])
            if i not in headless:
                self.contact(centre, y0 + 300)
                self.reach(bottom_net, centre, y0 + 300, bottom_y[bottom_net])

    def finish(self, ring="p", net="VSS", label="VSS", gap=False, split=False, beside=False, cut=None):
        """Draw the straps and tracks, then the tap ring tied to net (ring None: no ring)."""
        nets = [n for n in dict.fromkeys(n for n, _ in self.tracks) if ring is None or n != net]
        strap_x = {n: -800 - k * STRAP_PITCH for k, n in enumerate(nets)}
        for n, x in strap_x.items():
            ys = [y for (m, y) in self.tracks if m == n]
            self.box("met1.drawing", x - MET1 / 2, min(ys) - 150, x + MET1 / 2, max(ys) + 150)
            if not n.startswith("_") and not (n == net and label is None):
                self.text("met1.label", label if n == net else n, x, min(ys))

        # place the ring around everything, or beside it
        core = self.cell.bbox() if not self.cell.bbox().empty() else db.Box(0, 0, 3000, 2000)
        left = min(strap_x.values(), default=0) - MET1
        core = db.Box(min(core.left, left), core.bottom, core.right, core.top)
        if beside:
            inner = db.Box(core.left - RING_MARGIN - 2000, core.bottom - RING_MARGIN, core.left - RING_MARGIN,
                           core.top + RING_MARGIN)
        else:
            inner = core.enlarged(RING_MARGIN, RING_MARGIN)
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        if ring is not None:
            self.ring(ring, inner, outer, gap, split, cut)
            if label is not None:
                self.text("met1.label", label, outer.left + outer.width() / 4, outer.bottom + RING_WIDTH / 2)

        # run the tracks to their straps, or to the ring's left side
        for (n, y), xs in self.tracks.items():
            if ring is not None and n == net:
                end = outer.left + RING_WIDTH / 2
                self.square("via.drawing", end, y, 150)
            else:
                end = strap_x[n]
                self.square("via.drawing", end, y, 150)
            self.box("met2.drawing", min(xs + [end]) - TRACK / 2, y - TRACK / 2, max(xs + [end]) + TRACK / 2, y + TRACK / 2)
        return self

    def ring(self, kind, inner, outer, gap, split, cut=None):
        """Kind p is a p-tap, n an n-tap in an n-well, n_bare an n-tap without its well; cut opens one conductor only."""
        sides = [
            db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top),
        ]
        if gap:
            middle = (outer.left + outer.right) // 2
            bottom = sides.pop(0)
            sides += [db.Box(bottom.left, bottom.bottom, middle - 50, bottom.top),
                      db.Box(middle + 50, bottom.bottom, bottom.right, bottom.top)]
        if split:
            sides.append(db.Box(-450, inner.bottom, -250, inner.top))
        implant = "psdm.drawing" if kind == "p" else "nsdm.drawing"
        middle = (outer.left + outer.right) // 2
        for number, side in enumerate(sides):
            for layer in ("tap.drawing", "li1.drawing", "met1.drawing"):
                if layer == cut and number == 0:
                    # leave a 0.1 um slot across the bottom side of this conductor
                    self.box(layer, side.left, side.bottom, middle - 50, side.top)
                    self.box(layer, middle + 50, side.bottom, side.right, side.top)
                else:
                    self.box(layer, side.left, side.bottom, side.right, side.top)
            grown = side.enlarged(IMPLANT, IMPLANT)
            self.box(implant, grown.left, grown.bottom, grown.right, grown.top)

        # contact each side a quarter of the way from each end
        half = RING_WIDTH / 2
        for fraction in (0.25, 0.75):
            x = outer.left + (outer.right - outer.left) * fraction
            y = outer.bottom + (outer.top - outer.bottom) * fraction
            for cx, cy in ((x, outer.bottom + half), (x, outer.top - half), (outer.left + half, y), (outer.right - half, y)):
                self.contact(cx, cy)
        if kind == "n":
            well = outer.enlarged(300, 300)
            self.box("nwell.drawing", well.left, well.bottom, well.right, well.top)

    def write(self, path):
        self.layout.write(str(path))
        return path


@dataclass
class Case:
    """A run of the check: prepare writes its inputs and returns the check's arguments."""

    name: str
    prepare: Callable
    want: str
    word: str
    flags: tuple = ()


def drawn(name, kind, sketch, want, word, cell=None):
    """A case whose input is one sketch, run as the given kind."""
    def prepare(folder):
        drawing = sketch()
        path = drawing.write(Path(folder) / (re.sub(r"[^A-Za-z0-9]+", "_", name) + ".gds"))
        return ["--kit", "sky130", "--kind", kind, "--cell", cell or drawing.cell.name, str(path)]
    return Case(name, prepare, want, word)
