#!/usr/bin/env python3
"""Anaphix divider layout: one row of the kit's MOS PCells, placed and wired by hand."""

import sys
from pathlib import Path

import gdstk

from draw import PIN_TEXT, Mos, box, cuts, kit_devices

# row, bottom to top
PTAP_Y = 0.0
VSS_RAIL = (0.0, 0.62)
N_TOP = 1.6
GATE_Y = 2.05
P_BOTTOM = 2.5
VDD_RAIL = (4.2, 5.2)
NTAP_Y = 4.6
WELL = (P_BOTTOM - 0.31, NTAP_Y + 0.84)

# Every NMOS ends at N_TOP and every PMOS starts at P_BOTTOM, so that their gates meet on one gate line,
# whatever their widths. Jumpers cross a row at these heights: Metal1 between neighbouring stripes, Metal2 over
# other stripes. N_LOW runs under the narrow NMOS of the latches.
N_JUMP, N_LOW, P_JUMP = 1.45, 1.0, 2.65

# one-finger and two-finger columns, with 0.21 um of space to the next
COLUMN, WIDE = 1.02, 1.53
LEFT = 0.6

# Metal4 tracks over the row, shared by nets that do not overlap; Metal3 drops from each pin to its track
TRACK_Y = [0.3 + 0.48 * index for index in range(9)]


def column_width(*widths):
    return WIDE if any(fingers(width, limit) == 2 for width, limit in widths) else COLUMN


def fingers(width, limit):
    return 1 if width <= limit else 2


class Row:
    """The devices and wires of the row, with the pins of each net on the gate line."""

    def __init__(self, library, cell, folder):
        self.library, self.cell, self.folder = library, cell, folder
        self.devices, self.pins, self.right = {}, {}, 0.0

    # devices
    def device(self, kind, params):
        name = "_".join([kind, *params.values()]).replace(".", "p")
        if name not in self.devices:
            self.devices[name] = kit_devices({name: (kind, params)}, self.folder)[name]
            self.library.add(self.devices[name])
        return self.devices[name]

    def nmos(self, x, width, count=None):
        count = count or fingers(width, 0.75)
        device = self.device("nmos", {"w": f"{width:g}u", "l": "0.13u", "ng": str(count)})
        return Mos(self.cell, device, count, width / count, x, N_TOP - width / count)

    def pmos(self, x, width, count=None):
        count = count or fingers(width, 1.5)
        device = self.device("pmos", {"w": f"{width:g}u", "l": "0.13u", "ng": str(count)})
        return Mos(self.cell, device, count, width / count, x, P_BOTTOM)

    # wiring
    def gate(self, contact, n=None, p=None):
        """Poly from every finger of n and p to the gate line, joined over a contact at x = contact."""
        xs = [contact]
        for mos, low, high in ((n, N_TOP + 0.1, GATE_Y), (p, GATE_Y, P_BOTTOM - 0.1)):
            for index in range(mos.fingers if mos else 0):
                x = mos.finger(index)
                xs.append(x)
                box(self.cell, "poly", x - 0.065, low, x + 0.065, high)
        box(self.cell, "poly", min(min(xs) - 0.065, contact - 0.15), GATE_Y - 0.15,
            max(max(xs) + 0.065, contact + 0.15), GATE_Y + 0.15)
        box(self.cell, "cont", contact - 0.08, GATE_Y - 0.08, contact + 0.08, GATE_Y + 0.08)
        box(self.cell, "metal1", contact - 0.155, GATE_Y - 0.15, contact + 0.155, GATE_Y + 0.15)

    def rails(self, n=None, p=None, n_stripes=None, p_stripes=None):
        if n:
            n.extend(n_stripes if n_stripes is not None else list(range(0, n.fingers + 1, 2)), VSS_RAIL[1])
        if p:
            p.extend(p_stripes if p_stripes is not None else list(range(0, p.fingers + 1, 2)), VDD_RAIL[0])

    def through(self, x, low=N_TOP - 0.1, high=P_BOTTOM + 0.1):
        """A drain stripe carried across the gate line in Metal1."""
        box(self.cell, "metal1", x - 0.08, low, x + 0.08, high)

    def bar(self, x0, x1):
        """Metal1 along the gate line from a stripe at x0 to a gate contact at x1."""
        box(self.cell, "metal1", x0 - 0.08, GATE_Y - 0.15, x1 + 0.155, GATE_Y + 0.15)

    def jump(self, y, x0, x1):
        box(self.cell, "metal1", x0 - 0.08, y - 0.08, x1 + 0.08, y + 0.08)

    def via1(self, x, y):
        """Via1 on a stripe. At the jumper heights its Metal1 runs 0.45 um along the stripe, away from the gate
        line, so that a lone drain stripe keeps its minimum area."""
        low, high = (0.145, 0.145) if y in (GATE_Y, N_LOW) else (0.305, 0.145) if y < GATE_Y else (0.145, 0.305)
        box(self.cell, "metal1", x - 0.105, y - low, x + 0.105, y + high)
        box(self.cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def metal2(self, points, vias=()):
        """Metal2 0.2 um wide through points, reaching 0.15 um past its two ends, with Via1 at vias."""
        last = len(points) - 2
        for index, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
            ends = (0.15 if index == 0 else 0.1, 0.15 if index == last else 0.1)
            if y0 == y1:
                low, high = (ends if x0 <= x1 else ends[::-1])
                box(self.cell, "metal2", min(x0, x1) - low, y0 - 0.1, max(x0, x1) + high, y0 + 0.1)
            else:
                low, high = (ends if y0 <= y1 else ends[::-1])
                box(self.cell, "metal2", x0 - 0.1, min(y0, y1) - low, x0 + 0.1, max(y0, y1) + high)
        for x, y in vias:
            self.via1(x, y)

    def pin(self, net, x):
        """Via1 on the gate line at x under a Metal2 bar, where the net's Metal3 drop lands."""
        if net is None:
            return
        self.via1(x, GATE_Y)
        box(self.cell, "metal2", x - 0.145, GATE_Y - 0.25, x + 0.145, GATE_Y + 0.25)
        self.pins.setdefault(net, []).append(x)

    # gates
    def inverter(self, x, a, y, wn, wp):
        """Inverter in one column. An input of None leaves the gate to a bar from the gate before it."""
        n, p = self.nmos(x, wn), self.pmos(x, wp)
        self.gate(x + 0.15, n, p)
        self.rails(n, p)
        self.through(x + 0.66)
        self.pin(a, x + 0.15)
        self.pin(y, x + 0.66)
        return x + column_width((wn, 0.75), (wp, 1.5))

    def nand(self, x, inputs, y, wn, wp):
        """NAND of inputs, listed from the output side to ground: series NMOS, parallel PMOS."""
        columns = [x + COLUMN * index for index in range(len(inputs))]
        for index, (left, net) in enumerate(zip(columns, reversed(inputs))):
            n, p = self.nmos(left, wn), self.pmos(left, wp)
            self.gate(left + 0.15, n, p)
            self.rails(n if index == 0 else None, p, [0], [0])
            if index:
                self.jump(N_JUMP, left - COLUMN + 0.66, left + 0.15)
            self.pin(net, left + 0.15)
        self.through(columns[-1] + 0.66)
        self.metal2([(columns[0] + 0.66, P_JUMP), (columns[-1] + 0.66, P_JUMP)],
                    [(left + 0.66, P_JUMP) for left in columns])
        self.pin(y, columns[-1] + 0.66)
        return columns[-1] + COLUMN

    def nor(self, x, a, b, y, wn, wp):
        """NOR2: series PMOS with a on the output side, parallel NMOS. Two-finger PMOS keep their middle stripe
        toward the output."""
        step = column_width((wp, 1.5))
        left, right = x, x + step
        pb, pa = self.pmos(left, wp), self.pmos(right, wp)
        nb, na = self.nmos(left, wn), self.nmos(right, wn)
        self.gate(left + 0.15, nb, pb)
        self.gate(right + 0.15, na, pa)
        self.rails(nb, None, [0])
        self.rails(na, None, [0])
        if pb.fingers == 1:
            self.rails(None, pb, None, [0])
            self.jump(P_JUMP, left + 0.66, right + 0.15)
        else:
            self.rails(None, pb)
            self.metal2([(left + 0.66, P_JUMP), (right + 1.17, P_JUMP)],
                        [(left + 0.66, P_JUMP), (right + 0.15, P_JUMP), (right + 1.17, P_JUMP)])
        self.through(right + 0.66)
        self.metal2([(left + 0.66, N_JUMP), (right + 0.66, N_JUMP)], [(left + 0.66, N_JUMP), (right + 0.66, N_JUMP)])
        self.pin(b, left + 0.15)
        self.pin(a, right + 0.15)
        self.pin(y, right + 0.66)
        return right + step

    def latch(self, x, d, e, eb, q, qb, wn=0.72, wp=1.0, wno=0.5, wpo=1.0):
        """Static latch, transparent while e is high. Columns by gate: d, eb, e, q and the output inverter on qb."""
        c1, c2, c3, c4, c5 = (x + COLUMN * index for index in range(5))
        pi1, ni1 = self.pmos(c1, wp), self.nmos(c1, wn)
        pi2, nf2 = self.pmos(c2, wp), self.nmos(c2, 0.3)
        pf2, ni2 = self.pmos(c3, 0.3), self.nmos(c3, wn)
        pf1, nf1 = self.pmos(c4, 0.3), self.nmos(c4, 0.3)
        po, no = self.pmos(c5, wpo), self.nmos(c5, wno)
        for left, n, p in ((c1, ni1, pi1), (c2, nf2, pi2), (c3, ni2, pf2), (c4, nf1, pf1), (c5, no, po)):
            self.gate(left + 0.15, n, p)
        self.rails(ni1, pi1, [0], [0])
        self.rails(nf1, pf1, [0], [1])
        self.rails(no, po)

        # a, c: the PMOS stacks; qb: both tri-state outputs
        self.jump(P_JUMP, c1 + 0.66, c2 + 0.15)
        self.jump(P_JUMP, c3 + 0.66, c4 + 0.15)
        self.through(c2 + 0.66)
        self.jump(N_JUMP, c2 + 0.66, c3 + 0.15)
        self.jump(P_JUMP, c2 + 0.66, c3 + 0.15)

        # b and f: the NMOS stacks, f under the narrow devices
        self.metal2([(c1 + 0.66, N_JUMP), (c3 + 0.66, N_JUMP)], [(c1 + 0.66, N_JUMP), (c3 + 0.66, N_JUMP)])
        for stripe in (c2 + 0.15, c4 + 0.66):
            box(self.cell, "metal1", stripe - 0.08, N_LOW, stripe + 0.08, N_TOP - 0.1)
        self.metal2([(c2 + 0.15, N_LOW), (c4 + 0.66, N_LOW)], [(c2 + 0.15, N_LOW), (c4 + 0.66, N_LOW)])

        # qb over to the output inverter, q back to the feedback column
        self.metal2([(c3 + 0.15, P_JUMP), (c5 + 0.15, P_JUMP), (c5 + 0.15, GATE_Y)],
                    [(c3 + 0.15, P_JUMP), (c5 + 0.15, GATE_Y)])
        self.through(c5 + 0.66)
        self.metal2([(c5 + 0.66, N_JUMP), (c4 + 0.15, N_JUMP), (c4 + 0.15, GATE_Y)],
                    [(c5 + 0.66, N_JUMP), (c4 + 0.15, GATE_Y)])

        self.pin(d, c1 + 0.15)
        self.pin(eb, c2 + 0.15)
        self.pin(qb, c2 + 0.66)
        self.pin(e, c3 + 0.15)
        self.pin(q, c5 + 0.66)
        return c5 + COLUMN

    def toggle(self, x, clk, enb, tap, wn, wp, tap_wn, tap_wp):
        """TSPC toggle stage and its tap inverter. Columns by gate: out, clk, x, clk, enb, clk, y, then the
        inverter."""
        c1, c2, c3, c4 = (x + COLUMN * index for index in range(4))
        c5 = c4 + WIDE
        c6 = c5 + WIDE
        c7, c8 = c6 + COLUMN, c6 + 2 * COLUMN
        p1, n1 = self.pmos(c1, wp), self.nmos(c1, wn)
        p2, n3 = self.pmos(c2, wp), self.nmos(c2, wn)
        n2 = self.nmos(c3, wn)
        p3 = self.pmos(c4, 2 * wp, 2)
        pr, nr = self.pmos(c5, 2 * wp, 2), self.nmos(c5, 0.3)
        n5 = self.nmos(c6, wn)
        p4, n4 = self.pmos(c7, wp), self.nmos(c7, wn)
        self.gate(c1 + 0.15, n1, p1)
        self.gate(c2 + 0.15, n3, p2)
        self.gate(c3 + 0.15, n2)
        self.gate(c4 + 0.15, None, p3)
        self.gate(c5 + 0.15, nr, pr)
        self.gate(c6 + 0.15, n5)
        self.gate(c7 + 0.15, n4, p4)
        self.rails(n1, p1, [0], [0])
        self.rails(n3, None, [0])
        self.rails(nr, pr, [1])
        self.rails(n5, p4, [0], [0])

        # a and c: the series stacks of the first two parts
        self.jump(P_JUMP, c1 + 0.66, c2 + 0.15)
        self.jump(N_JUMP, c2 + 0.66, c3 + 0.15)

        # x: p2's drain down to the gate line and on to n2's gate, n1's drain over in Metal2
        self.through(c2 + 0.66, GATE_Y - 0.15)
        self.bar(c2 + 0.66, c3 + 0.15)
        self.metal2([(c1 + 0.66, N_JUMP), (c2 + 0.92, N_JUMP), (c2 + 0.92, GATE_Y)],
                    [(c1 + 0.66, N_JUMP), (c2 + 0.92, GATE_Y)])

        # b: both sides of p3 and the middle of pr
        self.metal2([(c4 + 0.15, P_JUMP), (c5 + 0.66, P_JUMP)],
                    [(c4 + 0.15, P_JUMP), (c4 + 1.17, P_JUMP), (c5 + 0.66, P_JUMP)])

        # y: n2, p3, the reset device and the output gate
        self.through(c4 + 0.66, N_JUMP - 0.08)
        self.jump(N_JUMP, c3 + 0.66, c5 + 0.15)
        self.metal2([(c5 + 0.15, N_JUMP), (c7 + 0.15, N_JUMP), (c7 + 0.15, GATE_Y)],
                    [(c5 + 0.15, N_JUMP), (c7 + 0.15, GATE_Y)])

        # d, and out into the tap inverter
        self.jump(N_JUMP, c6 + 0.66, c7 + 0.15)
        self.through(c7 + 0.66)
        self.bar(c7 + 0.66, c8 + 0.15)
        out = f"{tap}_out"
        self.pin(out, c1 + 0.15)
        self.pin(out, c7 + 0.66)
        for left in (c2, c4, c6):
            self.pin(clk, left + 0.15)
        self.pin(enb, c5 + 0.15)
        return self.inverter(c8, None, tap, tap_wn, tap_wp)

    # nets
    def route(self, net, track, edge=None):
        """Metal3 drops from every pin of the net to its Metal4 track, and the track across them. A port's track
        carries its label and reaches the edge named (left or right), or gets a stub of its own (stub), or keeps
        its span (track)."""
        y = TRACK_Y[track]
        xs = self.pins[net]
        for x in xs:
            low, high = min(GATE_Y, y), max(GATE_Y, y)
            if high - low < 0.45:
                low, high = (low, low + 0.45) if y >= GATE_Y else (high - 0.45, high)
            box(self.cell, "metal3", x - 0.1, low - 0.15, x + 0.1, high + 0.15)
            box(self.cell, "via2", x - 0.095, GATE_Y - 0.095, x + 0.095, GATE_Y + 0.095)
            box(self.cell, "via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        start, end = min(xs) - 0.15, max(xs) + 0.15
        if edge == "left":
            start = 0.0
        elif edge == "right":
            end = self.right
        elif edge == "stub":
            start, end = start - 0.3, end + 0.9
        box(self.cell, "metal4", start, y - 0.1, end, y + 0.1)
        if edge:
            number, datatype = PIN_TEXT["metal4"]
            where = start + 0.2 if edge == "left" else end - 0.2
            self.cell.add(gdstk.Label(net, (where, y), layer=number, texttype=datatype))


# net, Metal4 track and where its port's label goes
# Each toggle stage's out node floats while its clock is low, so its feedback track runs on track 0, with no
# switching track beside it. On track 3, next to tap2 and clk, it took 1.3 to 1.6 fF of coupling to them.
TRACKS = [
    ("clk", 4, "left"), ("tap2_out", 0, None), ("enb", 6, None), ("en", 8, "left"), ("tap2", 2, None),
    ("q4_out", 0, None), ("q4", 5, "track"), ("q8_out", 0, None), ("q8", 7, "track"), ("tap16_out", 0, None),
    ("tap16", 4, None), ("q16n", 3, None), ("q16", 1, "stub"), ("q2", 1, "stub"), ("master", 0, None),
    ("masterb", 1, None), ("div0", 3, "stub"), ("div1", 3, "stub"), ("held0", 6, None), ("held1", 0, None),
    ("low24", 1, None), ("low816", 3, None), ("windowb", 3, None), ("slave", 1, None), ("slaveb", 8, None),
    ("sel0b", 6, None), ("sel0", 3, None), ("sel1b", 0, None), ("sel1", 1, None), ("pick2", 8, None),
    ("pick4", 0, None), ("pick8", 6, None), ("pick16", 2, None), ("pick24", 5, None), ("pick816", 3, None),
    ("clkout", 7, "right"),
]


def divider(library, folder):
    cell = library.new_cell("divider")
    row = Row(library, cell, folder)
    x = LEFT

    # ripple chain, the first stage at the clk edge
    x = row.toggle(x, "clk", "enb", "tap2", 0.6, 0.9, 0.6, 1.2)
    x = row.inverter(x, "en", "enb", 1.0, 2.0)
    x = row.toggle(x, "tap2", "enb", "q4", 0.4, 0.6, 0.5, 1.0)
    x = row.toggle(x, "q4", "enb", "q8", 0.4, 0.6, 0.5, 1.0)
    x = row.toggle(x, "q8", "enb", "tap16", 0.4, 0.6, 0.5, 1.0)

    # tap buffers
    x = row.inverter(x, "tap16", "q16n", 0.5, 1.0)
    row.bar(x - COLUMN + 0.66, x + 0.15)
    x = row.inverter(x, None, "q16", 1.5, 3.0)
    x = row.inverter(x, "tap2", None, 0.6, 1.2)
    row.bar(x - COLUMN + 0.66, x + 0.15)
    x = row.inverter(x, None, "q2", 1.5, 3.0)

    # select register
    x = row.nand(x, ["q16n", "en"], "master", 0.5, 0.72)
    row.bar(x - COLUMN + 0.66, x + 0.15)
    x = row.inverter(x, None, "masterb", 0.36, 0.72)
    x = row.latch(x, "div0", "master", "masterb", "held0", None, 0.36, 0.5)
    x = row.latch(x, "div1", "master", "masterb", "held1", None, 0.36, 0.5)
    x = row.nor(x, "tap2", "q4", "low24", 0.5, 1.5)
    x = row.nor(x, "q8", "tap16", "low816", 0.5, 1.5)
    x = row.nand(x, ["low24", "low816", "en"], "windowb", 0.72, 0.5)
    x = row.nand(x, ["windowb", "en"], "slave", 0.72, 1.12)
    row.bar(x - COLUMN + 0.66, x + 0.15)
    x = row.inverter(x, None, "slaveb", 0.5, 1.0)
    x = row.latch(x, "held0", "slave", "slaveb", "sel0", "sel0b")
    x = row.latch(x, "held1", "slave", "slaveb", "sel1", "sel1b")

    # tap mux
    x = row.nand(x, ["tap2", "sel1b", "sel0b"], "pick2", 0.72, 0.72)
    x = row.nand(x, ["q4", "sel1b", "sel0"], "pick4", 0.72, 0.72)
    x = row.nand(x, ["q8", "sel1", "sel0b"], "pick8", 0.72, 0.72)
    x = row.nand(x, ["tap16", "sel1", "sel0"], "pick16", 0.72, 0.72)
    x = row.nand(x, ["pick2", "pick4"], "pick24", 0.72, 1.12)
    x = row.nand(x, ["pick8", "pick16"], "pick816", 0.72, 1.12)
    x = row.nor(x, "pick24", "pick816", None, 0.72, 2.24)
    row.bar(x - WIDE + 0.66, x + 0.15)
    x = row.inverter(x, None, "clkout", 1.0, 2.0)
    row.right = x + LEFT - 0.21

    # nets on their tracks, ports labelled
    for net, track, edge in TRACKS:
        row.route(net, track, edge)

    # wells, ties and rails along the whole row
    width = row.right
    box(cell, "nwell", 0.0, WELL[0], width, WELL[1])
    # ntap1's nBuLay is its active area and 0.24 um more, so 0.6 um is long enough for NBL.a
    cell.add(gdstk.Reference(row.device("ptap1", {"w": f"{width - 0.4:g}u", "l": "0.5u"}), (0.2, PTAP_Y)))
    cell.add(gdstk.Reference(row.device("ntap1", {"w": f"{width - 0.4:g}u", "l": "0.6u"}), (0.2, NTAP_Y)))
    for (low, high), strap, net in ((VSS_RAIL, (0.15, 0.47), "vss"), (VDD_RAIL, (NTAP_Y + 0.05, NTAP_Y + 0.55), "vdd")):
        box(cell, "metal1", 0.0, low, width, high)
        box(cell, "metal2", 0.0, strap[0], width, strap[1])
        cuts(cell, 1, 0.3, strap[0], width - 0.3, strap[1], margin=0.0)
        number, datatype = PIN_TEXT["metal2"]
        cell.add(gdstk.Label(net, (0.5, sum(strap) / 2), layer=number, texttype=datatype))
    return row


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/divider.gds")
    library = gdstk.Library("anaphix")
    divider(library, target.parent.parent / "devices" / "divider")
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(target))


if __name__ == "__main__":
    main()
