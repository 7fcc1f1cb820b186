#!/usr/bin/env python3
# =============================================================================
# basref_core.py: layout of the basref core
# =============================================================================
import sys
from pathlib import Path

import klayout.db as db

from primitives import (BUS, BUS_P, CUT, ENDCAP, HEAD_Y, RING, RING_GAP, TRACK, Band, Canvas, Row,
                        command_line, mim, res_chain, res_high_po, via1, via2)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "basref_core.gds"
PNG = ROOT / "doc" / "basref_core.png"
WIDE = {"vdd", "vss", "vout"}      # nets on double-width tracks and buses


# -----------------------------------------------------------------------------
# Feeds of the buses and the capacitors' plates
# -----------------------------------------------------------------------------
def top_plate_feed(canvas, x, y, plate_x):
    """met2 at (x, y) up to met4 on a met3 island, and in met4 onto the top plate
    whose left edge is plate_x."""
    via2(canvas, x, y)
    canvas.box("met3", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    canvas.square("via3", x, y, 0.2)
    canvas.box("met4", x - 0.4, y - 0.4, plate_x + 1.0, y + 0.4)


def bus_feed(canvas, bus_x, net, x, y):
    """A met2 track at y from x to the net's bus, on either side of it, and its via2."""
    canvas.box("met2", min(x, bus_x[net]) - 0.3, y - TRACK / 2, max(x, bus_x[net]) + 0.3, y + TRACK / 2)
    via2(canvas, bus_x[net], y)


def plates_fed(canvas, bus_x, plate_x, island, top, bottom):
    """A MIM's plates fed in met2 from the buses: top = (net, y) through a met3
    island at x = island, bottom = (net, y) through a met3 tab on the bottom
    plate, left of plate_x."""
    (top_net, top_y), (bottom_net, bottom_y) = top, bottom
    bus_feed(canvas, bus_x, top_net, island, top_y)
    top_plate_feed(canvas, island, top_y, plate_x)
    tab = plate_x - 1.0
    canvas.box("met3", tab - 0.4, bottom_y - 0.4, plate_x, bottom_y + 0.4)
    canvas.box("met2", bus_x[bottom_net] - 0.6, bottom_y - TRACK, tab + 0.3, bottom_y + TRACK)
    for dx in (-0.35, 0.35):
        via2(canvas, bus_x[bottom_net] + dx, bottom_y)
    via2(canvas, tab, bottom_y)


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
TRACK_STEP = 0.8
BUSES = ["rdy", "enb", "inp", "inn", "nbias", "ncas", "xota_ncf", "pcas", "pbias", "xota_ts", "xota_fo",
         "xota_fd", "xota_md", "vg", "vss", "vdd", "vout"]
PORTS = ["vdd", "vss", "inp", "inn", "vout", "nbias", "pbias", "ncas", "pcas", "rdy", "enb"]


def tracks_from(nets, y_first, step):
    """Track centres: nets[0] at y_first, the others every `step` (up or down)."""
    return {net: y_first + i * step for i, net in enumerate(nets)}


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("basref_core")
    c = Canvas(layout, top)
    edge = RING + RING_GAP          # ring outside edge to the nearest device
    clear = 1.0                     # last track to a ring

    # band C: NMOS output sink, folding sinks (ABBA), NMOS cascodes, vout switch
    c_sd = ["vss", "vout", "xota_fd", "xota_fo", "xota_md", "vg"]
    c_sd_tracks = tracks_from(list(reversed(c_sd)), 0.5, TRACK_STEP)
    y = max(c_sd_tracks.values()) + clear + edge + ENDCAP
    sink_out = Row(c, 0.0, y, 10, 23.6, ["vss", "vout"] * 3, ["nbias"] * 5)
    sinks = Row(c, sink_out.x1 + 1.5, y, 10, 4.5,
                ["xota_fd", "vss", "xota_fo", "vss", "xota_fd"], ["nbias"] * 4)
    casc_d = Row(c, sinks.x1 + 1.5, y, 1, 3, ["xota_fd", "xota_md", "xota_fd"], ["xota_ncf"] * 2)
    casc_o = Row(c, casc_d.x1 + 1.5, y, 1, 3, ["xota_fo", "vg", "xota_fo"], ["xota_ncf"] * 2)
    switch_o = Row(c, casc_o.x1 + 1.5, y, 1, 1, ["vout", "vss"], ["enb"])
    band_c = Band(c, [sink_out, sinks, casc_d, casc_o, switch_o], "psdm", "vss", wide=WIDE).draw()
    c_gate_tracks = tracks_from(["nbias", "xota_ncf", "enb"], band_c.outer[3] + clear, TRACK_STEP)

    # band B: input pair as ABBA over BAAB in two-finger units, dummies at both ends
    b_low_gates = tracks_from(["inp", "inn"], max(c_gate_tracks.values()) + 1.2, TRACK_STEP)
    y = max(b_low_gates.values()) + clear + edge + HEAD_Y + CUT + 0.08 + 7.5
    pair_low = Row(c, 0.0, y, 2, 7.5,
                   ["xota_ts", "xota_ts", "xota_fd", "xota_ts", "xota_fo", "xota_ts",
                    "xota_fo", "xota_ts", "xota_fd", "xota_ts", "xota_ts"],
                   ["dummy", "inn", "inn", "inp", "inp", "inp", "inp", "inn", "inn", "dummy"],
                   down=True)
    b_low_sd = tracks_from(["xota_fd", "xota_fo", "xota_ts"], y + 0.7, TRACK_STEP)
    b_high_sd = tracks_from(["xota_ts", "xota_fo", "xota_fd"], b_low_sd["xota_ts"], TRACK_STEP)
    pair_high = Row(c, 0.0, max(b_high_sd.values()) + 0.7, 2, 7.5,
                    ["xota_ts", "xota_ts", "xota_fo", "xota_ts", "xota_fd", "xota_ts",
                     "xota_fd", "xota_ts", "xota_fo", "xota_ts", "xota_ts"],
                    ["dummy", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "dummy"])
    band_b = Band(c, [pair_low, pair_high], "nsdm", "xota_ts", well=True, wide=WIDE).draw(
        lvt=[[pair_low, pair_high]])
    b_high_gates = tracks_from(["inp", "inn"], band_b.outer[3] + clear + 0.18, TRACK_STEP)

    # band A: output device, tail, PMOS cascodes, mirror (ABBA), vg switch
    a_sd = ["vdd", "vout", "xota_ts", "xota_po", "vg", "xota_pd", "xota_md"]
    a_sd_tracks = tracks_from(a_sd, max(b_high_gates.values()) + 1.2, TRACK_STEP)
    y = max(a_sd_tracks.values()) + clear + 0.18 + edge + ENDCAP
    out = Row(c, 0.0, y, 0.5, 15, ["vdd", "vout"] * 5 + ["vdd"], ["vg"] * 10)
    tail = Row(c, out.x1 + 1.5, y, 4, 6, ["vdd", "xota_ts", "vdd"], ["pbias"] * 2)
    casc_o_p = Row(c, tail.x1 + 1.5, y, 1, 6, ["xota_po", "vg"] * 2 + ["xota_po"], ["pcas"] * 4)
    casc_d_p = Row(c, casc_o_p.x1 + 1.0, y, 1, 6, ["xota_pd", "xota_md"] * 2 + ["xota_pd"],
                   ["pcas"] * 4)
    mirror = Row(c, casc_d_p.x1 + 1.0, y, 16, 6,
                 ["xota_pd", "vdd", "xota_po", "vdd", "xota_pd"], ["xota_md"] * 4)
    switch_g = Row(c, mirror.x1 + 1.5, y, 0.5, 2, ["vg", "vdd"], ["rdy"])
    band_a = Band(c, [out, tail, casc_o_p, casc_d_p, mirror, switch_g], "nsdm", "vdd",
                  well=True, wide=WIDE).draw(lvt=[[casc_o_p, casc_d_p, mirror]])
    a_gate_tracks = tracks_from(["vg", "pbias", "pcas", "xota_md", "rdy"],
                                band_a.outer[3] + clear + 0.18, TRACK_STEP)

    # buses
    x = max(b.outer[2] for b in (band_a, band_b, band_c)) + 2.5
    bus_x, bus_w = {}, {}
    for net in BUSES:
        width = 1.5 if net in WIDE else BUS
        bus_x[net], bus_w[net] = x + width / 2, width
        x += width + BUS_P - BUS
    bus_right = {net: bus_x[net] + bus_w[net] / 2 for net in BUSES}
    local_right = max(r.x1 for r in band_a.rows) + 0.5
    right = lambda net: bus_right.get(net, local_right)

    for row in band_c.rows:
        row.sd_tracks, row.gate_tracks = c_sd_tracks, c_gate_tracks
    pair_low.sd_tracks, pair_low.gate_tracks = b_low_sd, b_low_gates
    pair_high.sd_tracks, pair_high.gate_tracks = b_high_sd, b_high_gates
    for row in band_a.rows:
        row.sd_tracks, row.gate_tracks = a_sd_tracks, a_gate_tracks
    corners = lambda band: (band.outer[0] + RING / 2, band.outer[2] - RING / 2)
    band_c.route(right, ties=corners(band_c))
    band_b.route(right)
    band_a.route(right, ties=corners(band_a))
    for band in (band_a, band_c):
        for x in corners(band):
            band.tie_lead(x)
    band_b.tie_across(band_b.outer[2] - RING / 2)

    all_tracks = [c_sd_tracks, c_gate_tracks, b_low_gates, b_low_sd, b_high_sd, b_high_gates,
                  a_sd_tracks, a_gate_tracks]
    y_low = min(min(t.values()) for t in all_tracks) - 0.6
    y_high = max(max(t.values()) for t in all_tracks) + 0.6
    for net in BUSES:
        c.box("met3", bus_x[net] - bus_w[net] / 2, y_low, bus_right[net], y_high)
        for tracks in all_tracks:
            if net in tracks:
                offsets = (-0.35, 0.35) if net in WIDE else (0.0,)
                for dx in offsets:
                    via2(c, bus_x[net] + dx, tracks[net])
    # port pins where the buses meet the bottom edge
    for net in PORTS:
        c.label(net, bus_x[net], y_low + 0.5, bus_w[net] - 0.1, 0.8)

    # Miller capacitor beside the buses, bottom plate joined to the vout bus
    cap_x = bus_right["vout"] + 3.0
    side = 98.0
    cap_y = y_low
    mim(c, cap_x, cap_y, side, side)
    c.box("met3", bus_x["vout"], max(y_low, cap_y), cap_x, min(y_high, cap_y + side))

    # nulling resistor beside the pair: fo end to its bus, cz end up to met4
    rz_y = pair_high.y0 + 3.75
    rz_x = band_b.outer[2] + 6.0
    cz_pad, fo_pad = res_high_po(c, rz_x, rz_y, 12.3)
    via1(c, fo_pad, rz_y)
    bus_feed(c, bus_x, "xota_fo", fo_pad, rz_y)
    via1(c, cz_pad, rz_y)
    c.box("met2", cz_pad - 0.3, rz_y - 0.3, cz_pad + 0.3, rz_y + 0.3)
    top_plate_feed(c, cz_pad, rz_y, cap_x)

    # filter capacitor (ncf over vss) and damping capacitor (vg over vdd) beyond
    # Cc, each fed from the buses in met2 under the plates before it
    gap = 4.0      # capm.11 and capm.2b: 1.34 um from a MIM, 1.2 um from its plate
    cf_x, cf_w = cap_x + side + gap, 25.0
    cx_x, cx_w = cf_x + cf_w + gap, 15.0
    mim(c, cf_x, cap_y, cf_w, side)
    mim(c, cx_x, cap_y, cx_w, side)
    ncf_route = (b_high_sd["xota_fd"] + rz_y) / 2
    vss_route = b_low_gates["inn"] + 4.3
    plates_fed(c, bus_x, cf_x, cf_x - gap / 2, ("xota_ncf", ncf_route), ("vss", vss_route))
    plates_fed(c, bus_x, cx_x, cx_x - gap / 2, ("vg", vss_route + 2.6), ("vdd", vss_route + 5.1))

    # cascode-gate filter: 7 pieces of 135 um under the capacitor row, ncas at the
    # first piece's left head, ncf at the last piece's right head, each fed in met2
    rf_x, rf_y, rf_pitch = cap_x + 2.5, 20.0, 0.56
    (ncas_x, ncas_y), (ncf_x, ncf_y) = res_chain(c, rf_x, rf_y, 135.0, 7, rf_pitch)
    for (x, y), net in (((ncas_x, ncas_y), "ncas"), ((ncf_x, ncf_y), "xota_ncf")):
        via1(c, x, y)
        bus_feed(c, bus_x, net, x, y)

    return layout, top


def main(argv=None):
    return command_line("draw the basref core", GDS, PNG, build, argv)

if __name__ == "__main__":
    sys.exit(main())
