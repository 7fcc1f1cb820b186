#!/usr/bin/env python3
# =============================================================================
# basref_fb.py: layout of the feedback divider and both selectors
# =============================================================================
import math
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from primitives import (CUT, LEAD, RES_HEAD, TRACK, Canvas, Row, command_line, nm, res_high_po, spread,
                        via1, via2)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_fb  # noqa: E402

GDS = ROOT / "build" / "gds" / "basref_fb.gds"
PNG = ROOT / "doc" / "basref_fb.png"

# -----------------------------------------------------------------------------
# Pitches (um)
# -----------------------------------------------------------------------------
STACK_GAP = 0.21    # poly between stacked pieces
HEAD_GAP  = 0.30    # poly between facing heads
STEP      = 0.50    # met2 track pitch
LINE      = 0.40    # met3 line width
LINE_P    = 0.70    # met3 line pitch
GATE_W    = 0.36    # met3 gate track over a resistor row
GATE_P    = 0.66    # its pitch
X_RISE    = -0.80   # gate tracks step from met2 to met3, right of the lines
WIDE      = 0.30    # met2 beside a plane wider than 3 um (0.28)
SHIFT     = 1.20    # the upper subtree's pairs, so its gate leads miss the lower one's
L_SW      = gen_fb.L_SW


def snap(value):
    return math.floor(value / 0.005 + 0.5) * 0.005


# -----------------------------------------------------------------------------
# Shapes with their nets
# -----------------------------------------------------------------------------
class Net(Canvas):
    """A canvas that also keeps the routing shapes by net, so that a short between
    two nets is found before Magic's extraction."""

    SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3}

    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.wires = defaultdict(list)

    # Every edge on the 5 nm grid, and every square centred on it, so a via keeps
    # its size wherever its centre falls.
    def box(self, layer, x1, y1, x2, y2):
        super().box(layer, snap(x1), snap(y1), snap(x2), snap(y2))

    def square(self, layer, x, y, size):
        super().square(layer, snap(x), snap(y), size)

    def wire(self, layer, x1, y1, x2, y2, net):
        self.box(layer, x1, y1, x2, y2)
        self.wires[layer].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))

    def via1(self, x, y, net):
        via1(self, x, y)
        self.wires["met1"].append((x - 0.145, y - 0.16, x + 0.145, y + 0.16, net))

    def stack(self, x, y, net):
        """via1, a met2 pad and via2 at (x, y)."""
        via1(self, x, y)
        self.wire("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
        via2(self, x, y)

    def shorts(self):
        found = []
        for layer, boxes in self.wires.items():
            space = self.SPACE[layer] - 1e-6
            boxes = sorted(boxes)
            for i, (ax1, ay1, ax2, ay2, an) in enumerate(boxes):
                for bx1, by1, bx2, by2, bn in boxes[i + 1:]:
                    if bx1 > ax2 + space:
                        break
                    if an != bn and by1 < ay2 + space and ay1 < by2 + space:
                        found.append((layer, an, bn, round(bx1, 3), round(max(ay1, by1), 3)))
        return found


# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------
def implant_cover(c, x1, y1, x2, y2):
    """rpm, psdm and npc over a block of resistor poly (x1..y2): the pieces' own
    would stand closer than their spacing rules."""
    c.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    c.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    c.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


class ResRow:
    """Groups of stacked parallel pieces, one group a slot, heads joined in met1
    between neighbouring slots. slots[s] = (devices, reversed) or None; a group's
    pieces share their nodes, and `reversed` puts its second node on the left."""

    def __init__(self, c, dev, x0, y0, pitch, width, slots):
        self.c, self.x0, self.y0, self.pitch, self.width = c, x0, y0, pitch, width
        self.count = max(len(group) for group, _ in filter(None, slots))
        self.y1 = y0 + self.count * width + (self.count - 1) * STACK_GAP
        self.groups = []
        for s, slot in enumerate(slots):
            if slot is None:
                self.groups.append(None)
                continue
            names, flipped = slot
            nodes = dev[names[0]][0][:2]
            length = dev[names[0]][2]["l"]
            assert all(dev[n][0][:2] == nodes and dev[n][2]["l"] == length for n in names)
            xc = x0 + (s + 0.5) * pitch
            left, right = (nodes[1], nodes[0]) if flipped else (nodes[0], nodes[1])
            self.groups.append(dict(names=names, x1=snap(xc - length / 2), length=length,
                                    left=left, right=right))

    def yc(self, i):
        return self.y0 + self.width / 2 + i * (self.width + STACK_GAP)

    def draw(self):
        for g in filter(None, self.groups):
            for i, _ in enumerate(g["names"]):
                res_high_po(self.c, g["x1"], self.yc(i), g["length"], self.width)
        used = [g for g in self.groups if g]
        self.xa = used[0]["x1"] - RES_HEAD
        self.xb = used[-1]["x1"] + used[-1]["length"] + RES_HEAD
        implant_cover(self.c, self.xa, self.y0, self.xb, self.y1)
        return self

    def span(self, g):
        top = self.yc(len(g["names"]) - 1) + self.width / 2
        return self.y0 + 0.025, top - 0.025

    def junctions(self):
        """Met1 over every join and every free end: [(net, x1, x2)] left to right."""
        found = []
        previous = None
        for g in self.groups + [None]:
            if previous is None and g is None:
                pass
            elif previous is None:
                found.append((g["left"], g["x1"] - RES_HEAD, g["x1"], self.span(g)))
            elif g is None:
                end = previous["x1"] + previous["length"]
                found.append((previous["right"], end, end + RES_HEAD, self.span(previous)))
            else:
                assert previous["right"] == g["left"], (previous, g)
                low = min(self.span(previous)[0], self.span(g)[0])
                high = max(self.span(previous)[1], self.span(g)[1])
                found.append((g["left"], previous["x1"] + previous["length"], g["x1"], (low, high)))
            previous = g
        self.joins = {}
        for net, x1, x2, (y1, y2) in found:
            x1, x2 = x1 - 0.05, x2 + 0.05      # the pads reach 0.05 over the bodies
            self.c.wire("met1", x1, y1, x2, y2, net)
            self.joins[net] = ((x1 + x2) / 2, y1, y2, x1, x2)
        return self


# -----------------------------------------------------------------------------
# Selector trees
# -----------------------------------------------------------------------------
def pair_width():
    return 2 * (L_SW + 0.29) + 0.29


class Subtree:
    """Pairs of one selector tree placed in order (each between its children) on
    one row of slots; `place(u)` maps a leaf position u (0..31) to x."""

    def __init__(self, dev, prefix, first, place, levels):
        self.pairs = []
        for lev in range(levels):
            span = 2 << lev
            for o in range(32 >> (lev + 1)):
                o_global = (first >> (lev + 1)) + o
                u = o * span + span / 2 - 0.5
                even, odd = f"{prefix}{lev}_{2 * o_global}", f"{prefix}{lev}_{2 * o_global + 1}"
                self.pairs.append(dict(lev=lev, x=snap(place(u)), even=even, odd=odd,
                                       out=dev[even][0][2]))


def register(c, row):
    """The met1 of a drawn row's strips and gate heads, by net, for the short check."""
    for j, net in enumerate(row.strips):
        x = row.strip_x(j)
        y1, y2 = sorted((row.y(0), row.y(row.width)))
        c.wires["met1"].append((x - LEAD / 2, y1, x + LEAD / 2, y2, net))
    for i, net in enumerate(row.gates):
        x = row.gate_x(i)
        y1, y2 = sorted((row.y(row.width + 0.24), row.y(row.width + 0.53)))
        c.wires["met1"].append((x - LEAD / 2, y1, x + LEAD / 2, y2, net))
    return row


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------
LINES = (["vdd", "vss", "enb"] + [f"trim{i}" for i in range(6)] + [f"trimb{i}" for i in range(6)]
         + [f"taptrim{i}" for i in range(6)] + [f"taptrimb{i}" for i in range(6)] + ["vtap", "fb"])
PORTS = (["vdd", "vss", "top", "fb"] + [f"trim{i}" for i in range(6)] + ["vtap"]
         + [f"taptrim{i}" for i in range(6)] + ["enb"])


def tap_strip(c, x1, x2, yc, implant, net):
    """A tap strip in li along x, tied at its left end."""
    c.box("tap", x1, yc - 0.205, x2, yc + 0.205)
    c.wire("li", x1, yc - 0.205, x2, yc + 0.205, net)
    for xc in spread(x1 + 0.12, x2 - 0.12, CUT, 0.5):
        c.square("licon", xc, yc, CUT)
    c.box(implant, x1 - 0.125, yc - 0.33, x2 + 0.125, yc + 0.33)


def tie(c, x, y, net):
    """li to met3 at (x, y)."""
    c.square("mcon", x, y, CUT)
    c.wire("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    c.stack(x, y, net)


def track(c, x1, x2, y, net):
    c.wire("met2", min(x1, x2) - 0.3, y - TRACK / 2, max(x1, x2) + 0.3, y + TRACK / 2, net)


def lead(c, x, y_from, y_to, net, via=True):
    end = y_to + (0.16 if y_to > y_from else -0.16)
    c.wire("met1", x - LEAD / 2, min(y_from, end), x + LEAD / 2, max(y_from, end), net)
    if via:
        via1(c, x, y_to)


def build():
    d = gen_fb.design()
    dev = gen_fb.devices(d)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("basref_fb")
    c = Net(layout, top)
    drawn = set()

    l_seg = float(max(d["l_seg"]))
    l_fine = d["fine"]["l"]
    l_unit = max(max(e["lens"]) for e in d["ends"].values())
    pitch = snap(max(l_seg, l_fine) + 2 * RES_HEAD + HEAD_GAP)
    pitch_b = snap(l_fine + 2 * RES_HEAD + HEAD_GAP)
    pitch_u = snap(l_unit + 2 * RES_HEAD + HEAD_GAP)
    width = 32 * pitch

    # left lines, inverter column and right channel
    x_line = {net: -1.5 - LINE_P * (len(LINES) - 1 - i) for i, net in enumerate(LINES)}
    channel = ["vss", "top", "wt0", "wb0", "rb46", "t0", "f0", "t63", "f63"]
    x_chan = {net: width + 1.5 + LINE_P * i for i, net in enumerate(channel)}
    busy = []                     # y of every met2 track that reaches the lines
    y_rail = 0.6                  # vss rail under the lines
    y_low = y_rail + 1.2          # bottom of the other lines
    chan_y = defaultdict(list)    # y of every via2 on a channel line

    # -------------------------------------------------------------------------
    # Units: rows T B B U U B B T from the bottom, dummies at the row ends
    # -------------------------------------------------------------------------
    y = 2.0
    units_x0 = width - 25 * pitch_u
    w_u = gen_fb.W_END
    specs = [("XRT", 0, 23, "rl"), ("XRB", 69, 22, "lr"), ("XRB", 46, 23, "rl"), ("XRU", 0, 23, "rl"),
             ("XRU", 23, 23, "lr"), ("XRB", 23, 23, "lr"), ("XRB", 0, 23, "rl"), ("XRT", 23, 23, "lr")]
    unit_rows = []
    for r, (prefix, first, count, way) in enumerate(specs):
        names = [f"{prefix}{first + i}" for i in range(count)]
        slots = [None] * 25
        for i, name in enumerate(names):
            slots[(23 - i) if way == "rl" else (1 + i)] = ([name], way == "rl")
        dummy_l = dev[names[0]][2]["l"]
        yc = y + w_u / 2 + r * (w_u + STACK_GAP)
        row = ResRow(c, dev, units_x0, yc - w_u / 2, pitch_u, w_u, slots).draw()
        drawn.update(names)
        # dummies in the free slots, each shorted onto its inner neighbour's node
        for s in [s for s in range(25) if slots[s] is None]:
            x1 = snap(units_x0 + (s + 0.5) * pitch_u - dummy_l / 2)
            res_high_po(c, x1, yc, dummy_l, w_u)
            row.groups[s] = dict(names=["dummy"], x1=x1, length=dummy_l, left=None, right=None)
        inner = [s for s in range(25) if slots[s]]
        lo, hi = min(inner), max(inner)
        left_net, right_net = row.groups[lo]["left"], row.groups[hi]["right"]
        for s in range(25):
            g = row.groups[s]
            if g["names"] == ["dummy"]:
                g["left"] = g["right"] = left_net if s < lo else right_net
                c.wire("met1", g["x1"] - RES_HEAD, yc - w_u / 2 + 0.025, g["x1"] + g["length"] + RES_HEAD,
                       yc + w_u / 2 - 0.025, g["left"])
        implant_cover(c, units_x0 + 0.5 * pitch_u - dummy_l / 2 - RES_HEAD, yc - w_u / 2,
                      units_x0 + 24.5 * pitch_u + dummy_l / 2 + RES_HEAD, yc + w_u / 2)
        row.junctions()
        row.yc_row, row.left_net, row.right_net = yc, left_net, right_net
        unit_rows.append(row)
    units_top = unit_rows[-1].yc_row + w_u / 2
    implant_cover(c, units_x0, y, width, units_top)

    # joins between neighbouring rows at the left end
    for low, high in ((3, 4), (5, 6), (1, 2)):
        a, b = unit_rows[low], unit_rows[high]
        assert a.left_net == b.left_net
        _, _, _, x1, x2 = a.joins[a.left_net]
        c.wire("met1", x1, a.yc_row - w_u / 2 + 0.025, x2, b.yc_row + w_u / 2 - 0.025, a.left_net)

    # R_top's two rows meet over the others in met3, left of the rows
    a, b = unit_rows[0], unit_rows[7]
    x_hop = units_x0 - 1.5
    for row in (a, b):
        xj = row.joins[row.left_net][0]
        c.via1(xj, row.yc_row, row.left_net)
        track(c, x_hop, xj, row.yc_row, row.left_net)
        via2(c, x_hop, row.yc_row)
    c.wire("met3", x_hop - LINE / 2, a.yc_row - 0.3, x_hop + LINE / 2, b.yc_row + 0.3, a.left_net)

    # right ends to the channel
    for row in unit_rows:
        net = row.right_net
        xj = row.joins[net][0]
        c.via1(xj, row.yc_row, net)
        track(c, xj, x_chan[net], row.yc_row, net)
        chan_y[net].append(row.yc_row)

    # -------------------------------------------------------------------------
    # Ballast rows
    # -------------------------------------------------------------------------
    w_w = gen_fb.W_SEG
    y = units_top + 1.5
    e2_slots = [None] * 33
    for j in range(33, 40):
        e2_slots[j - 33] = ([f"XRWB{j}"], False)
    for j in range(17):
        e2_slots[15 + j] = ([f"XRWT{j}"], False)
    e2 = ResRow(c, dev, 0.0, y, pitch_b, w_w, e2_slots).draw().junctions()
    y = e2.y1 + 0.5                     # 0.28 between wide met1
    e1_slots = [([f"XRWB{j}"], True) for j in range(32, -1, -1)]
    e1 = ResRow(c, dev, 0.0, y, pitch_b, w_w, e1_slots).draw().junctions()
    drawn.update(f"XRWB{j}" for j in range(40))
    drawn.update(f"XRWT{j}" for j in range(17))
    implant_cover(c, 0.0, e2.y0, 33 * pitch_b, e1.y1)
    # E1's left end joins E2's
    _, _, _, x1, x2 = e1.joins["wb33"]
    c.wire("met1", x1, e2.y0 + 0.025, x2, e1.y1 - 0.025, "wb33")
    for net, row, dy in (("t63", e1, 2.0), ("wb0", e2, 1.2), ("wt0", e2, 2.4), ("f63", e2, 3.6)):
        xj = row.joins[net][0]
        yy = row.y0 + dy
        c.via1(xj, yy, net)
        track(c, xj, x_chan[net], yy, net)
        chan_y[net].append(yy)
    y = e1.y1 + 1.5

    # -------------------------------------------------------------------------
    # Ladders and their trees
    # -------------------------------------------------------------------------
    def ladder(y0, names, k, first_slot_of, flipped):
        slots = [None] * 32
        for item in names:
            s = first_slot_of(item)
            slots[s] = ([f"{item}_{m}" for m in range(k)], flipped)
            drawn.update(slots[s][0])
        return ResRow(c, dev, 0.0, y0, pitch, w_w, slots).draw().junctions()

    # main divider: row A (t0..t32, t0 on the right), then row B (t32..t63)
    seg = [f"XRS{k}" for k in range(63)]
    row_a = ladder(y, seg[:32], 2, lambda n: 31 - int(n[3:]), True)
    y_a_top = row_a.y1

    def tree_band(kind, y_low_top, prefix):
        tg = kind == "tg"
        model_n, model_p = "XSN" + prefix, "XSP" + prefix
        lower = Subtree(dev, model_p, 0, lambda u: (32 - u) * pitch, 5)
        upper = Subtree(dev, model_p, 32, lambda u: u * pitch + SHIFT, 5)
        w_p = dev[f"{model_p}0_0"][2]["w"]
        w_n = dev[f"{model_n}0_0"][2]["w"] if tg else None
        top_pair = dict(lev=5, x=snap(0.5 * pitch), even=f"{model_p}5_0", odd=f"{model_p}5_1",
                        out=dev[f"{model_p}5_0"][0][2])
        lower.pairs.append(top_pair)

        # vertical plan
        ys = {}
        if tg:
            ys["ptap_low"] = y_low_top + 0.9
            ys["n_low"] = ys["ptap_low"] + 0.205 + 0.35 + w_n + 0.55     # diffusion top, heads down
            ys["tr_low"] = [ys["n_low"] + 0.55 + STEP * i for i in range(8)]
            ys["p_low"] = ys["tr_low"][-1] + 0.55                      # diffusion bottom, heads up
            ys["gates_mid"] = [ys["p_low"] + w_p + 1.05 + STEP * i for i in range(12)]
            ys["ntap"] = ys["gates_mid"][-1] + 0.7
            ys["p_high"] = ys["ntap"] + 0.205 + 0.35 + w_p + 0.55       # diffusion top, heads down
            ys["tr_high"] = [ys["p_high"] + 0.55 + STEP * (5 - i) for i in range(6)]
            ys["n_high"] = ys["tr_high"][0] + 0.55                     # diffusion bottom, heads up
            ys["ptap_high"] = ys["n_high"] + w_n + 0.55 + 0.35 + 0.205
            y_high = ys["ptap_high"] + 0.205 + 0.7
            well = (ys["p_low"] - 0.4, ys["p_high"] + 0.5)
        else:
            ys["p_low"] = y_low_top + 0.8 + 0.55 + w_p                  # diffusion top, heads down
            ys["tr_low"] = [ys["p_low"] + 0.55 + STEP * i for i in range(8)]
            ys["ntap"] = ys["tr_low"][-1] + 0.7
            ys["tr_high"] = [ys["ntap"] + 0.205 + 0.5 + STEP * (5 - i) for i in range(6)]
            ys["p_high"] = ys["tr_high"][0] + 0.55                     # diffusion bottom, heads up
            y_high = ys["p_high"] + w_p + 0.55 + 0.8
            well = (y_low_top + 0.6, y_high - 0.6)
        return lower, upper, ys, y_high, well, w_p, w_n

    # A trim line high carries the supply's ripple, so over a row it runs in met3
    # above a met2 plane on vss, holed at its vias: met2 tracks over the joins
    # coupled 17-42 fF a line into the string.
    def shield(bundle, stacks, strap_low):
        y_strap = min(bundle) - 0.65 if strap_low else max(bundle) + 0.65
        y1 = min(bundle) - (0.8 if strap_low else 0.5)
        y2 = max(bundle) + (0.5 if strap_low else 0.8)
        x1 = X_RISE + 0.2 + WIDE
        x2 = max(x for x, _ in stacks) + 0.6
        hole = 0.2 + WIDE
        plane = db.Region(db.Box(nm(x1), nm(y1), nm(snap(x2)), nm(y2)))
        for x, y in stacks:
            plane -= db.Region(db.Box(nm(snap(x) - hole), nm(snap(y) - hole), nm(snap(x) + hole), nm(snap(y) + hole)))
        strap = db.Box(nm(snap(x2) - 0.5), nm(y_strap - 0.15), nm(x_chan["vss"] + 0.2), nm(y_strap + 0.15))
        plane = (plane.sized(-70).sized(70) + db.Region(strap)).merged()
        plane = plane.interacting(db.Region(strap))
        c.cell.shapes(c.index["met2"]).insert(plane)
        for part in plane.decompose_trapezoids_to_region().each():
            b = part.bbox()
            c.wires["met2"].append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000, "vss"))
        chan_y["vss"].append(y_strap)

    def draw_tree(kind, low_row, high_row, lower, upper, ys, well, w_p, w_n, prefix, gate_low_y,
                  gate_high_y):
        tg = kind == "tg"
        model_n, model_p = "XSN" + prefix, "XSP" + prefix
        gate_x = defaultdict(list)    # (group, side, net) -> [(x, y)] of gate heads
        edge = defaultdict(list)      # (side, track) -> [(x, net)] along the track

        def child_x(side, pair, net):
            """x where the child's net is found on the pair's input track."""
            if pair["lev"] == 0:
                row = low_row if side == "low" else high_row
                return row.joins[net][0]
            return out_x[net]

        out_x = {}
        rows_x = defaultdict(list)
        for side, sub in (("low", lower), ("high", upper)):
            for pair in sorted(sub.pairs, key=lambda p: p["lev"]):
                lev = pair["lev"]
                x_even = child_x(side, pair, dev[pair["even"]][0][0]) if lev < 5 else None
                x_odd = child_x(side, pair, dev[pair["odd"]][0][0]) if lev < 5 else None
                if lev == 5:
                    x_even, x_odd = pair["x"] + 1, pair["x"] - 1    # link on the left strip
                names = (pair["even"], pair["odd"]) if x_even < x_odd else (pair["odd"], pair["even"])
                strips = [dev[names[0]][0][0], dev[names[0]][0][2], dev[names[1]][0][0]]
                x0 = pair["x"] - pair_width() / 2
                p_down = side == "high" if tg else side == "low"
                p_y = ys["p_low"] if side == "low" else ys["p_high"]
                p_gates = [dev[n][0][1] for n in names]
                rp = register(c, Row(c, x0, p_y, L_SW, w_p, strips, p_gates, down=p_down).draw())
                drawn.update(names)
                rows_x[("p", side)].append(rp)
                if tg:
                    n_names = [model_n + n[len(model_p):] for n in names]
                    n_y = ys["n_low"] if side == "low" else ys["n_high"]
                    rn = register(c, Row(c, x0, n_y, L_SW, w_n, strips, [dev[n][0][1] for n in n_names],
                                         down=side == "low").draw())
                    drawn.update(n_names)
                    rows_x[("n", side)].append(rn)
                tracks = ys["tr_low"] if side == "low" else ys["tr_high"]
                # strips: inputs on track lev, the output on track lev + 1
                for j, net in enumerate(strips):
                    x = rp.strip_x(j)
                    t = (lev + 1) if j == 1 else lev
                    if lev == 5 and j == 0:
                        t = 6
                    if lev == 5 and j == 1:
                        t = 7
                    yt = tracks[t]
                    y_p = [l for l in rp.leads if l[1] == x and l[3] == "sd"][0][2]
                    if tg:
                        y_n = [l for l in rn.leads if l[1] == x and l[3] == "sd"][0][2]
                        c.wire("met1", x - LEAD / 2, min(y_p, y_n), x + LEAD / 2, max(y_p, y_n), net)
                        via1(c, x, yt)
                    else:
                        lead(c, x, y_p, yt, net)
                    if j == 1:
                        out_x[net] = x
                    else:
                        edge[(side, t)].append((x, net))
                        if 0 < lev < 5 or (lev == 5 and j == 2):
                            edge[(side, t)].append((out_x[net], net))
                # gates
                for row, group in ((rp, "p"), (rn, "n")) if tg else ((rp, "p"),):
                    for net, x, y_from, side_of_row in row.leads:
                        if side_of_row == "gate":
                            gate_x[(group, side, net)].append((x, y_from))
        # level 0 inputs come from the rows' joins
        for side, row in (("low", low_row), ("high", high_row)):
            for x, net in list(edge[(side, 0)]):
                edge[(side, 0)].append((row.joins[net][0], net))
                jy = row.joins[net]
                tracks = ys["tr_low"] if side == "low" else ys["tr_high"]
                if side == "low":
                    lead(c, row.joins[net][0], jy[2], tracks[0], net)
                else:
                    lead(c, row.joins[net][0], jy[1], tracks[0], net)
        # upper root to the top pair's left input: up its own track 5 to a link
        root = upper.pairs[-1]
        root_net = root["out"]
        x_link = out_x[root_net] + 1.4
        edge[("high", 5)].append((x_link, root_net))
        edge[("high", 5)].append((out_x[root_net], root_net))
        via1(c, x_link, ys["tr_high"][5])
        c.wire("met1", x_link - LEAD / 2, ys["tr_low"][6] - 0.16, x_link + LEAD / 2,
               ys["tr_high"][5] + 0.16, root_net)
        via1(c, x_link, ys["tr_low"][6])
        edge[("low", 6)].append((x_link, root_net))
        # lower root to the top pair on track 5
        low_root = [p for p in lower.pairs if p["lev"] == 4][0]
        edge[("low", 5)].append((out_x[low_root["out"]], low_root["out"]))
        # output to its line on the last track
        top_out = lower.pairs[-1]["out"]
        edge[("low", 7)].append((out_x[top_out], top_out))
        edge[("low", 7)].append((x_line[top_out], top_out))
        via2(c, x_line[top_out], ys["tr_low"][7])
        busy.append(ys["tr_low"][7])

        for (side, t), items in edge.items():
            tracks = ys["tr_low"] if side == "low" else ys["tr_high"]
            by_net = defaultdict(list)
            for x, net in items:
                by_net[net].append(x)
            for net, xs in by_net.items():
                track(c, min(xs), max(xs), tracks[t], net)

        # implants, wells and taps
        for (group, side), rows in rows_x.items():
            x1 = min(r.x0 for r in rows) - 0.125
            x2 = max(r.x1 for r in rows) + 0.125
            w = w_p if group == "p" else w_n
            yd = rows[0].y0
            y1, y2 = (yd - w, yd) if rows[0].down else (yd, yd + w)
            c.box("psdm" if group == "p" else "nsdm", x1, y1 - 0.125, x2, y2 + 0.125)
            if group == "p" and not tg:
                c.box("lvtn", x1 - 0.1, y1 - 0.9, x2 + 0.1, y2 + 0.9)
        c.box("nwell", x_line["vdd"] - 0.6, well[0], width + 0.5, well[1])
        tap_strip(c, x_line["vdd"] - 0.3, width, ys["ntap"], "nsdm", "vdd")
        tie(c, x_line["vdd"], ys["ntap"], "vdd")
        busy.append(ys["ntap"])
        if tg:
            for key in ("ptap_low", "ptap_high"):
                tap_strip(c, x_line["vss"] - 0.3, width, ys[key], "psdm", "vss")
                tie(c, x_line["vss"], ys[key], "vss")
                busy.append(ys[key])

        # gate tracks over the lower row, between the pfet rows and over the upper row
        if tg:
            bundles = {("n", "low"): gate_low_y, ("n", "high"): gate_high_y,
                       ("p", "low"): ys["gates_mid"], ("p", "high"): ys["gates_mid"]}
        else:
            bundles = {("p", "low"): gate_low_y, ("p", "high"): gate_high_y}
        leads_of = defaultdict(list)
        for (group, side, net), items in gate_x.items():
            leads_of[(id(bundles[(group, side)]), net)] += items
        for bundle in {id(ys_g): ys_g for ys_g in bundles.values()}.values():
            nets = sorted(net for key, net in leads_of if key == id(bundle))
            assert len(nets) <= len(bundle)
            over_row = bundle is gate_low_y or bundle is gate_high_y
            if over_row:
                # Nets with the most leads go nearest the band, because a lead's run
                # over the row still couples to the joins beside it.
                nets.sort(key=lambda net: (-len(leads_of[(id(bundle), net)]), net[-1], net))
            stacks = []
            for net, yt in zip(nets, bundle):
                items = leads_of[(id(bundle), net)]
                xs = [x for x, _ in items]
                if over_row:
                    for x, y_from in items:
                        lead(c, x, y_from, yt, net, via=False)
                        c.stack(x, yt, net)
                        stacks.append((x, yt))
                    c.wire("met2", x_line[net] - 0.3, yt - TRACK / 2, X_RISE + 0.2, yt + TRACK / 2, net)
                    via2(c, X_RISE, yt)
                    c.wire("met3", X_RISE - 0.2, yt - GATE_W / 2, max(xs) + 0.2, yt + GATE_W / 2, net)
                else:
                    for x, y_from in items:
                        lead(c, x, y_from, yt, net)
                    track(c, min(xs + [x_line[net]]), max(xs), yt, net)
                via2(c, x_line[net], yt)
                busy.append(yt)
            if over_row:
                shield(bundle, stacks, bundle is gate_low_y)

    # main band between A and B
    lower, upper, ys_main, y_b, well_main, w_p, w_n = tree_band("tg", y_a_top, "")
    row_b = ladder(y_b, seg[32:], 2, lambda n: int(n[3:]) - 32, False)
    gate_a = [y_a_top - 0.5 - GATE_P * i for i in range(12)]
    gate_b = [row_b.y0 + 0.5 + GATE_P * i for i in range(12)]
    draw_tree("tg", row_a, row_b, lower, upper, ys_main, well_main, w_p, w_n, "", gate_a, gate_b)

    # tap's fine section: row C (f0..f32, f0 on the right), then row D (f32..f63)
    y_c = row_b.y1 + 0.6                # 0.28 between wide met1
    fine = [f"XRF{j}" for j in range(1, 64)]
    row_c = ladder(y_c, fine[:32], 3, lambda n: 32 - int(n[3:]), False)
    implant_cover(c, max(row_b.xa, row_c.xa), row_b.y1 - 0.1, min(row_b.xb, row_c.xb), row_c.y0 + 0.1)
    lower_t, upper_t, ys_tap, y_d, well_tap, w_pt, _ = tree_band("p", row_c.y1, "T")
    row_d = ladder(y_d, fine[32:], 3, lambda n: int(n[3:]) - 33, True)
    gate_c = [row_c.y1 - 0.5 - GATE_P * i for i in range(12)]
    gate_d = [row_d.y0 + 0.5 + GATE_P * i for i in range(12)]
    draw_tree("p", row_c, row_d, lower_t, upper_t, ys_tap, well_tap, w_pt, None, "T", gate_c, gate_d)

    # joins of the two rows of each ladder at the left end, ends to the channel
    for low, high, net in ((row_a, row_b, "t32"), (row_c, row_d, "f32")):
        x = low.joins[net][0]
        c.wire("met1", x - LEAD / 2, low.joins[net][2], x + LEAD / 2, high.joins[net][1], net)
    for row, net, yy in ((row_a, "t0", row_a.y0 + 2.0), (row_b, "t63", row_b.y1 - 2.0),
                         (row_c, "f0", row_c.y0 + 2.0), (row_d, "f63", row_d.y1 - 2.0)):
        xj = row.joins[net][0]
        c.via1(xj, yy, net)
        track(c, xj, x_chan[net], yy, net)
        chan_y[net].append(yy)
    y_top = row_d.y1 + 1.0

    # -------------------------------------------------------------------------
    # Inverters and the pull-down, in a column left of the lines
    # -------------------------------------------------------------------------
    x_pt = x_line[LINES[0]] - 1.2 - 0.41
    x_n = x_pt - 1.98
    x_p = x_n - 1.68
    x_nt = x_p - 0.81
    cells = ([(f"XMIP{k}", f"XMIN{k}") for k in range(6)] + [(f"XMIPT{k}", f"XMINT{k}") for k in range(6)]
             + [(None, "XSVT")])
    clear = sorted(busy)
    ok = lambda yy: all(abs(yy - b) > 0.65 for b in clear)
    # The column starts at the bottom, because the wider met3 gate bundles leave
    # it too few free heights beside the trees.
    yb = y_low + 3.0
    placed_cells = []
    for p_name, n_name in cells:
        while not (ok(yb + 2.9) and ok(yb - 0.4) and (placed_cells or (ok(yb - 1.2) and ok(yb - 1.8)))):
            yb += 0.1
        placed_cells.append((p_name, n_name, yb))
        yb += 4.0
    y_col = (placed_cells[0][2] - 2.1, placed_cells[-1][2] + 3.5)
    for p_name, n_name, yb in placed_cells:
        n_nodes, _, n_size = dev[n_name][:3]
        out, gate = n_nodes[0], n_nodes[1]
        rn = register(c, Row(c, x_n, yb, n_size["l"], n_size["w"], [out, "vss"], [gate]).draw())
        drawn.add(n_name)
        c.box("nsdm", x_n - 0.125, yb - 0.125, rn.x1 + 0.125, yb + n_size["w"] + 0.125)
        c.wire("li", rn.strip_x(1), yb + 0.1, x_pt + 0.2, yb + min(0.3, n_size["w"] - 0.1), "vss")
        gx = rn.gate_x(0)
        gy = yb + n_size["w"] + 0.3 + CUT + 0.06
        y_in, y_out = yb + 2.9, yb - 0.4
        ox = rn.strip_x(0)
        oy = [l for l in rn.leads if l[3] == "sd" and l[1] == ox][0][2]
        c.wire("met1", ox - LEAD / 2, y_out - 0.145, ox + LEAD / 2, oy, out)
        c.wire("met1", gx - LEAD / 2, gy - 0.1, gx + LEAD / 2, y_in + 0.145, gate)
        x_left_in, x_left_out = gx, ox
        if p_name:
            p_nodes, _, p_size = dev[p_name][:3]
            rp = register(c, Row(c, x_p, yb, p_size["l"], p_size["w"], ["vdd", out], [gate]).draw())
            drawn.add(p_name)
            c.box("psdm", x_p - 0.125, yb - 0.125, rp.x1 + 0.125, yb + p_size["w"] + 0.125)
            c.wire("li", x_nt + 0.2, yb + 0.1, rp.strip_x(0), yb + 0.5, "vdd")
            pgx = rp.gate_x(0)
            pgy = yb + p_size["w"] + 0.3 + CUT + 0.06
            c.wire("met1", pgx - LEAD / 2, pgy - 0.1, pgx + LEAD / 2, y_in + 0.145, gate)
            pox = rp.strip_x(1)
            poy = [l for l in rp.leads if l[3] == "sd" and l[1] == pox][0][2]
            c.wire("met1", pox - LEAD / 2, y_out - 0.145, pox + LEAD / 2, poy, out)
            x_left_in, x_left_out = pgx, pox
        for net, yy, x_from in ((gate, y_in, x_left_in), (out, y_out, x_left_out)):
            c.wire("met1", x_from - LEAD / 2, yy - 0.145, x_line[net] + 0.2, yy + 0.145, net)
            c.stack(x_line[net], yy, net)
    # column taps, tied below the first cell
    y_tie = placed_cells[0][2] - 1.2
    c.box("tap", x_nt, y_col[0], x_nt + 0.41, y_col[1])
    c.box("tap", x_pt, y_col[0], x_pt + 0.41, y_col[1])
    for x, net, implant in ((x_nt, "vdd", "nsdm"), (x_pt, "vss", "psdm")):
        c.wire("li", x, y_col[0], x + 0.41, y_col[1], net)
        for yc in spread(y_col[0] + 0.12, y_col[1] - 0.12, CUT, 0.5):
            c.square("licon", x + 0.205, yc, CUT)
        c.box(implant, x - 0.125, y_col[0] - 0.125, x + 0.535, y_col[1] + 0.125)
    for x, net, yy in ((x_nt, "vdd", y_tie), (x_pt, "vss", y_tie - 0.6)):
        c.square("mcon", x + 0.205, yy, CUT)
        c.wire("met1", x + 0.205 - 0.2, yy - 0.145, x_line[net] + 0.2, yy + 0.145, net)
        c.stack(x_line[net], yy, net)
    c.box("nwell", x_nt - 0.4, y_col[0] - 0.4, x_p + 0.93 + 0.3, y_col[1] + 0.4)

    # -------------------------------------------------------------------------
    # Lines, channel, supply rail and pins
    # -------------------------------------------------------------------------
    for net in LINES:
        low = y_rail - 0.4 if net == "vss" else y_low
        c.wire("met3", x_line[net] - LINE / 2, low, x_line[net] + LINE / 2, y_top, net)
    for net in channel:
        yy = chan_y[net]
        for v in yy:
            via2(c, x_chan[net], v)
        low = y_rail - 0.4 if net == "vss" else min(yy) - 0.3
        c.wire("met3", x_chan[net] - LINE / 2, low, x_chan[net] + LINE / 2, max(yy) + 0.3, net)
    c.wire("met3", x_line["vss"] - LINE / 2, y_rail - 0.4, x_chan["vss"] + LINE / 2, y_rail + 0.4, "vss")
    for net in PORTS:
        x = x_chan["top"] if net == "top" else x_line[net]
        yy = min(chan_y["top"]) if net == "top" else y_low + 0.6
        c.label(net, x, yy, LINE - 0.1, 0.6)

    missing = set(dev) - drawn
    assert not missing, sorted(missing)[:10]
    return layout, top, c


def checked():
    """The drawing, unless the script's own check finds a short between nets."""
    layout, top, canvas = build()
    shorts = canvas.shorts()
    for short in shorts[:20]:
        print("short:", short, file=sys.stderr)
    return None if shorts else (layout, top)


def main(argv=None):
    return command_line("draw basref's feedback divider", GDS, PNG, checked, argv)

if __name__ == "__main__":
    sys.exit(main())
