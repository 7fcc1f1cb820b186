#!/usr/bin/env python3
# =============================================================================
# basref_bias.py: layout of the basref bias block
# =============================================================================
import sys
from pathlib import Path

import klayout.db as db

from primitives import (BUS, BUS_P, CUT, ENDCAP, HEAD_Y, RING, RING_GAP, SD, TRACK, Band, Canvas,
                        Row, command_line, res_chain, spread, via1, via2)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "basref_bias.gds"
PNG = ROOT / "doc" / "basref_bias.png"
PORTS = ["vdd", "vss", "vbg", "en", "enb", "rdy", "nbias", "pbias", "ncas", "pcas"]
TRACK_STEP = 0.6
GAP = 0.8             # between islands of one line
LVT_GAP = 1.5         # between an lvt group and other pfets

# R1: two straight pieces of the former single 180 um piece's resistance at tt
R1_WIDTH, R1_LENGTH, R1_PIECES = 0.69, 89.445, 2
MONITOR_LENGTH, MONITOR_PIECES, MONITOR_TAP = 135.0, 12, 7


# -----------------------------------------------------------------------------
# Islands: rows whose fingers name their devices
# -----------------------------------------------------------------------------
class Island(Row):
    """A Row whose fingers carry device names (None for a dummy). Strips whose net
    starts with "_" join series fingers only and get no lead."""

    def __init__(self, canvas, x0, y0, length, width, strips, gates, devices, down=False):
        super().__init__(canvas, x0, y0, length, width, strips, gates, down)
        assert len(devices) == len(gates)
        self.devices = devices

    def draw(self):
        super().draw()
        self.leads = [lead for lead in self.leads if not lead[0].startswith("_")]
        return self

    def junctions(self):
        """Drawn drain and source areas and perimeters of each device: a strip
        between two fingers of one device is wholly its own, a strip shared with
        another device or a dummy counts half."""
        out = {}
        for j, net in enumerate(self.strips):
            near = [i for i in (j - 1, j) if 0 <= i < len(self.gates)]
            for i in near:
                name = self.devices[i]
                if name is None:
                    continue
                share = 1.0 / len(near)
                entry = out.setdefault(name, {"fingers": set(), "strips": []})
                entry["fingers"].add(i)
                entry["strips"].append((net, share))
        return {name: (len(e["fingers"]), e["strips"], self.width) for name, e in out.items()}


def device_junctions(islands, drains):
    """ad, as, pd, ps of every device over its islands; drains: device -> drain net."""
    total = {}
    for island in islands:
        for name, (fingers, strips, width) in island.junctions().items():
            row = total.setdefault(name, dict(w=0.0, ad=0.0, as_=0.0, pd=0.0, ps=0.0, fingers=0))
            row["w"] += fingers * width
            row["fingers"] += fingers
            for net, share in strips:
                area, perimeter = share * SD * width, share * 2 * (SD + width)
                if net == drains[name]:
                    row["ad"] += area
                    row["pd"] += perimeter
                else:
                    row["as_"] += area
                    row["ps"] += perimeter
    return total


class DummyRow(Row):
    """Dummy poly fingers over field, at the units' pitch, their heads tied in li to
    the tap ring beside them, with no met1, so leads of the rows beyond may cross in
    met1. They hold the poly pattern at the array's edges. With no diffusion under
    them they are no devices, which would only cost simulation time."""

    def draw(self):
        w = self.width
        head = w + HEAD_Y
        top = head + CUT + 0.08 + RING_GAP + 0.1
        for i in range(len(self.gates)):
            x = self.gate_x(i)
            self.box("poly", x - self.length / 2, -ENDCAP, x + self.length / 2, head + CUT + 0.08)
            self.box("licon", x - CUT / 2, head, x + CUT / 2, head + CUT)
        first, last = self.gate_x(0), self.gate_x(len(self.gates) - 1)
        self.box("npc", first - 0.185, head - 0.1, last + 0.185, head + CUT + 0.1)
        # one li bar over the heads, joined to the ring
        self.box("li", self.x0, head - 0.08, self.x1, top)
        self.leads = []
        return self


def substrate_tap(canvas, inner, yc):
    """A p-tap strip at yc from one side of a ring to the other, cut out of the
    devices' nsdm."""
    x1, _, x2, _ = inner
    y1, y2 = yc - RING / 2, yc + RING / 2
    canvas.box("tap", x1, y1, x2, y2)
    canvas.box("li", x1, y1, x2, y2)
    for xc in spread(x1 + 0.12, x2 - 0.12, CUT, 0.5):
        canvas.square("licon", xc, yc, CUT)
    cut = db.Region(db.Box(*(int(round(v * 1000)) for v in (x1, y1 - 0.125, x2, y2 + 0.125))))
    nsdm = canvas.cell.shapes(canvas.index["nsdm"])
    kept = db.Region(nsdm) - cut
    nsdm.clear()
    nsdm.insert(kept)
    canvas.box("psdm", x1, y1 - 0.125, x2, y2 + 0.125)


def place(canvas, x, y, specs, down=False):
    """Islands left to right from x; spec = (length, width, strips, gates, devices,
    gap before)."""
    islands = []
    for length, width, strips, gates, devices, gap in specs:
        x += gap
        island = Island(canvas, x, y, length, width, strips, gates, devices, down)
        islands.append(island)
        x = island.x1
    return islands


def unit(s, d, name):
    """One array unit: 8 fingers of W 5 between two dummies (40 um in all)."""
    strips = [s, s] + [d, s] * 4 + [s]
    gates = ["dummy"] + ["ng"] * 8 + ["dummy"]
    return strips, gates, [None] + [name] * 8 + [None]


def channel(lower, upper, y_first):
    """Track centres of a channel between two lines, as (lower line's, upper line's):
    every track of the lower line lies below every track of the upper one, so their
    leads at one x never overlap. A net of both lines has a track on each side, and
    the two join at its bus."""
    below = {net: y_first + i * TRACK_STEP for i, net in enumerate(lower)}
    above = {net: y_first + (len(lower) + i) * TRACK_STEP for i, net in enumerate(upper)}
    return below, above


def lead_nets(islands, side):
    nets = []
    for island in islands:
        for index, net in enumerate(island.strips if side == "sd" else island.gates):
            if net == "dummy" or net.startswith("_") or net in nets:
                continue
            nets.append(net)
    return nets


def head_depth(width):
    return width + HEAD_Y + CUT + 0.08


# -----------------------------------------------------------------------------
# Devices of each line
# -----------------------------------------------------------------------------
def nmos_lines():
    """Specs of lines A, B, C: the array's units first, then the other nfets."""
    units = {
        "A": [unit("ns", "nx2", "XM2")] * 3,
        "B": [unit("ns", "nx2", "XM2"), unit("vss", "ng", "XM1"), unit("ns", "nx2", "XM2")],
        "C": [unit("ns", "nx2", "XM2")] * 3,
    }
    extra = {
        # cascodes, start-up detector, pcas replica's sink
        "A": [(1, 5, ["ng", "ncb", "ng", "ncb", "ng"], ["ncb"] * 4, ["XMC1"] * 4),
              (1, 5, ["nx2", "pg", "nx2", "pg", "nx2"], ["ncb"] * 4, ["XMC2"] * 4),
              (2, 4, ["vss", "su", "vss"], ["ng"] * 2, ["XMS2"] * 2),
              (10, 2, ["vss", "pcas"], ["nbias"], ["XM8"])],
        # nbias diode and pbias sink, ncas replica
        "B": [(10, 2, ["pbias", "vss", "nbias"], ["nbias"] * 2, ["XM6", "XMNB"]),
              (1, 2, ["ncas", "nxc"], ["ncas"], ["XMNC"]),
              (9, 0.42, ["nxc", "vss"], ["ncas"], ["XMNT"])],
        # injector, inverter, power-down switches, monitor mirror, NOR
        "C": [(1, 1, ["pg", "vss"], ["su"], ["XMS3"]),
              (0.35, 1, ["enb", "vss"], ["en"], ["XMEN"]),
              (1, 0.42, ["ng", "vss", "nbias"], ["enb"] * 2, ["XSNG", "XSNB"]),
              (1, 0.42, ["ncas", "vss", "su"], ["enb"] * 2, ["XSNC", "XSSU"]),
              (1, 0.42, ["w", "vss"], ["enb"], ["XSW"]),
              (4, 2, ["ca", "vss", "w", "vss"], ["ca"] * 3, ["XCM1", "XCM2", "XCM2"]),
              (0.35, 1, ["vss", "rdy", "vss", "rdy"], ["enb", "su", "w"], ["XNN1", "XNN2", "XNN3"])],
    }
    return units, extra


def pmos_line():
    """Specs of the pfet line: the lvt group (mirror, pcas replica) first."""
    lvt = [(8, 4, ["vdd", "pg"], ["pg"], ["XM3"]),
           (8, 4, ["vdd", "ncb"], ["pg"], ["XM4"]),
           (8, 4, ["vdd", "nbias"], ["pg"], ["XM5"]),
           (8, 4, ["vdd", "ncas"], ["pg"], ["XM7"]),
           (1, 4, ["pxc", "pcas", "pxc"], ["pcas"] * 2, ["XMPC"] * 2),
           (4, 0.42, ["vdd", "pxc"], ["pcas"], ["XMPT"])]
    other = [(4, 4, ["ct", "vdd", "pbias"], ["pbias"] * 2, ["XCT", "XMPB"]),
             (10, 0.42, ["su", "_sm", "sx"], ["ncas"] * 2, ["XMS1", "XMS5"]),
             (0.5, 0.42, ["sx", "vdd"], ["enb"], ["XMS4"]),
             (1, 0.42, ["pg", "vdd", "pbias"], ["en"] * 2, ["XSPG", "XSPB"]),
             (1, 0.42, ["pcas", "vdd"], ["en"], ["XSPC"]),
             (0.35, 2, ["vdd", "enb"], ["en"], ["XMEP"]),
             (0.5, 1, ["vdd", "dt"], ["enb"], ["XSDV"]),
             (10, 0.42, ["w", "_cw", "vdd"], ["enb"] * 2, ["XCW1", "XCW2"]),
             (0.35, 2, ["vdd", "_n1", "_n2", "rdy"], ["enb", "su", "w"], ["XNP1", "XNP2", "XNP3"])]
    return lvt, other


PAIR = [(1, 4, ["ca", "ct", "w"], ["vbg", "dv"], ["XC1", "XC2"])]

DRAINS = {
    "XM1": "ng", "XM2": "nx2", "XMC1": "ncb", "XMC2": "pg", "XM3": "pg", "XM4": "ncb", "XM5": "nbias",
    "XMNB": "nbias", "XM6": "pbias", "XMPB": "pbias", "XM7": "ncas", "XMNC": "ncas", "XMNT": "nxc",
    "XM8": "pcas", "XMPC": "pcas", "XMPT": "pxc", "XMS1": "su", "XMS5": "_sm", "XMS4": "sx",
    "XMS2": "su", "XMS3": "pg", "XMEP": "enb", "XMEN": "enb", "XSPG": "pg", "XSNG": "ng",
    "XSNB": "nbias", "XSNC": "ncas", "XSPB": "pbias", "XSPC": "pcas", "XSSU": "su", "XSDV": "dt",
    "XCT": "ct", "XC1": "ca", "XC2": "w", "XCM1": "ca", "XCM2": "w", "XCW1": "w", "XCW2": "_cw",
    "XSW": "w", "XNP1": "_n1", "XNP2": "_n2", "XNP3": "rdy", "XNN1": "rdy", "XNN2": "rdy",
    "XNN3": "rdy",
}


def specs_of(entries, first_gap=0.0):
    out = []
    for k, (length, width, strips, gates, devices) in enumerate(entries):
        out.append((length, width, strips, gates, devices, first_gap if k == 0 else GAP))
    return out


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("basref_bias")
    c = Canvas(layout, top)
    edge = RING + RING_GAP
    clear = 0.8
    units, extra = nmos_lines()
    unit_w = 5.0

    # resistors at the bottom: the monitor's string, then R1 above it
    mon_x, mon_y, mon_pitch = 2.2, 0.6, 0.56
    (dt_x, dt_y), (vssm_x, vssm_y) = res_chain(c, mon_x, mon_y, MONITOR_LENGTH, MONITOR_PIECES,
                                              mon_pitch)
    # dv: the joint after the seventh piece, at the right heads
    dv_y = mon_y + (MONITOR_TAP - 1) * mon_pitch
    head_l, head_r = mon_x + MONITOR_LENGTH, mon_x + MONITOR_LENGTH + 2.0
    for xc in spread(head_l, head_r, CUT, 0.36):
        c.square("mcon", xc, dv_y, CUT)
    c.box("met1", head_l - 0.05, dv_y - 0.15, head_r + 0.05, dv_y + 0.15)
    dv_x = (head_l + head_r) / 2
    r1_pitch = R1_WIDTH + 0.21
    mon_top = mon_y + (MONITOR_PIECES - 1) * mon_pitch + 0.35 / 2
    r1_y = mon_top + 0.21 + R1_WIDTH / 2
    (ns_x, ns_y), (vssr_x, vssr_y) = res_chain(c, mon_x, r1_y, R1_LENGTH, R1_PIECES, r1_pitch,
                                              width=R1_WIDTH)
    # one implant, npc and rpm over both strings where they meet: the strings'
    # own would stand closer than their spacing rules allow
    x_a, x_b = mon_x - 2.08, mon_x + R1_LENGTH + 2.08
    for layer, margin in (("psdm", 0.11), ("npc", 0.095), ("rpm", 0.2)):
        c.box(layer, x_a - margin, mon_top - 0.35 - margin, x_b + margin, r1_y + margin)
    resistor_pads = [("dt", dt_x, dt_y), ("vss", vssm_x, vssm_y), ("dv", dv_x, dv_y),
                     ("ns", ns_x, ns_y), ("vss", vssr_x, vssr_y)]
    resistor_top = r1_y + (R1_PIECES - 1) * r1_pitch + R1_WIDTH / 2

    # ---- nfet band: dummy row, lines A (down), B (up), C (down), dummy row
    x_left = 1.0 + edge
    line_specs = {}
    for name in "ABC":
        specs = [(2, unit_w, *u, 0.0 if k == 0 else GAP) for k, u in enumerate(units[name])]
        specs += specs_of(extra[name], first_gap=1.5)
        line_specs[name] = specs

    # channel 0 under the ring: line A's gates
    a_gates_probe = place(Canvas(db.Layout(), db.Layout().create_cell("x")), 0, 0,
                          line_specs["A"], down=True)
    ch0_nets = lead_nets(a_gates_probe, "gate")
    ch0, _ = channel(ch0_nets, [], resistor_top + 1.5)
    ring_bottom = max(ch0.values()) + clear
    dummy_w = 1.0
    # D0 (down): its heads face the ring
    d0_top = ring_bottom + edge + head_depth(dummy_w)
    # line A (down): its heads face D0
    a_top = d0_top + 0.6 + head_depth(unit_w)
    probe = lambda name, down: place(Canvas(db.Layout(), db.Layout().create_cell("x")), 0, 0,
                                     line_specs[name], down=down)
    a_sd, b_sd = lead_nets(probe("A", True), "sd"), lead_nets(probe("B", False), "sd")
    b_gates, c_gates = lead_nets(probe("B", False), "gate"), lead_nets(probe("C", True), "gate")
    ch1a, ch1b = channel(a_sd, b_sd, a_top + clear)
    b_bottom = max(ch1b.values()) + clear
    ch2b, ch2c = channel(b_gates, c_gates, b_bottom + head_depth(unit_w) + clear)
    c_top = max(ch2c.values()) + clear + head_depth(unit_w)
    # the three array lines at one pitch, so XM2's centroid is XM1's
    pitch_ab = (b_bottom + unit_w / 2) - (a_top - unit_w / 2)
    pitch_bc = (c_top - unit_w / 2) - (b_bottom + unit_w / 2)
    moved = lambda tracks, dy: {n: y + dy for n, y in tracks.items()}
    if pitch_bc < pitch_ab:
        shift = pitch_ab - pitch_bc
        ch2b, ch2c = moved(ch2b, shift / 2), moved(ch2c, shift / 2)
        c_top += shift
    elif pitch_ab < pitch_bc:
        shift = pitch_bc - pitch_ab
        ch1a, ch1b = moved(ch1a, shift / 2), moved(ch1b, shift / 2)
        b_bottom += shift
        ch2b, ch2c = moved(ch2b, shift), moved(ch2c, shift)
        c_top += shift
    line_a = place(c, x_left, a_top, line_specs["A"], down=True)
    line_b = place(c, x_left, b_bottom, line_specs["B"])
    line_c = place(c, x_left, c_top, line_specs["C"], down=True)
    d0 = [DummyRow(c, u.x0, d0_top, 2, dummy_w, u.strips, u.gates, down=True) for u in line_a[:3]]
    d4 = [DummyRow(c, u.x0, c_top + 0.6 + 0.0, 2, dummy_w, u.strips, u.gates)
          for u in line_c[:3]]
    for island in line_a:
        island.sd_tracks, island.gate_tracks = ch1a, ch0
    for island in line_b:
        island.sd_tracks, island.gate_tracks = ch1b, ch2b
    for island in line_c:
        island.gate_tracks = ch2c
    for row in d0 + d4:
        row.sd_tracks, row.gate_tracks = {}, {}
    n_band = Band(c, d0 + d4 + line_a + line_b + line_c, "psdm", "vss")
    n_band.draw()
    nx1, ny1, nx2, ny2 = n_band.outer
    # substrate tap across the gate channel between lines B and C: line B lies
    # farther than 15 um from the ring (latch-up rule LU.2)
    tap_y = (b_bottom + head_depth(unit_w) + c_top - head_depth(unit_w)) / 2
    substrate_tap(c, n_band.inner, tap_y)

    # ---- pfet line (up) and the monitor's pair in its own well, right of it
    lvt_entries, other_entries = pmos_line()
    c_sd = lead_nets(line_c, "sd")
    p_specs = specs_of(lvt_entries) + specs_of(other_entries, first_gap=LVT_GAP)
    p_probe = place(Canvas(db.Layout(), db.Layout().create_cell("x")), 0, 0, p_specs)
    pair_probe = place(Canvas(db.Layout(), db.Layout().create_cell("x")), 0, 0, specs_of(PAIR))
    p_sd = lead_nets(p_probe + pair_probe, "sd")
    ch3c, ch3p = channel(c_sd, p_sd, ny2 + clear)
    for island in line_c:
        island.sd_tracks = ch3c
    p_bottom = max(ch3p.values()) + clear + 0.18 + edge + ENDCAP
    p_line = place(c, x_left + 2.0, p_bottom, p_specs)
    lvt_group = p_line[:len(lvt_entries)]
    p_band = Band(c, p_line, "nsdm", "vdd", well=True).draw(lvt=[lvt_group])
    pair_x = p_band.outer[2] + 0.18 + 2.5 + 0.18 + edge
    pair = place(c, pair_x, p_bottom, specs_of(PAIR))
    pair_band = Band(c, pair, "nsdm", "ct", well=True).draw(lvt=[pair])
    ch4, _ = channel(lead_nets(p_line + pair, "gate"), [],
                     max(p_band.outer[3], pair_band.outer[3]) + clear + 0.18)
    for island in p_line + pair:
        island.sd_tracks, island.gate_tracks = ch3p, ch4

    # ---- buses: nets on more than one track, the resistors' nets and the ports
    channels = [ch0, ch1a, ch1b, ch2b, ch2c, ch3c, ch3p, ch4]
    count = {}
    for tracks in channels:
        for net in tracks:
            count[net] = count.get(net, 0) + 1
    for net, _, _ in resistor_pads:
        count[net] = count.get(net, 0) + 2
    buses = [n for n in PORTS] + sorted(n for n, k in count.items() if k > 1 and n not in PORTS)
    # the buses run in met3 over the resistors' right ends
    right_edge = max(nx2, p_band.outer[2], pair_band.outer[2])
    x = right_edge + 2.0
    bus_x = {}
    for net in buses:
        bus_x[net] = x + BUS / 2
        x += BUS_P
    bus_right = {net: bus_x[net] + BUS / 2 for net in buses}
    lead_right = {}
    for island in line_a + line_b + line_c + p_line + pair:
        for net, lx, _, _ in island.leads:
            lead_right[net] = max(lead_right.get(net, lx), lx)
    right = lambda net: bus_right.get(net, lead_right.get(net, 0.0) + 0.3)

    n_band.tracks = {}
    n_ties = (nx1 + RING / 2, nx2 - RING / 2)
    n_band.route(right, ties=n_ties)
    for x_tie in n_ties:
        n_band.tie_lead(x_tie)
    p_ties = (p_band.outer[0] + RING / 2, p_band.outer[2] - RING / 2)
    p_band.route(right, ties=p_ties)
    for x_tie in p_ties:
        p_band.tie_lead(x_tie)
    pair_tie = (pair_band.outer[0] + RING / 2,)
    pair_band.route(right, ties=pair_tie)
    pair_band.tie_lead(pair_tie[0])

    # resistor pads to their buses
    for net, px, py in resistor_pads:
        via1(c, px, py)
        c.box("met2", min(px - 0.3, bus_x[net] - BUS / 2), py - TRACK / 2,
              max(px + 0.3, bus_right[net]), py + TRACK / 2)

    # buses and their vias
    track_sets = channels + [{net: py} for net, _, py in resistor_pads]
    y_low = min(min(t.values()) for t in track_sets) - 0.6 - 0.8
    y_high = max(max(t.values()) for t in track_sets) + 0.6
    for net in buses:
        c.box("met3", bus_x[net] - BUS / 2, y_low, bus_right[net], y_high)
        for tracks in track_sets:
            if net in tracks:
                via2(c, bus_x[net], tracks[net])
    for net in PORTS:
        c.label(net, bus_x[net], y_low + 0.5, BUS - 0.1, 0.8)

    islands = line_a + line_b + line_c + p_line + pair
    return layout, top, islands


def main(argv=None):
    return command_line("draw the basref bias block", GDS, PNG, lambda: build()[:2], argv)

if __name__ == "__main__":
    sys.exit(main())
