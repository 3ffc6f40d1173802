#!/usr/bin/env python3
"""Anaphix output stage layout, placed and wired by hand on the kit's PCells."""

import math
import sys
from pathlib import Path

import gdstk

from draw import PIN_TEXT, Mos, box, cuts, evens, kit_devices, odds, stack, wire

# rows, bottom to top
RESISTOR_Y = 2.0
VT_TAP_Y = 4.0
VT_ROW_Y = 5.7
PULLDOWN_Y = 11.0
VSS_TAP_Y = 14.0
LOGIC_N_Y = 15.6
LOGIC_GATE_Y = 19.6
LOGIC_P_Y = 20.3
VDD_TAP_Y = 25.0
CAPACITOR_Y = 27.6
TOP = CAPACITOR_Y + 31.2

# rails and control lines
# Each output takes peaks of about 12 mA into its 1 pF, so it leaves on the resistor's full 22 um contact row.
# vt and vss carry two outputs at once and get 4 um and 2.4 um of Metal4 over their Metal2 rails.
VT_RAIL = (3.9, 5.6)
VT_WIDE = (3.6, 7.6)
VSS_RAIL = (13.9, 15.3)
VSS_WIDE = (13.1, 15.5)
VDD_RAIL = (24.6, 26.1)
PARK_Y, PGFREE_Y, KEEPOFF_Y, RELEASE_Y = 10.67, 12.0, 12.6, LOGIC_GATE_Y

# a driver column is 32 um wide and starts 5 um from the centre of its pair
COLUMN = 32.0
INNER = 5.0
PAIR = 2 * (INNER + COLUMN)
EDGE = 1.0
WIDTH = 2 * PAIR + 2 * EDGE

DEVICES = {
    "pullup": ("pmos", {"w": "80u", "l": "0.13u", "ng": "20"}),
    "pulldown": ("nmos", {"w": "25u", "l": "0.13u", "ng": "10"}),
    "pgpark": ("pmos", {"w": "8u", "l": "0.13u", "ng": "2"}),
    "keep": ("pmos", {"w": "24u", "l": "0.13u", "ng": "4"}),
    "low": ("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    "clamp": ("pmos", {"w": "16u", "l": "0.13u", "ng": "4"}),
    "pre_n": ("nmos", {"w": "3u", "l": "0.13u", "ng": "2"}),
    "pre_p": ("pmos", {"w": "6u", "l": "0.13u", "ng": "2"}),
    "gate_n": ("nmos", {"w": "6u", "l": "0.13u", "ng": "2"}),
    "gate_p": ("pmos", {"w": "6u", "l": "0.13u", "ng": "2"}),
    "nand_n": ("nmos", {"w": "14u", "l": "0.13u", "ng": "4"}),
    "nand_p": ("pmos", {"w": "12u", "l": "0.13u", "ng": "4"}),
    "balance_n": ("nmos", {"w": "8u", "l": "0.13u", "ng": "4"}),
    "balance_p": ("pmos", {"w": "16u", "l": "0.13u", "ng": "4"}),
    "damp": ("rppd", {"w": "22u", "l": "1u", "b": "0"}),
    "coupling": ("cmim", {"w": "30u", "l": "30u"}),
    # ntap1 also draws nBuLay, which must be 1 um wide (NBL.a)
    "vt_tap": ("ntap1", {"w": f"{WIDTH - 1}u", "l": "1u"}),
    "vdd_tap": ("ntap1", {"w": f"{WIDTH - 1}u", "l": "1u"}),
    "vss_tap": ("ptap1", {"w": f"{WIDTH - 1}u", "l": "1u"}),
}


def driver(library, devices):
    """One driver column and its capacitor, in its own coordinates: x grows away from the centre of the pair."""
    cell = library.new_cell("driver")

    # damping resistor: the output on its lower contact row, the drain on its upper one
    cell.add(gdstk.Reference(devices["damp"], (5.0, RESISTOR_Y)))
    out_row, drain_row = RESISTOR_Y - 0.28, RESISTOR_Y + 1.28
    for row in (out_row, drain_row):
        box(cell, "metal2", 5.0, row - 0.2, 27.0, row + 0.2)
        cuts(cell, 1, 5.05, row - 0.15, 26.95, row + 0.15, margin=0.0)
    cuts(cell, 2, 5.05, out_row - 0.2, 26.95, out_row + 0.2, margin=0.0)

    # output pin
    box(cell, "metal3", 5.0, 0.0, 27.0, out_row + 0.2)

    # pull-up on vt: sources down into the vt rail, drains up, gate bar on top
    pullup = Mos(cell, devices["pullup"], 20, 4.0, 10.75, VT_ROW_Y)
    pullup.strap(evens(pullup), VT_ROW_Y + 0.05, VT_ROW_Y + 1.7,
                 (pullup.x, VT_RAIL[1], pullup.right, VT_ROW_Y + 1.75))
    pullup.strap(odds(pullup), VT_ROW_Y + 2.25, VT_ROW_Y + 3.75,
                 (pullup.x, VT_ROW_Y + 2.2, pullup.right, VT_ROW_Y + 3.8))
    pullup.gate(range(20), VT_ROW_Y + 4.33, reach=[5.0])

    # pull-down: drains down, sources up into the vss rail, gate bar below
    pulldown = Mos(cell, devices["pulldown"], 10, 2.5, 13.3, PULLDOWN_Y)
    pulldown.strap(odds(pulldown), PULLDOWN_Y + 0.1, PULLDOWN_Y + 1.0,
                   (pulldown.x, PULLDOWN_Y + 0.05, pulldown.right, PULLDOWN_Y + 1.05))
    pulldown.strap(evens(pulldown), PULLDOWN_Y + 1.5, PULLDOWN_Y + 2.45,
                   (pulldown.x, PULLDOWN_Y + 1.45, pulldown.right, VSS_RAIL[1]))
    pulldown.gate(range(10), PULLDOWN_Y - 0.33, reach=[5.86])

    # drain node: both drain straps and the resistor's upper row
    box(cell, "metal2", pulldown.x + 0.2, VT_ROW_Y + 3.8, pulldown.right - 0.2, PULLDOWN_Y + 0.05)
    box(cell, "metal3", pullup.x, drain_row - 0.2, pullup.right, VT_ROW_Y + 3.8)
    cuts(cell, 2, pullup.x, drain_row - 0.2, pullup.right, drain_row + 0.2, margin=0.0)
    cuts(cell, 2, pullup.x, VT_ROW_Y + 2.2, pullup.right, VT_ROW_Y + 3.8)

    # output riser to the park devices, the same in every column
    box(cell, "metal3", 24.2, out_row - 0.2, 25.2, 12.05)

    # pg park: sources into the vt rail, drain on the pg plate, gate up to pgfree
    park = Mos(cell, devices["pgpark"], 2, 4.0, 3.5, VT_ROW_Y)
    park.strap([0, 2], VT_ROW_Y + 0.05, VT_ROW_Y + 1.7, (park.x, VT_RAIL[1], park.right, VT_ROW_Y + 1.75))
    park.strap([1], VT_ROW_Y + 2.25, VT_ROW_Y + 3.75, (0.6, VT_ROW_Y + 2.2, 5.5, VT_ROW_Y + 3.8))
    park.gate([0, 1], VT_ROW_Y + 4.33)
    wire(cell, "metal1", [(park.stripe(1), VT_ROW_Y + 4.33), (park.stripe(1), PGFREE_Y)], 0.16)
    stack(cell, park.stripe(1), PGFREE_Y, 1, 4)

    # pg plate to the pull-up's gate bar
    box(cell, "metal2", 5.0, VT_ROW_Y + 3.8, 5.5, VT_ROW_Y + 4.55)
    cuts(cell, 1, 5.0, VT_ROW_Y + 4.2, 5.5, VT_ROW_Y + 4.46, margin=0.0)

    # pg from the capacitor's top plate: TopMetal1 tab, TopVia1, Metal5 riser down to the pg plate
    box(cell, "topmetal1", 1.6, 24.6, 3.6, CAPACITOR_Y + 1.0)
    box(cell, "topvia1", 2.39, 25.09, 2.81, 25.51)
    box(cell, "metal5", 2.05, 24.75, 3.15, 25.85)
    box(cell, "metal5", 2.1, 8.5, 3.1, 25.85)
    stack(cell, 2.6, VT_ROW_Y + 3.0, 2, 5)

    # predriver, pull-down gate inverter and core NAND: NMOS below, PMOS above, gates joined between them
    pre_n = Mos(cell, devices["pre_n"], 2, 1.5, 2.0, LOGIC_N_Y)
    pre_p = Mos(cell, devices["pre_p"], 2, 3.0, 2.0, LOGIC_P_Y)
    gate_n = Mos(cell, devices["gate_n"], 2, 3.0, 5.4, LOGIC_N_Y)
    gate_p = Mos(cell, devices["gate_p"], 2, 3.0, 5.4, LOGIC_P_Y)
    nand_an = Mos(cell, devices["nand_n"], 4, 3.5, 7.6, LOGIC_N_Y)
    nand_ap = Mos(cell, devices["nand_p"], 4, 3.0, 7.6, LOGIC_P_Y)
    nand_bn = Mos(cell, devices["nand_n"], 4, 3.5, 10.8, LOGIC_N_Y)
    nand_bp = Mos(cell, devices["nand_p"], 4, 3.0, 10.8, LOGIC_P_Y)

    for mos in (pre_n, gate_n):
        mos.extend([0, 2], VSS_TAP_Y + 0.97)
    nand_bn.extend([0, 2, 4], VSS_TAP_Y + 0.97)
    for mos in (pre_p, gate_p):
        mos.extend([0, 2], VDD_TAP_Y + 0.03)
    for mos in (nand_ap, nand_bp):
        mos.extend([0, 2, 4], VDD_TAP_Y + 0.03)

    # in: the predriver's gate bar reaches in to where the balance stage's output lands
    pre_n.gate([0, 1], LOGIC_GATE_Y, reach=[0.45])
    pre_p.gate([0, 1], LOGIC_GATE_Y)

    # early: predriver drains to the gate bar of the gate inverter and the NAND's a input
    pre_n.strap([1], LOGIC_N_Y + 0.5, LOGIC_N_Y + 1.0, (2.26, LOGIC_N_Y + 0.45, 4.05, LOGIC_N_Y + 1.05))
    pre_p.strap([1], LOGIC_P_Y + 1.25, LOGIC_P_Y + 1.75, (2.26, LOGIC_P_Y + 1.2, 4.05, LOGIC_P_Y + 1.8))
    box(cell, "metal2", 3.75, LOGIC_N_Y + 0.45, 4.05, LOGIC_P_Y + 1.8)
    for mos in (gate_n, gate_p, nand_an, nand_ap):
        mos.gate(range(mos.fingers), LOGIC_GATE_Y, reach=[3.75])
    cuts(cell, 1, 3.75, LOGIC_GATE_Y - 0.13, 4.05, LOGIC_GATE_Y + 0.13, margin=0.0)

    # nd: gate inverter drains, down to the pull-down's gate bar
    gate_n.strap([1], LOGIC_N_Y + 1.0, LOGIC_N_Y + 2.0,
                 (gate_n.stripe(1) - 0.2, LOGIC_N_Y + 0.95, gate_n.stripe(1) + 0.2, LOGIC_P_Y + 1.8))
    gate_p.strap([1], LOGIC_P_Y + 1.25, LOGIC_P_Y + 1.75)
    stack(cell, gate_n.stripe(1), PULLDOWN_Y - 0.33, 1, 3)
    box(cell, "metal3", gate_n.stripe(1) - 0.2, PULLDOWN_Y - 0.53, gate_n.stripe(1) + 0.2, LOGIC_N_Y + 2.0)
    cuts(cell, 2, gate_n.stripe(1) - 0.2, LOGIC_N_Y + 1.0, gate_n.stripe(1) + 0.2, LOGIC_N_Y + 2.0)

    # mid: between the NAND's series NMOS
    nand_an.strap([0, 2, 4], LOGIC_N_Y + 0.15, LOGIC_N_Y + 0.75,
                  (nand_an.x, LOGIC_N_Y + 0.1, nand_bn.stripe(3) + 0.2, LOGIC_N_Y + 0.8))
    nand_bn.strap([1, 3], LOGIC_N_Y + 0.15, LOGIC_N_Y + 0.75)

    # cn: NAND output up to the capacitor's bottom plate
    nand_an.strap([1, 3], LOGIC_N_Y + 2.5, LOGIC_N_Y + 3.3,
                  (nand_an.stripe(1) - 0.2, LOGIC_N_Y + 2.45, 10.52, LOGIC_N_Y + 3.35))
    nand_ap.strap([1, 3], LOGIC_P_Y + 2.2, LOGIC_P_Y + 2.8,
                  (nand_ap.stripe(1) - 0.2, LOGIC_P_Y + 2.15, nand_bp.stripe(3) + 0.7, LOGIC_P_Y + 2.85))
    nand_bp.strap([1, 3], LOGIC_P_Y + 2.2, LOGIC_P_Y + 2.8)
    box(cell, "metal2", 10.22, LOGIC_N_Y + 2.45, 10.52, LOGIC_P_Y + 2.85)
    riser = nand_bp.stripe(3) + 0.45
    box(cell, "metal3", riser - 0.2, LOGIC_P_Y + 2.2, riser + 0.2, 26.6)
    cuts(cell, 2, riser - 0.2, LOGIC_P_Y + 2.2, riser + 0.2, LOGIC_P_Y + 2.8)
    stack(cell, riser, 26.4, 3, 5)
    box(cell, "metal5", riser - 0.5, 25.8, riser + 0.5, CAPACITOR_Y)

    # release: the NAND's b input
    for mos in (nand_bn, nand_bp):
        mos.gate(range(4), LOGIC_GATE_Y, reach=[14.0])
    stack(cell, 14.0, RELEASE_Y, 1, 4)

    # coupling capacitor, top plate pg, bottom plate cn
    cell.add(gdstk.Reference(devices["coupling"], (1.0, CAPACITOR_Y)))

    # vt and vss rails down from Metal4 wherever Metal3 is free
    for x0, x1 in ((0.6, 2.0), (6.6, 9.6), (22.0, 23.6), (26.0, 31.6)):
        box(cell, "metal3", x0, VT_RAIL[0], x1, VT_RAIL[1])
        cuts(cell, 2, x0, VT_RAIL[0], x1, VT_RAIL[1])
        cuts(cell, 3, x0, VT_RAIL[0], x1, VT_RAIL[1])
    for x0, x1 in ((0.6, 5.4), (7.2, 12.0), (14.0, 31.6)):
        box(cell, "metal3", x0, VSS_RAIL[0] + 0.1, x1, VSS_RAIL[1])
        cuts(cell, 2, x0, VSS_RAIL[0] + 0.1, x1, VSS_RAIL[1])
        cuts(cell, 3, x0, VSS_RAIL[0] + 0.1, x1, VSS_RAIL[1])
    return cell


def pair(library, devices, column):
    """A complementary pair: true driver mirrored on the left, complement on the right, balance stage and clamps
    between them."""
    cell = library.new_cell("pair")
    cell.add(gdstk.Reference(column, (-INNER, 0), rotation=math.pi, x_reflection=True))
    cell.add(gdstk.Reference(column, (INNER, 0)))

    # clamps, side by side with a dummy finger at each end tied to vt
    true_clamp = Mos(cell, devices["clamp"], 4, 4.0, -3.5, VT_ROW_Y)
    comp_clamp = Mos(cell, devices["clamp"], 4, 4.0, 1.16, VT_ROW_Y)
    for mos, toward in ((true_clamp, -INNER - 0.6), (comp_clamp, INNER + 0.6)):
        mos.extend([0, 1, 3, 4], VT_TAP_Y + 0.97)
        mos.strap([0, 1, 3, 4], VT_ROW_Y, VT_ROW_Y + 1.7, (mos.x, VT_RAIL[1], mos.right, VT_ROW_Y + 1.75))
        mos.strap([2], VT_ROW_Y + 2.25, VT_ROW_Y + 3.75,
                  (min(toward, mos.x), VT_ROW_Y + 2.2, max(toward, mos.right), VT_ROW_Y + 3.8))
        mos.dummies(True, VT_TAP_Y + 0.97)

    # cross-coupled gates, each to the other side's pg riser, crossing on Metal2 and Metal3
    landing = INNER + 2.6
    true_clamp.gate([1, 2], VT_ROW_Y + 4.33, reach=[-0.75])
    stack(cell, -0.9, VT_ROW_Y + 4.33, 1, 2)
    box(cell, "metal2", -1.1, VT_ROW_Y + 4.33, -0.7, 11.2)
    stack(cell, -0.9, 11.0, 2, 3)
    wire(cell, "metal3", [(-0.9, 11.0), (landing, 11.0), (landing, VT_ROW_Y + 3.0)], 0.3)
    comp_clamp.gate([1, 2], VT_ROW_Y + 4.33, reach=[0.75])
    stack(cell, 0.9, VT_ROW_Y + 4.33, 1, 2)
    box(cell, "metal2", 0.7, VT_ROW_Y + 4.33, 1.1, 11.8)
    stack(cell, 0.9, 11.6, 2, 3)
    wire(cell, "metal3", [(0.9, 11.6), (-landing, 11.6), (-landing, VT_ROW_Y + 3.0)], 0.3)

    # balance stage: inverter on the true side, always-on transmission gate on the complement side
    invert_n = Mos(cell, devices["balance_n"], 4, 2.0, -3.5, LOGIC_N_Y)
    invert_p = Mos(cell, devices["balance_p"], 4, 4.0, -3.5, LOGIC_P_Y)
    pass_n = Mos(cell, devices["balance_n"], 4, 2.0, 1.16, LOGIC_N_Y)
    pass_p = Mos(cell, devices["balance_p"], 4, 4.0, 1.16, LOGIC_P_Y)

    # LVS drops a dummy only when its drain, gate and source share a net, so the transmission gate's are tied to pt.
    invert_n.extend([0, 1, 3, 4], VSS_TAP_Y + 0.97)
    invert_p.extend([0, 1, 3, 4], VDD_TAP_Y + 0.03)
    invert_n.dummies(True, VSS_TAP_Y + 0.97)
    invert_p.dummies(False, VDD_TAP_Y + 0.03)
    pass_n.dummies(True, LOGIC_N_Y)
    pass_p.dummies(False, LOGIC_P_Y + 4.0)

    # pt: the inverter's gate and both ends of the transmission gate
    invert_n.gate([1, 2], LOGIC_GATE_Y, reach=[-0.35])
    invert_p.gate([1, 2], LOGIC_GATE_Y)
    pass_n.strap([0, 1, 3, 4], LOGIC_N_Y + 0.35, LOGIC_N_Y + 0.85,
                 (0.65, LOGIC_N_Y + 0.3, pass_n.right, LOGIC_N_Y + 0.9))
    pass_p.strap([0, 1, 3, 4], LOGIC_P_Y + 2.95, LOGIC_P_Y + 3.55,
                 (0.65, LOGIC_P_Y + 2.9, pass_p.right, LOGIC_P_Y + 3.6))
    box(cell, "metal2", 0.65, LOGIC_N_Y + 0.3, 0.95, LOGIC_P_Y + 3.6)
    cuts(cell, 1, -0.7, LOGIC_GATE_Y - 0.13, -0.35, LOGIC_GATE_Y + 0.13, margin=0.0)
    box(cell, "metal2", -0.75, LOGIC_GATE_Y - 0.15, 0.95, LOGIC_GATE_Y + 0.15)
    stack(cell, 0.0, LOGIC_GATE_Y, 2, 3)
    box(cell, "metal3", -0.5, LOGIC_GATE_Y - 0.2, 0.5, TOP)

    # true and comp, mirror images out to the predrivers
    for mos_n, mos_p, side in ((invert_n, invert_p, -1), (pass_n, pass_p, 1)):
        mos_n.strap([2], LOGIC_N_Y + 1.3, LOGIC_N_Y + 1.85)
        mos_p.strap([2], LOGIC_P_Y + 0.2, LOGIC_P_Y + 0.75)
        x = mos_n.stripe(2)
        box(cell, "metal2", x - 0.15, LOGIC_N_Y + 1.25, x + 0.15, LOGIC_P_Y + 0.8)
        wire(cell, "metal2", [(x, 18.9), (side * (INNER + 0.6), 18.9), (side * (INNER + 0.6), LOGIC_GATE_Y)], 0.3)
        landing = side * (INNER + 0.6)
        cuts(cell, 1, landing - 0.15, LOGIC_GATE_Y - 0.13, landing + 0.15, LOGIC_GATE_Y + 0.13, margin=0.0)

    # the transmission gate's NMOS gate to vdd, PMOS gate to vss
    pass_n.gate([1, 2], LOGIC_N_Y + 2.33, reach=[3.95])
    stack(cell, 3.8, LOGIC_N_Y + 2.33, 1, 3)
    box(cell, "metal3", 3.65, LOGIC_N_Y + 2.33, 3.95, VDD_RAIL[1] - 0.1)
    cuts(cell, 2, 3.65, VDD_RAIL[0] + 0.1, 3.95, VDD_RAIL[1] - 0.1)
    pass_p.gate([1, 2], LOGIC_P_Y - 0.33, reach=[4.7])
    stack(cell, 4.5, LOGIC_P_Y - 0.33, 1, 3)
    box(cell, "metal3", 4.35, VSS_RAIL[0] + 0.1, 4.65, LOGIC_P_Y - 0.33)
    cuts(cell, 2, 4.35, VSS_RAIL[0] + 0.1, 4.65, VSS_RAIL[1] - 0.1)

    # rails in the middle of the pair
    box(cell, "metal3", -2.5, VT_RAIL[0], 2.5, VT_RAIL[1])
    cuts(cell, 2, -2.5, VT_RAIL[0], 2.5, VT_RAIL[1])
    cuts(cell, 3, -2.5, VT_RAIL[0], 2.5, VT_RAIL[1])
    box(cell, "metal3", -3.0, VSS_RAIL[0] + 0.1, 3.0, VSS_RAIL[1])
    cuts(cell, 2, -3.0, VSS_RAIL[0] + 0.1, 3.0, VSS_RAIL[1])
    cuts(cell, 3, -3.0, VSS_RAIL[0] + 0.1, 3.0, VSS_RAIL[1])
    return cell


def park_devices(cell, devices, middle):
    """The true output's park NMOS and the complement's park PMOS, both on the output riser, outer side."""
    low = Mos(cell, devices["low"], 2, 2.0, middle - INNER - 25.32, PULLDOWN_Y)
    low.strap([1], PULLDOWN_Y + 0.1, PULLDOWN_Y + 0.8,
              (middle - INNER - 25.2, PULLDOWN_Y + 0.05, low.right, PULLDOWN_Y + 0.85))
    cuts(cell, 2, middle - INNER - 25.2, PULLDOWN_Y + 0.05, middle - INNER - 24.2, PULLDOWN_Y + 0.85)
    low.strap([0, 2], PULLDOWN_Y + 1.3, PULLDOWN_Y + 1.95, (low.x, PULLDOWN_Y + 1.25, low.right, VSS_RAIL[1]))
    low.gate([0, 1], PULLDOWN_Y - 0.33, reach=[middle - INNER - 26.6])
    stack(cell, middle - INNER - 26.6, PARK_Y, 1, 4)

    # 6 um fingers as in the schematic, so its well rises above the vt row
    keep = Mos(cell, devices["keep"], 4, 6.0, middle + INNER + 24.0, VT_ROW_Y)
    box(cell, "nwell", keep.x - 0.31, VT_ROW_Y, keep.right + 0.31, VT_ROW_Y + 6.8)
    keep.strap(evens(keep), VT_ROW_Y + 0.05, VT_ROW_Y + 2.7, (keep.x, VT_RAIL[1], keep.right, VT_ROW_Y + 2.75))
    keep.strap(odds(keep), VT_ROW_Y + 3.25, VT_ROW_Y + 5.75, (keep.x, VT_ROW_Y + 3.2, keep.right, VT_ROW_Y + 5.8))
    cuts(cell, 2, middle + INNER + 24.2, VT_ROW_Y + 3.2, middle + INNER + 25.2, VT_ROW_Y + 5.8)
    reach = middle + INNER + 28.3
    keep.gate(range(4), VT_ROW_Y + 6.33, reach=[reach])
    wire(cell, "metal1", [(reach, VT_ROW_Y + 6.33), (reach, KEEPOFF_Y)], 0.26)
    stack(cell, reach, KEEPOFF_Y, 1, 4)


def output_stage(devices):
    library = gdstk.Library("anaphix")
    for device in devices.values():
        library.add(device)
    column = driver(library, devices)
    half = pair(library, devices, column)
    top = library.new_cell("output_stage")
    middles = (EDGE + PAIR / 2, EDGE + 3 * PAIR / 2)
    for middle in middles:
        top.add(gdstk.Reference(half, (middle, 0)))
        park_devices(top, devices, middle)

    # wells, taps and rails across the whole block
    box(top, "nwell", 0, VT_TAP_Y - 0.24, WIDTH, VT_ROW_Y + 4.6)
    box(top, "nwell", 0, LOGIC_P_Y - 0.4, WIDTH, VDD_TAP_Y + 1.24)
    top.add(gdstk.Reference(devices["vt_tap"], (0.5, VT_TAP_Y)))
    top.add(gdstk.Reference(devices["vss_tap"], (0.5, VSS_TAP_Y)))
    top.add(gdstk.Reference(devices["vdd_tap"], (0.5, VDD_TAP_Y)))
    for rail, tap in ((VT_RAIL, VT_TAP_Y), (VSS_RAIL, VSS_TAP_Y), (VDD_RAIL, VDD_TAP_Y)):
        box(top, "metal2", 0.5, rail[0], WIDTH - 0.5, rail[1])
        cuts(top, 1, 0.6, tap + 0.1, WIDTH - 0.6, tap + 0.9)
    box(top, "metal4", 0.5, VT_WIDE[0], WIDTH - 0.5, VT_WIDE[1])
    box(top, "metal4", 0.5, VSS_WIDE[0], WIDTH - 0.5, VSS_WIDE[1])
    for y in (PARK_Y, PGFREE_Y, KEEPOFF_Y, RELEASE_Y):
        box(top, "metal4", 0.5, y - 0.15, WIDTH - 0.5, y + 0.15)

    # ports
    labels = [
        ("pt", "metal3", middles[0], TOP - 0.3), ("pd", "metal3", middles[1], TOP - 0.3),
        ("phit", "metal3", middles[0] - INNER - 16.0, 0.5), ("phitb", "metal3", middles[0] + INNER + 16.0, 0.5),
        ("phid", "metal3", middles[1] - INNER - 16.0, 0.5), ("phidb", "metal3", middles[1] + INNER + 16.0, 0.5),
        ("vt", "metal4", 1.0, VT_WIDE[0] + 0.5), ("vss", "metal4", 1.0, VSS_WIDE[0] + 0.3),
        ("vdd", "metal2", 1.0, sum(VDD_RAIL) / 2), ("park", "metal4", 1.0, PARK_Y),
        ("pgfree", "metal4", 1.0, PGFREE_Y), ("keepoff", "metal4", 1.0, KEEPOFF_Y),
        ("release", "metal4", 1.0, RELEASE_Y),
    ]
    for text, layer, x, y in labels:
        number, datatype = PIN_TEXT[layer]
        top.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    return library


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/output_stage.gds")
    devices = kit_devices(DEVICES, target.parent.parent / "devices")
    library = output_stage(devices)
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(target))


if __name__ == "__main__":
    main()
