#!/usr/bin/env python3
"""Anaphix ring oscillator layout, placed and wired by hand on the kit's PCells."""

import sys
from pathlib import Path

import gdstk

from draw import PIN_TEXT, Mos, box, kit_devices, stack, wire

# main row, bottom to top
VSS_TOP = 0.6
STATIC_Y = 1.0
N_BOTTOM, N_TOP = 1.4, 2.84
ROW_A, ROW_B = 3.24, 3.89
P_BOTTOM, P_TOP = 4.29, 6.53
NTAP_Y = 6.9
VDD_RAIL = (6.9, 7.9)
RETURN_Y, FORWARD_Y = 2.1, 4.7
TRIM_GATE_Y, TRIMB_GATE_Y = 1.7, 5.42

# trim row under the fixed loop, mirrored about the vss rail
TN_BOTTOM = -1.4
TROW_A, TROW_B = -1.8, -2.45
TP_TOP = -2.85
TRIM_NTAP_Y = -5.8
BOTTOM = -6.1

# element: return and dummy NANDs, forward and turn NANDs, turn inverter
FT_X = 2.6
TURN_X = 5.75
PITCH = 7.2
ELEMENTS = 16
SEL_X = FT_X + 2.0

# Magic closes gaps between Via1 cuts at the 0.22 um minimum, so a gate contact's via sits 0.25 um from the
# drain strap's via beside it.
PAD_OFFSET = 0.185
END = ELEMENTS * PITCH
ROW_LEFT, ROW_RIGHT = -15.33, END + FT_X + 2.84

# fixed loop, right to left from element 0
LEAD_X = (-8.57, -4.16, -1.1)
LAG_X = (-2.12, -5.18, -9.59)
SWITCH_X = (-7.55, -3.14, -6.2)
ENABLE_X = -11.19
TAP_X = -12.21
BUFFER_X = -13.23
LEFT_X = -14.83
TRIM_LEFT, TRIM_RIGHT = ROW_LEFT, -0.5

DEVICES = {
    "stage_n": ("nmos", {"w": "5.76u", "l": "0.13u", "ng": "4"}),
    "stage_p": ("pmos", {"w": "8.96u", "l": "0.13u", "ng": "4"}),
    "turn_n": ("nmos", {"w": "0.15u", "l": "1u", "ng": "1"}),
    "turn_p": ("pmos", {"w": "0.84u", "l": "0.13u", "ng": "1"}),
    "enable_n": ("nmos", {"w": "2.88u", "l": "0.13u", "ng": "2"}),
    "enable_p": ("pmos", {"w": "4.48u", "l": "0.13u", "ng": "2"}),
    "loop_n": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "loop_p": ("pmos", {"w": "0.8u", "l": "0.13u", "ng": "1"}),
    "tap_n": ("nmos", {"w": "0.72u", "l": "0.13u", "ng": "1"}),
    "tap_p": ("pmos", {"w": "1.12u", "l": "0.13u", "ng": "1"}),
    "buffer_n": ("nmos", {"w": "1.44u", "l": "0.13u", "ng": "1"}),
    "buffer_p": ("pmos", {"w": "2.24u", "l": "0.13u", "ng": "1"}),
    "switch_n": ("nmos", {"w": "0.72u", "l": "0.13u", "ng": "1"}),
    "switch_p": ("pmos", {"w": "0.72u", "l": "0.13u", "ng": "1"}),
    "trimb_n": ("nmos", {"w": "0.36u", "l": "0.13u", "ng": "1"}),
    "trimb_p": ("pmos", {"w": "0.56u", "l": "0.13u", "ng": "1"}),
    "load1_n": ("nmos", {"w": "2.0u", "l": "0.13u", "ng": "2"}),
    "load1_p": ("pmos", {"w": "3.12u", "l": "0.13u", "ng": "2"}),
    "load2_n": ("nmos", {"w": "1.84u", "l": "0.13u", "ng": "2"}),
    "load2_p": ("pmos", {"w": "2.86u", "l": "0.13u", "ng": "2"}),
    "load3_n": ("nmos", {"w": "1.34u", "l": "0.13u", "ng": "2"}),
    "load3_p": ("pmos", {"w": "2.08u", "l": "0.13u", "ng": "2"}),
    "dummy_n": ("nmos", {"w": "2.88u", "l": "0.13u", "ng": "2"}),
    "dummy_p": ("pmos", {"w": "4.48u", "l": "0.13u", "ng": "2"}),
    # ntap1 also draws nBuLay, which must be 1 um wide (NBL.a)
    "vss_tap": ("ptap1", {"w": f"{ROW_RIGHT - ROW_LEFT:.2f}u", "l": "0.6u"}),
    "vdd_tap": ("ntap1", {"w": f"{ROW_RIGHT - ROW_LEFT:.2f}u", "l": "1u"}),
    "trim_tap": ("ntap1", {"w": f"{TRIM_RIGHT - TRIM_LEFT:.2f}u", "l": "1u"}),
}


def gate_pad(cell, finger, x, y, via=True):
    """Gate contact at (x, y) on a poly stub from the finger at finger, with its Metal1 pad and a Via1."""
    box(cell, "poly", min(finger - 0.065, x - 0.15), y - 0.15, max(finger + 0.065, x + 0.15), y + 0.15)
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "metal1", x - 0.105, y - 0.215, x + 0.105, y + 0.215)
    if via:
        box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(cell, "metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def strap_via(cell, x, y):
    """Via1 on a Metal1 strap at (x, y), under a Metal2 pad with its end caps up and down."""
    box(cell, "metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via2(cell, x, y):
    box(cell, "metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    box(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def poly(cell, x, y0, y1):
    box(cell, "poly", x - 0.065, y0, x + 0.065, y1)


def metal(cell, layer, x0, y0, x1, y1, width=0.29):
    """A straight track of the given width from (x0, y0) to (x1, y1), ends flush with the points."""
    half = width / 2
    if y0 == y1:
        box(cell, layer, x0, y0 - half, x1, y0 + half)
    else:
        box(cell, layer, x0 - half, y0, x0 + half, y1)


def jog(cell, x_n, x_p, y, top=N_TOP, bottom=P_BOTTOM):
    """Metal1 from an NMOS stripe up to height y, across to a PMOS stripe and on to it. The crossbar is tall
    enough to take a Via1."""
    box(cell, "metal1", x_n - 0.08, top, x_n + 0.08, y)
    box(cell, "metal1", min(x_n, x_p) - 0.08, y - 0.145, max(x_n, x_p) + 0.08, y + 0.145)
    box(cell, "metal1", x_p - 0.08, y, x_p + 0.08, bottom)


def inverter(cell, n, p, drain, gate_row, pad_offset):
    """A single-finger inverter from the MOS pair n and p: drain stripe 0 or 1, a poly link across the gap and
    the gate contact at gate_row, pad_offset from the finger."""
    finger = n.finger(0)
    poly(cell, finger, n.top, p.bottom)
    gate_pad(cell, finger, finger + pad_offset, gate_row)
    source = 1 - drain
    n.extend([source], VSS_TOP)
    p.extend([source], NTAP_Y + 0.5)
    x = n.stripe(drain)
    box(cell, "metal1", x - 0.08, n.top - 0.1, x + 0.08, p.bottom + 0.1)
    return x


def element(library, devices):
    """One coarse element. Its forward wire runs to the next element's fin and its return wire comes in from the
    next element's rout, so every element carries exactly the same wiring to its neighbour."""
    cell = library.new_cell("ring_element")
    rd_n = Mos(cell, devices["stage_n"], 4, 1.44, 0, N_BOTTOM)
    rd_p = Mos(cell, devices["stage_p"], 4, 2.24, 0, P_BOTTOM)
    ft_n = Mos(cell, devices["stage_n"], 4, 1.44, FT_X, N_BOTTOM)
    ft_p = Mos(cell, devices["stage_p"], 4, 2.24, FT_X, P_BOTTOM)

    # stripes, left to right
    # rd_n: rout m3 vss m4 dummy, rd_p: vdd rout vdd dummy vdd
    # ft_n: turned m2 vss m1 fout, ft_p: vdd turned vdd fout vdd
    for n, p in ((rd_n, rd_p), (ft_n, ft_p)):
        n.extend([2], VSS_TOP)
        p.extend([0, 2, 4], NTAP_Y + 0.5)
        for index in range(4):
            poly(cell, n.finger(index), n.top, p.bottom)
        jog(cell, n.stripe(0), p.stripe(1), ROW_A)
        jog(cell, n.stripe(4), p.stripe(3), ROW_A)

    # rin on fingers 0 and 2, turned on 1 and 3
    gate_pad(cell, rd_n.finger(0), 0.295, ROW_B)
    gate_pad(cell, rd_n.finger(2), 1.315, ROW_B)
    metal(cell, "metal2", 0.195, ROW_B, 1.415, ROW_B)
    gate_pad(cell, rd_n.finger(1), 1.03, ROW_A)
    gate_pad(cell, rd_n.finger(3), 2.045, ROW_B)

    # turned: ft's jog across to both return-side fingers
    strap_via(cell, FT_X + 0.405, ROW_A)
    metal(cell, "metal2", 0.93, ROW_A, FT_X + 0.505, ROW_A)
    metal(cell, "metal2", 2.045, ROW_A - 0.1, 2.045, ROW_B, 0.2)

    # fin on fingers 0 and 3
    gate_pad(cell, ft_n.finger(0), FT_X + 0.295, ROW_B)
    gate_pad(cell, ft_n.finger(3), FT_X + 2.045, ROW_B)
    metal(cell, "metal2", FT_X + 0.195, ROW_B, FT_X + 2.145, ROW_B)

    # last and sel, static, contacted under the NMOS
    for index, x in ((1, FT_X + 0.805), (2, FT_X + 1.535)):
        poly(cell, ft_n.finger(index), STATIC_Y, N_BOTTOM)
        gate_pad(cell, ft_n.finger(index), x, STATIC_Y)

    # turn inverter: long pull-down under a short pull-up, gates joined by a poly link that carries sel
    turn_n = Mos(cell, devices["turn_n"], 1, 0.3, TURN_X - 0.6, N_BOTTOM)
    turn_p = Mos(cell, devices["turn_p"], 1, 0.84, TURN_X, P_BOTTOM)
    poly(cell, turn_p.finger(0), N_BOTTOM + 0.3, P_BOTTOM)
    gate_pad(cell, turn_p.finger(0), turn_p.finger(0), 1.92)
    box(cell, "metal1", TURN_X - 0.53, VSS_TOP, TURN_X - 0.37, N_BOTTOM + 0.28)
    turn_p.extend([0], NTAP_Y + 0.5)
    last_x = TURN_X + 0.99
    wire(cell, "metal1", [(turn_p.stripe(1), P_BOTTOM), (turn_p.stripe(1), ROW_A), (last_x, ROW_A),
                          (last_x, N_BOTTOM + 0.15)], 0.16)
    strap_via(cell, last_x, N_BOTTOM + 0.15)

    # sel along the static row to the forward NAND and down to its port
    metal(cell, "metal2", turn_p.finger(0), 1.92, turn_p.finger(0), STATIC_Y, 0.2)
    metal(cell, "metal2", FT_X + 1.435, STATIC_Y, turn_p.finger(0) + 0.1, STATIC_Y)
    via2(cell, SEL_X, STATIC_Y)
    metal(cell, "metal3", SEL_X, -0.8, SEL_X, STATIC_Y, 0.2)

    # last round sel, over the vss rail
    metal(cell, "metal2", last_x, 0.3, last_x, N_BOTTOM + 0.15, 0.2)
    metal(cell, "metal2", FT_X + 0.705, 0.3, last_x + 0.1, 0.3)
    metal(cell, "metal2", FT_X + 0.805, 0.2, FT_X + 0.805, STATIC_Y, 0.2)

    # rout leaves on Metal3 under the NMOS, fout on Metal3 over the PMOS
    stack(cell, rd_n.stripe(0), RETURN_Y, 1, 3)
    stack(cell, ft_p.stripe(3), FORWARD_Y, 1, 3)

    # forward wire to the next element's fin, return wire from the next element's rout
    landing = PITCH + FT_X + 0.5
    metal(cell, "metal3", ft_p.stripe(3), FORWARD_Y, landing + 0.1, FORWARD_Y, 0.2)
    metal(cell, "metal3", landing, ROW_B, landing, FORWARD_Y + 0.1, 0.2)
    via2(cell, landing, ROW_B)
    metal(cell, "metal3", 0.7, RETURN_Y, PITCH + rd_n.stripe(0), RETURN_Y, 0.2)
    metal(cell, "metal3", 0.8, RETURN_Y - 0.1, 0.8, ROW_B, 0.2)
    via2(cell, 0.8, ROW_B)
    return cell


def dummy_block(cell, n, p):
    """Shorted dummy fingers: every NMOS terminal on vss, every PMOS terminal on vdd."""
    n.extend(range(n.fingers + 1), VSS_TOP)
    p.extend(range(p.fingers + 1), NTAP_Y + 0.5)
    for index in range(n.fingers):
        poly(cell, n.finger(index), STATIC_Y, n.bottom)
        gate_pad(cell, n.finger(index), n.finger(index), STATIC_Y, via=False)
        poly(cell, p.finger(index), ROW_B, p.bottom)
        gate_pad(cell, p.finger(index), p.finger(index), ROW_B, via=False)
    box(cell, "metal1", n.x, VSS_TOP - 0.1, n.right, STATIC_Y + 0.215)
    box(cell, "metal1", p.x, ROW_B - 0.215, p.right, p.bottom + 0.1)
    for index in range(p.fingers + 1):
        x = p.stripe(index)
        box(cell, "metal1", x - 0.08, ROW_B, x + 0.08, p.bottom + 0.1)


def fixed_loop(top, devices):
    """Enable NAND, lead and lag inverters, output tap and the trim switches, left of element 0. The lead chain
    runs on Metal2 at ROW_A and the lag chain at ROW_B. Each switch sits beside the node that it loads."""
    def mos(name, fingers, width, x, below):
        y = N_TOP - width if below else P_BOTTOM
        return Mos(top, devices[name], fingers, width, x, y)

    def pair(name, x, n_width, p_width):
        return mos(f"{name}_n", 1, n_width, x, True), mos(f"{name}_p", 1, p_width, x, False)

    # lead inverters drain right, lag inverters drain left, sources facing each other
    lead = {k: pair("loop", x, 0.5, 0.8) for k, x in ((1, LEAD_X[0]), (2, LEAD_X[1]), (3, LEAD_X[2]))}
    lag = {k: pair("loop", x, 0.5, 0.8) for k, x in ((1, LAG_X[0]), (2, LAG_X[1]), (3, LAG_X[2]))}
    lead_drain = {k: inverter(top, n, p, 1, ROW_A, -PAD_OFFSET) for k, (n, p) in lead.items()}
    lag_drain = {k: inverter(top, n, p, 0, ROW_B, PAD_OFFSET) for k, (n, p) in lag.items()}
    for k in (1, 2, 3):
        strap_via(top, lag_drain[k], ROW_B)
    for k in (1, 2):
        strap_via(top, lead_drain[k], ROW_A)
        metal(top, "metal2", lead_drain[k] - 0.1, ROW_A, lead[k + 1][0].finger(0) - PAD_OFFSET + 0.1, ROW_A)
        metal(top, "metal2", lag[k + 1][0].finger(0) + PAD_OFFSET - 0.1, ROW_B, lag_drain[k] + 0.1, ROW_B)

    # enable NAND: NMOS vss, m, start; PMOS vdd, start, vdd; fingers en and back
    enable_n = mos("enable_n", 2, 1.44, ENABLE_X, True)
    enable_p = mos("enable_p", 2, 2.24, ENABLE_X, False)
    enable_n.extend([0], VSS_TOP)
    enable_p.extend([0, 2], NTAP_Y + 0.5)
    for index in (0, 1):
        poly(top, enable_n.finger(index), enable_n.top, enable_p.bottom)
    jog(top, enable_n.stripe(2), enable_p.stripe(1), ROW_A)
    strap_via(top, enable_n.finger(1), ROW_A)
    gate_pad(top, enable_n.finger(1), ENABLE_X + 1.025, ROW_B)
    metal(top, "metal2", ENABLE_X + 0.925, ROW_B, lag_drain[3] + 0.1, ROW_B)
    poly(top, enable_n.finger(0), STATIC_Y, enable_n.bottom)
    gate_pad(top, enable_n.finger(0), ENABLE_X + 0.515, STATIC_Y)
    metal(top, "metal2", ENABLE_X + 0.515, BOTTOM, ENABLE_X + 0.515, STATIC_Y, 0.2)

    # start to the first lead inverter and the output tap, which drives the buffer
    tap_n, tap_p = pair("tap", TAP_X, 0.72, 1.12)
    tap = inverter(top, tap_n, tap_p, 0, ROW_A, PAD_OFFSET)
    metal(top, "metal2", tap_n.finger(0) + PAD_OFFSET - 0.1, ROW_A, lead[1][0].finger(0) - PAD_OFFSET + 0.1, ROW_A)
    buffer_n, buffer_p = pair("buffer", BUFFER_X, 1.44, 2.24)
    ring_x = inverter(top, buffer_n, buffer_p, 0, ROW_A, PAD_OFFSET)
    strap_via(top, tap, ROW_A)
    metal(top, "metal2", buffer_n.finger(0) + PAD_OFFSET - 0.1, ROW_A, tap + 0.1, ROW_A)
    stack(top, ring_x, ROW_B, 1, 2)

    # head on Metal3 over the PMOS to element 0's fin, return0 on Metal3 under the NMOS to the first lag gate
    stack(top, lead_drain[3], FORWARD_Y, 1, 3)
    landing = FT_X + 0.5
    metal(top, "metal3", lead_drain[3], FORWARD_Y, landing + 0.1, FORWARD_Y, 0.2)
    metal(top, "metal3", landing, ROW_B, landing, FORWARD_Y + 0.1, 0.2)
    via2(top, landing, ROW_B)
    turn = LAG_X[0] + 1.0
    metal(top, "metal2", lag[1][0].finger(0) + PAD_OFFSET - 0.1, ROW_B, turn + 0.1, ROW_B)
    via2(top, turn, ROW_B)
    metal(top, "metal3", turn, RETURN_Y - 0.1, turn, ROW_B, 0.2)
    metal(top, "metal3", turn - 0.1, RETURN_Y, 0.15, RETURN_Y, 0.2)

    # trim switches: n gate on trim under the NMOS, p gate on trimb over the PMOS, a beside the loaded node
    switches = {}
    for k, x, a in ((1, SWITCH_X[0], 0), (2, SWITCH_X[1], 1), (3, SWITCH_X[2], 1)):
        n, p = pair("switch", x, 0.72, 0.72)
        for stripe in (0, 1):
            box(top, "metal1", n.stripe(stripe) - 0.08, n.top - 0.1, n.stripe(stripe) + 0.08, p.bottom + 0.1)
        poly(top, n.finger(0), TRIM_GATE_Y, n.bottom)
        gate_pad(top, n.finger(0), n.finger(0), TRIM_GATE_Y)
        poly(top, p.finger(0), p.top, TRIMB_GATE_Y)
        gate_pad(top, p.finger(0), p.finger(0), TRIMB_GATE_Y, via=False)
        stack(top, p.finger(0), TRIMB_GATE_Y, 1, 4)
        stack(top, n.stripe(1 - a), 2.4, 1, 3)
        switches[k] = (n.stripe(a), n.stripe(1 - a), n.finger(0))
    node = {1: (lead_drain[1], ROW_A), 2: (lag_drain[1], ROW_B), 3: (lag_drain[2], ROW_B)}
    for k, (x, row) in node.items():
        a = switches[k][0]
        box(top, "metal1", min(a, x) - 0.08, row - 0.145, max(a, x) + 0.08, row + 0.145)
    return switches


def trim_row(top, devices, switches):
    """Load NAND and trimb inverter of each trim bit, under its switch. Returns the x of each trim input's
    Metal2."""
    def mos(name, fingers, width, x, nmos):
        return Mos(top, devices[name], fingers, width, x, TN_BOTTOM if nmos else TP_TOP - width)

    sizes = {1: (1.0, 1.56), 2: (0.92, 1.43), 3: (0.67, 1.04)}
    trims = {}
    for k, mirrored in ((1, True), (2, False), (3, False)):
        _, load_x, gate_x = switches[k]
        wn, wp = sizes[k]
        # the load input lands right under the switch's load stripe
        x0 = load_x - 1.025 if mirrored else load_x - 0.295
        load_n = mos(f"load{k}_n", 2, wn, x0, True)
        load_p = mos(f"load{k}_p", 2, wp, x0, False)
        inverter_x = x0 - 1.02 if mirrored else x0 + 1.62
        trimb_n = mos("trimb_n", 1, 0.36, inverter_x, True)
        trimb_p = mos("trimb_p", 1, 0.56, inverter_x, False)

        # NAND: a on the load, b on trim; vss on the outer stripe, loaded through a jog
        vss, out = (0, 2) if mirrored else (2, 0)
        load_n.extend([vss], 0.3)
        load_p.extend([0, 2], TRIM_NTAP_Y + 0.5)
        for index in (0, 1):
            poly(top, load_n.finger(index), TP_TOP, TN_BOTTOM)
        jog(top, load_n.stripe(out), load_p.stripe(1), TROW_A, top=TN_BOTTOM, bottom=TP_TOP)
        load_finger, trim_finger = (1, 0) if mirrored else (0, 1)
        gate_pad(top, load_n.finger(load_finger), load_x, TROW_B)
        stack(top, load_x, TROW_B, 2, 3)
        metal(top, "metal3", load_x, TROW_B, load_x, 2.4, 0.2)
        trim_pad = x0 + (0.295 if mirrored else 1.025)
        gate_pad(top, load_n.finger(trim_finger), trim_pad, TROW_A)

        # trimb inverter: gate pad towards the NAND's trim pad, drain strap up to the switch on Metal4
        poly(top, trimb_n.finger(0), TP_TOP, TN_BOTTOM)
        drain = 0 if mirrored else 1
        trimb_n.extend([1 - drain], 0.3)
        trimb_p.extend([1 - drain], TRIM_NTAP_Y + 0.5)
        x = trimb_n.stripe(drain)
        box(top, "metal1", x - 0.08, TP_TOP - 0.1, x + 0.08, TN_BOTTOM + 0.1)
        pad = trimb_n.finger(0) + (PAD_OFFSET if mirrored else -PAD_OFFSET)
        gate_pad(top, trimb_n.finger(0), pad, TROW_A, via=False)
        box(top, "metal1", min(pad, trim_pad) - 0.105, TROW_A - 0.145, max(pad, trim_pad) + 0.105, TROW_A + 0.145)
        stack(top, x, TROW_B, 1, 4)
        metal(top, "metal4", x, TROW_B, x, -0.2, 0.2)
        metal(top, "metal4", min(x, gate_x) - 0.1, -0.2, max(x, gate_x) + 0.1, -0.2, 0.2)
        metal(top, "metal4", gate_x, -0.2, gate_x, TRIMB_GATE_Y, 0.2)

        # trim from the switch's n gate down to the NAND's b input
        metal(top, "metal2", gate_x, TROW_A, gate_x, TRIM_GATE_Y, 0.2)
        metal(top, "metal2", min(gate_x, trim_pad) - 0.1, TROW_A, max(gate_x, trim_pad) + 0.1, TROW_A)
        trims[k] = gate_x
    return trims


def ring(devices):
    library = gdstk.Library("anaphix")
    for device in devices.values():
        library.add(device)
    top = library.new_cell("ring_oscillator")
    unit = element(library, devices)
    top.add(gdstk.Reference(unit, (0, 0), columns=ELEMENTS, rows=1, spacing=(PITCH, 0)))
    switches = fixed_loop(top, devices)
    trims = trim_row(top, devices, switches)

    # row ends: shorted dummies left of the output buffer and an element's worth of them right of element 15
    left_n = Mos(top, devices["dummy_n"], 2, 1.44, LEFT_X, N_BOTTOM)
    left_p = Mos(top, devices["dummy_p"], 2, 2.24, LEFT_X, P_BOTTOM)
    dummy_block(top, left_n, left_p)
    for x in (END, END + FT_X):
        dummy_block(top, Mos(top, devices["stage_n"], 4, 1.44, x, N_BOTTOM),
                    Mos(top, devices["stage_p"], 4, 2.24, x, P_BOTTOM))

    # element 15 ends the line: its sel on vss, the return input from beyond it on vdd
    last = (ELEMENTS - 1) * PITCH
    box(top, "metal1", last + SEL_X - 0.3, -0.7, last + SEL_X + 0.3, VSS_TOP - 0.1)
    stack(top, last + SEL_X, -0.5, 1, 3)
    box(top, "metal2", END + FT_X + 0.3, ROW_B - 0.2, END + FT_X + 0.7, ROW_B + 0.2)
    tie = END + FT_X + 1.2
    metal(top, "metal3", END + 0.15, RETURN_Y, tie + 0.1, RETURN_Y, 0.2)
    metal(top, "metal3", tie, RETURN_Y, tie, VDD_RAIL[0] + 0.5, 0.2)
    stack(top, tie, VDD_RAIL[0] + 0.5, 1, 3)

    # taps, wells and implant across the row, and the trim row's own
    left, right = ROW_LEFT, ROW_RIGHT
    top.add(gdstk.Reference(devices["vss_tap"], (left, 0)))
    top.add(gdstk.Reference(devices["vdd_tap"], (left, NTAP_Y)))
    top.add(gdstk.Reference(devices["trim_tap"], (TRIM_LEFT, TRIM_NTAP_Y)))
    box(top, "metal1", left, 0, right, VSS_TOP)
    box(top, "nwell", left - 0.24, P_BOTTOM - 0.31, right + 0.24, NTAP_Y + 1.24)
    box(top, "nwell", TRIM_LEFT - 0.24, TRIM_NTAP_Y - 0.24, TRIM_RIGHT + 0.24, TP_TOP + 0.31)
    for y0, y1, x0, x1 in ((P_BOTTOM - 0.3, P_TOP + 0.3, left, right),
                           (TP_TOP - 1.86, TP_TOP + 0.3, TRIM_LEFT, TRIM_RIGHT)):
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=14, datatype=0))

    # the trim row's vdd from the main rail, down the left end
    x = left + 0.4
    stack(top, x, VDD_RAIL[0] + 0.5, 1, 3)
    stack(top, x, TRIM_NTAP_Y + 0.5, 1, 3)
    metal(top, "metal3", x, TRIM_NTAP_Y + 0.5, x, VDD_RAIL[0] + 0.5, 0.39)

    # ports, in the schematic's order
    labels = [("en", "metal2", ENABLE_X + 0.515, BOTTOM + 0.3)]
    labels += [(f"sel{k}", "metal3", (k - 1) * PITCH + SEL_X, -0.6) for k in range(1, ELEMENTS)]
    labels += [(f"trim{k}", "metal2", trims[k], -0.6) for k in (1, 2, 3)]
    labels += [("ring", "metal2", BUFFER_X + 0.15, ROW_B)]
    labels += [("vdd", "metal1", left + 1.0, VDD_RAIL[0] + 0.5), ("vss", "metal1", left + 1.0, VSS_TOP / 2)]
    for text, layer, x, y in labels:
        number, datatype = (PIN_TEXT | {"metal1": (8, 25)})[layer]
        top.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    return library, top


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring_oscillator.gds")
    devices = kit_devices(DEVICES, target.parent.parent / "devices" / "ring_oscillator")
    library, _ = ring(devices)
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(target))


if __name__ == "__main__":
    main()
