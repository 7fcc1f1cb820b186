#!/usr/bin/env python3
# =============================================================================
# primitives.py: drawing primitives shared by basref's layout scripts
# =============================================================================
# Devices are drawn with klayout.db on the top cell (the kit's PCell library is
# not usable here; tool notes, section 3): rows of fingers in tap rings, met2
# tracks, straight res_high_po pieces and MIM capacitors.
import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "met3pin": (70, 16), "met3label": (70, 5),
}

# -----------------------------------------------------------------------------
# Drawing rules used here (um)
# -----------------------------------------------------------------------------
SD       = 0.29    # source/drain strip: one licon column
CUT      = 0.17    # licon and mcon
LICON_P  = 0.34
MCON_P   = 0.36
ENDCAP   = 0.13    # poly past diffusion
HEAD_Y   = 0.30    # gate licon above diffusion (licon to diff >= 0.19)
LEAD     = 0.29    # met1 lead width
TRACK    = 0.30    # met2 track width
RING     = 0.41    # tap ring: licon with 0.12 on both sides
RING_GAP = 0.60    # diffusion or poly to the ring's inside edge
BUS      = 0.60    # met3 bus width
BUS_P    = 1.20


def nm(value):
    return int(round(value * 1000))


class Canvas:
    """Boxes in um on the top cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y, width, height):
        self.box("met3pin", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.cell.shapes(self.index["met3label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def spread(start, stop, size, pitch):
    """Centres of cuts of `size` at `pitch` fitted centred into [start, stop]."""
    count = int((stop - start - size) / pitch + 1e-9) + 1
    span = (count - 1) * pitch
    first = (start + stop) / 2 - span / 2
    return [first + i * pitch for i in range(count)]


# -----------------------------------------------------------------------------
# One row of fingers with shared diffusions
# -----------------------------------------------------------------------------
class Row:
    """Fingers of length `length` and width `width` from x0, diffusion bottom (or
    top, when `down`) at y0. `strips` holds the net of each diffusion strip and
    `gates` the net of each finger; a gate net "dummy" ties the finger to the
    strip on its outer side."""

    def __init__(self, canvas, x0, y0, length, width, strips, gates, down=False):
        assert len(strips) == len(gates) + 1
        self.c, self.x0, self.y0 = canvas, x0, y0
        self.length, self.width, self.down = length, width, down
        self.strips, self.gates = strips, gates
        self.pitch = length + SD
        self.x1 = x0 + len(gates) * self.pitch + SD
        self.leads = []          # (net, x, y_from, side): side "sd" or "gate"

    def y(self, local):
        return self.y0 - local if self.down else self.y0 + local

    def box(self, layer, x1, y1, x2, y2):
        self.c.box(layer, x1, self.y(y1), x2, self.y(y2))

    def strip_x(self, j):
        return self.x0 + j * self.pitch + SD / 2

    def gate_x(self, i):
        return self.x0 + SD + i * self.pitch + self.length / 2

    def extent(self):
        """Local y range that the row uses: poly endcap to gate head."""
        return -ENDCAP, self.width + HEAD_Y + CUT + 0.08

    def draw(self):
        w = self.width
        self.box("diff", self.x0, 0, self.x1, w)

        # source and drain strips
        licons = spread(0.06, w - 0.06, CUT, LICON_P)
        li_low, li_high = licons[0] - CUT / 2 - 0.08, licons[-1] + CUT / 2 + 0.08
        mcons = spread(li_low + 0.03, li_high - 0.03, CUT, MCON_P)
        for j, net in enumerate(self.strips):
            x = self.strip_x(j)
            for yc in licons:
                self.box("licon", x - CUT / 2, yc - CUT / 2, x + CUT / 2, yc + CUT / 2)
            self.box("li", x - CUT / 2, li_low, x + CUT / 2, li_high)
            for yc in mcons:
                self.box("mcon", x - CUT / 2, yc - CUT / 2, x + CUT / 2, yc + CUT / 2)
            self.box("met1", x - LEAD / 2, mcons[0] - CUT / 2 - 0.06,
                     x + LEAD / 2, mcons[-1] + CUT / 2 + 0.06)
            self.leads.append((net, x, self.y(mcons[0] - CUT / 2 - 0.06), "sd"))

        # gates with a contact head each
        head = w + HEAD_Y
        for i, net in enumerate(self.gates):
            x = self.gate_x(i)
            self.box("poly", x - self.length / 2, -ENDCAP, x + self.length / 2, head + CUT + 0.08)
            self.box("licon", x - CUT / 2, head, x + CUT / 2, head + CUT)
            self.box("li", x - CUT / 2 - 0.08, head - 0.03, x + CUT / 2 + 0.08, head + CUT + 0.03)
            if net == "dummy":
                # tie the dummy to its outer strip in li
                outer = 0 if i == 0 else len(self.strips) - 1
                sx = self.strip_x(outer)
                self.box("li", sx - CUT / 2, w - 0.2, sx + CUT / 2, head + CUT + 0.03)
                self.box("li", min(sx, x) - CUT / 2, head - 0.03, max(sx, x) + CUT / 2,
                         head + CUT + 0.03)
                continue
            self.box("mcon", x - CUT / 2, head, x + CUT / 2, head + CUT)
            self.box("met1", x - LEAD / 2, head - 0.06, x + LEAD / 2, head + CUT + 0.06)
            self.leads.append((net, x, self.y(head + CUT + 0.06), "gate"))
        first, last = self.gate_x(0), self.gate_x(len(self.gates) - 1)
        self.box("npc", first - 0.185, head - 0.1, last + 0.185, head + CUT + 0.1)
        return self


# -----------------------------------------------------------------------------
# Tap ring, tracks and buses
# -----------------------------------------------------------------------------
def ring(canvas, x1, y1, x2, y2, implant):
    """A tap ring whose inside edge is (x1, y1, x2, y2); returns its outer box."""
    ox1, oy1, ox2, oy2 = x1 - RING, y1 - RING, x2 + RING, y2 + RING
    sides = [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, y1, x1, y2), (x2, y1, ox2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        canvas.box("tap", sx1, sy1, sx2, sy2)
        canvas.box("li", sx1, sy1, sx2, sy2)
        horizontal = sx2 - sx1 > sy2 - sy1
        if horizontal:
            yc = (sy1 + sy2) / 2
            for xc in spread(sx1 + 0.12, sx2 - 0.12, CUT, 0.5):
                canvas.square("licon", xc, yc, CUT)
        else:
            xc = (sx1 + sx2) / 2
            for yc in spread(sy1 + RING + 0.12, sy2 - RING - 0.12, CUT, 0.5):
                canvas.square("licon", xc, yc, CUT)
    canvas.box(implant, ox1 - 0.125, oy1 - 0.125, ox2 + 0.125, y1 + 0.125)
    canvas.box(implant, ox1 - 0.125, y2 - 0.125, ox2 + 0.125, oy2 + 0.125)
    canvas.box(implant, ox1 - 0.125, y1, x1 + 0.125, y2)
    canvas.box(implant, x2 - 0.125, y1, ox2 + 0.125, y2)
    return ox1, oy1, ox2, oy2


def via1(canvas, x, y):
    canvas.square("via1", x, y, 0.15)


def via2(canvas, x, y):
    canvas.square("via2", x, y, 0.20)


class Band:
    """Rows in one tap ring, their tracks and their ties."""

    def __init__(self, canvas, rows, implant, tie, well=None, wide=()):
        self.c, self.rows, self.implant, self.tie, self.well = canvas, rows, implant, tie, well
        self.wide = set(wide)    # nets whose met2 tracks are drawn twice as wide
        self.tracks = {}         # net -> y of its met2 track

    def bbox(self):
        xs, ys = [], []
        for row in self.rows:
            low, high = row.extent()
            xs += [row.x0, row.x1]
            ys += [row.y(low), row.y(high)]
        return min(xs), min(ys), max(xs), max(ys)

    def draw(self, lvt=None):
        for row in self.rows:
            row.draw()
        x1, y1, x2, y2 = self.bbox()
        self.inner = (x1 - RING_GAP, y1 - RING_GAP, x2 + RING_GAP, y2 + RING_GAP)
        device_implant = "psdm" if self.implant == "nsdm" else "nsdm"
        ix1, iy1, ix2, iy2 = self.inner
        self.c.box(device_implant, ix1 + 0.125, iy1 + 0.125, ix2 - 0.125, iy2 - 0.125)
        self.outer = ring(self.c, *self.inner, self.implant)
        if self.well:
            ox1, oy1, ox2, oy2 = self.outer
            self.c.box("nwell", ox1 - 0.18, oy1 - 0.18, ox2 + 0.18, oy2 + 0.18)
        for group in lvt or []:
            gx1 = min(r.x0 for r in group) - 0.18
            gx2 = max(r.x1 for r in group) + 0.18
            gy = [r.y(v) for r in group for v in r.extent()]
            self.c.box("lvtn", gx1, min(gy) - 0.18, gx2, max(gy) + 0.18)
        return self

    def route(self, right, ties=()):
        """Every lead runs in met1 to its row's track for the net (row.sd_tracks or
        row.gate_tracks, net -> y); each track runs in met2 from its leftmost lead
        or tie to x = right(net)."""
        lefts = {}
        for row in self.rows:
            for net, x, y, side in row.leads:
                yt = (row.sd_tracks if side == "sd" else row.gate_tracks)[net]
                end = yt - 0.16 if yt < y else yt + 0.16
                self.c.box("met1", x - LEAD / 2, min(y, end), x + LEAD / 2, max(y, end))
                via1(self.c, x, yt)
                lefts[net, yt] = min(lefts.get((net, yt), x), x)
        self.tracks = {net: yt for row in self.rows for net, yt in row.sd_tracks.items()}
        for x in ties:
            key = (self.tie, self.tracks[self.tie])
            lefts[key] = min(lefts.get(key, x), x)
        for (net, yt), left in lefts.items():
            width = 2 * TRACK if net in self.wide else TRACK
            self.c.box("met2", left - 0.3, yt - width / 2, right(net), yt + width / 2)

    def tie_lead(self, x):
        """A tie from the ring's side nearest the tie net's track, at x."""
        ox1, oy1, ox2, oy2 = self.outer
        ix1, iy1, ix2, iy2 = self.inner
        yt = self.tracks[self.tie]
        yr = (oy1 + iy1) / 2 if yt < iy1 else (oy2 + iy2) / 2
        self.c.square("mcon", x, yr, CUT)
        end = yt - 0.16 if yt < yr else yt + 0.16
        self.c.box("met1", x - LEAD / 2, min(yr - 0.15, end), x + LEAD / 2, max(yr + 0.15, end))
        via1(self.c, x, yt)

    def tie_across(self, x):
        """A tie where the tie net's track crosses the ring's side at x."""
        yt = self.tracks[self.tie]
        self.c.square("mcon", x, yt, CUT)
        self.c.box("met1", x - 0.2, yt - 0.2, x + 0.2, yt + 0.2)
        via1(self.c, x, yt)



# -----------------------------------------------------------------------------
# Passives
# -----------------------------------------------------------------------------
RES_HEAD = 2.08   # res_high_po head: a 2.0 um licon slot and 0.08 um of poly past it


def res_high_po(canvas, x0, yc, length, width=1.41, pads=(True, True)):
    """Horizontal res_high_po body of `length` from x0; returns the end pads' x.
    Each head has one 2.0 um licon slot per 0.71 um of width; `pads` says which
    heads get met1."""
    xa, xb = x0 - RES_HEAD, x0 + length + RES_HEAD
    y1, y2 = yc - width / 2, yc + width / 2
    canvas.box("poly", xa, y1, xb, y2)
    canvas.box("polyres", x0, y1, x0 + length, y2)
    canvas.box("psdm", xa - 0.11, y1 - 0.11, xb + 0.11, y2 + 0.11)
    canvas.box("npc", xa - 0.095, y1 - 0.095, xb + 0.095, y2 + 0.095)
    canvas.box("rpm", xa - 0.2, y1 - 0.2, xb + 0.2, y2 + 0.2)
    slots = [0.0]
    if width > 1.0:
        # 0.71 um apart from the middle pair out, 0.2 um of poly kept past the last
        count = int((width / 2 - 0.2 - 0.095 - 0.355) / 0.71 + 1e-9) + 1
        slots = [sign * (0.355 + 0.71 * k) for k in range(count) for sign in (-1, 1)]
    xs = []
    for (start, stop), metal in zip(((xa + 0.08, x0), (x0 + length, xb - 0.08)), pads):
        for offset in slots:
            canvas.box("licon", start, yc + offset - 0.095, stop, yc + offset + 0.095)
        canvas.box("li", start - 0.08, y1, stop + 0.08, y2)
        if metal:
            for xc in spread(start, stop, CUT, MCON_P):
                for ycut in spread(y1 + 0.06, y2 - 0.06, CUT, MCON_P):
                    canvas.square("mcon", xc, ycut, CUT)
            canvas.box("met1", start - 0.05, y1 + 0.025, stop + 0.05, y2 - 0.025)
        xs.append((start + stop) / 2)
    return xs


def res_chain(canvas, x0, y0, length, count, pitch, width=0.35):
    """`count` straight res_high_po pieces stacked upwards from y0, joined head
    to head in li; an even piece runs left to right, an odd one back. Returns the
    two free pads as (x, y): the first piece's left head and the last one's exit."""
    half = RES_HEAD / 2 + 0.04          # li over a head's slot, 0.08 um past it
    for k in range(count):
        yc = y0 + k * pitch
        last, rightwards = k == count - 1, k % 2 == 0
        xl, xr = res_high_po(canvas, x0, yc, length, width,
                             pads=(k == 0 or (last and not rightwards), last and rightwards))
        exit_x = xr if rightwards else xl
        if k == 0:
            entry = (xl, yc)
        if not last:
            canvas.box("li", exit_x - half, yc, exit_x + half, yc + pitch)
    # one npc over the whole chain: the pieces' own would stand 0.02 um apart
    canvas.box("npc", x0 - RES_HEAD - 0.095, y0 - width / 2 - 0.095,
               x0 + length + RES_HEAD + 0.095, y0 + (count - 1) * pitch + width / 2 + 0.095)
    return entry, (exit_x, yc)


def mim(canvas, x0, y0, width, height):
    """cap_mim_m3_1 of width x height: met3 bottom plate, met4 top plate."""
    canvas.box("capm", x0, y0, x0 + width, y0 + height)
    canvas.box("met3", x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + height + 0.2)
    for xc in spread(x0 + 0.5, x0 + width - 0.5, 0.2, 4.0):
        for yc in spread(y0 + 0.5, y0 + height - 0.5, 0.2, 4.0):
            canvas.square("via3", xc, yc, 0.2)
    canvas.box("met4", x0 + 0.3, y0 + 0.3, x0 + width - 0.3, y0 + height - 0.3)


# -----------------------------------------------------------------------------
# Picture
# -----------------------------------------------------------------------------
def picture(gds, png):
    """Render the GDS to png; return False when the picture is unchanged."""
    from PIL import Image, ImageChops
    props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not gds.is_file():
        raise FileNotFoundError(f"missing {gds}: make layout writes it")
    if not props.is_file():
        raise FileNotFoundError(f"missing the kit's layer colours {props}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()

    # The tracked picture is rewritten only when its pixels change, so a rebuild
    # leaves the working tree clean.
    with tempfile.TemporaryDirectory() as scratch:
        fresh = Path(scratch) / png.name
        view.save_image(str(fresh), 1200, 600)
        if png.is_file():
            if fresh.read_bytes() == png.read_bytes():
                return False
            with Image.open(fresh) as new, Image.open(png) as old:
                if new.size == old.size and ImageChops.difference(
                        new.convert("RGB"), old.convert("RGB")).getbbox() is None:
                    return False
        png.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(fresh, png)
    return True


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def command_line(description, gds, png, draw, argv=None):
    """A layout script's command line. draw() returns (layout, top cell), or None
    after printing why it failed; --picture renders png from gds instead."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--picture", action="store_true",
                        help=f"render {png.name} from the GDS instead of drawing")
    args = parser.parse_args(argv)
    if args.picture:
        try:
            changed = picture(gds, png)
        except FileNotFoundError as error:
            print(f"picture failed: {error}", file=sys.stderr)
            return 1
        print(f"{'wrote' if changed else 'unchanged'} {png}")
        return 0

    drawn = draw()
    if drawn is None:
        return 1
    layout, top = drawn
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    box = top.dbbox()
    print(f"wrote {gds}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    return 0
