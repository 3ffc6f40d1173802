"""Divider bench: the drawn divider alone with clk above the ring's top, every tap and every divide setting counted
against the clk edges."""

import os
import sys
from pathlib import Path

import numpy as np

from . import model, ngspice, waveform

MODEL_TABLES = "doc/model"
# clk runs 10 % above the model's code 0, which comes from the ring's schematic with estimated wire loads, to cover
# the drawn ring and the model's own error.
MARGIN = 1.10
TAPS = {"q2": 2, "q4": 4, "q8": 8, "q16": 16}
OUTPUTS = [*TAPS, "clkout"]

# Where each tap's edges come from: a toggle stage changes on its clock's rising edge, a buffer follows its input.
# Each stage is much faster than its own clock's period, but the ripple reaches q16 up to two clk periods late at
# fast, so edges are traced stage by stage back to clk.
CHAIN = {"tap2": ("clk", True), "q4": ("tap2", True), "q8": ("q4", True), "tap16": ("q8", True),
         "q2": ("tap2", False), "q16": ("tap16", False)}
# clkout must repeat each edge of the tap that the setting in force selects within half a clk period
MUX_INPUTS = {2: "tap2", 4: "q4", 8: "q8", 16: "tap16"}
MUX_WINDOW = 0.5
RUNT = (0.3, 0.7)                # an excursion past the first share of vdd that turns back before the second

# The divide bits start at /16 with en low, where both latches of the select register are open. Each later setting
# is written a few clk periods after a rising q16, as the sequencer does, so the master takes it while q16 is high
# and the mux follows it from the first clk edge of the next count. /16 to /2 comes first because the code then has
# to land inside the last clk period of a count, just before tap2 rises.
SETTINGS = [(16, 1), (2, 17), (4, 33), (8, 49)]
WRITE_AFTER = 3                  # clk periods after the rising q16 of the count before
LAST_EDGE = 65                   # the last clk edge judged, a /8 rise
SETTLE = 2.5                     # clk periods left for the ripple after the last edge judged
EN_RISE = 0.2e-9
FIRST_FALL = 0.35e-9             # clk rests high, as the ring's output does, and falls first
EDGE = 0.08                      # source edges, as a share of the period
STEPS_PER_PERIOD = 50
SAVED = ["clk", "en", "xdut.tap2", "xdut.tap16", *OUTPUTS]


def ring_top_mhz(corner, tables=MODEL_TABLES):
    """The ring's frequency at code 0 in the model's table of the corner."""
    rows = [row for row in model.read_table(Path(tables) / f"{corner}.csv") if row["code"] == 0]
    return rows[0]["frequency_mhz"] * rows[0]["ratio"]


def divide_bits(ratio):
    """div1, div0: 00 /2, 01 /4, 10 /8, 11 /16."""
    index = list(TAPS.values()).index(ratio)
    return index >> 1, index & 1


def edge_time(number, period):
    """When the source's clk edge of that number rises, counted from 1 after en."""
    return FIRST_FALL + period / 2 + (number - 1) * period


def bit_sources(period, vdd):
    """pwl levels of div1 and div0: the first setting from the start, each later one WRITE_AFTER periods after the
    rising q16 one count (16 edges) before the edge it is meant for."""
    lines = []
    for bit, name in enumerate(("div1", "div0")):
        points = [(0.0, divide_bits(SETTINGS[0][0])[bit])]
        for ratio, first in SETTINGS[1:]:
            moment = edge_time(first - 16, period) + WRITE_AFTER * period
            level = divide_bits(ratio)[bit]
            points += [(moment, points[-1][1]), (moment + 50e-12, level)]
        text = " ".join(f"{moment:.6g} {level * vdd:.4g}" for moment, level in points)
        lines += [f"v{name} {name}_src 0 pwl({text})", f"r{name} {name}_src {name} 100"]
    return "\n".join(lines)


def divider_deck(frequency, vdd):
    period = 1 / frequency
    edge = EDGE * period
    stop = edge_time(LAST_EDGE, period) + (SETTLE + 0.1) * period
    saved = " ".join(f"v({name})" for name in SAVED)
    body = f"""
vdd vdd 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} {FIRST_FALL - edge / 2:.6g} {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})
xbuffer clk_in clk vdd 0 divider_bench_inv wn=1.44u wp=2.24u
ven en_src 0 pwl(0 0 {EN_RISE:.4g} 0 {EN_RISE + 50e-12:.4g} {vdd})
ren en_src en 100
{bit_sources(period, vdd)}
xdut clk en div0 div1 q2 q4 q8 q16 clkout vdd 0 divider

* loads as in the circuit
* the ring's output wire and the top level's
cclk clk 0 6f
* clkout: the non-overlap generator's clock inverter and pass gate, each into a NAND4 input
xckb clkout clkb vdd 0 divider_bench_inv wn=1u wp=2u
xckt clkout clkt vdd 0 divider_bench_pass wn=1u wp=2u
xnandb clkb nandb vdd 0 divider_bench_inv wn=2.5u wp=1.5u
xnandt clkt nandt vdd 0 divider_bench_inv wn=2.5u wp=1.5u
cclkout clkout 0 3f
* q2: the gates of the four long-gap flip-flops
xflops q2 flops vdd 0 divider_bench_inv wn=2.88u wp=4u
cq2 q2 0 3f
* q16: the code register and the sequencer's clock tree
cq16 q16 0 23f

.subckt divider_bench_inv a y vdd vss wn=1u wp=2u
xn y a vss vss sg13_lv_nmos w={{wn}} l=0.13u as={{wn*0.34e-6}} ad={{wn*0.34e-6}} ps={{2*(wn+0.34e-6)}} pd={{2*(wn+0.34e-6)}}
xp y a vdd vdd sg13_lv_pmos w={{wp}} l=0.13u as={{wp*0.34e-6}} ad={{wp*0.34e-6}} ps={{2*(wp+0.34e-6)}} pd={{2*(wp+0.34e-6)}}
.ends divider_bench_inv

.subckt divider_bench_pass a y vdd vss wn=1u wp=2u
xn a vdd y vss sg13_lv_nmos w={{wn}} l=0.13u as={{wn*0.34e-6}} ad={{wn*0.34e-6}} ps={{2*(wn+0.34e-6)}} pd={{2*(wn+0.34e-6)}}
xp a vss y vdd sg13_lv_pmos w={{wp}} l=0.13u as={{wp*0.34e-6}} ad={{wp*0.34e-6}} ps={{2*(wp+0.34e-6)}} pd={{2*(wp+0.34e-6)}}
.ends divider_bench_pass

.control
save {saved}
tran {period / STEPS_PER_PERIOD:.4g} {stop:.6g}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata divider.txt {saved}
.endc
"""
    return ngspice.deck(f"divider alone, clk at {frequency / 1e6:.1f} MHz, /16 then /2, /4 and /8", body)


def expected_edges(settings, last):
    """Numbers of the clk edges on which an output at the settings' ratios changes level, up to edge last.
    settings lists (ratio, first edge) pairs, each ratio holding from its first edge to the next one's."""
    found = []
    for (ratio, first), (_, following) in zip(settings, [*settings[1:], (None, last + 1)]):
        found += range(first, min(following, last + 1), ratio // 2)
    return found


def output_errors(causes, settings, last):
    """Edges of an output that its ratios do not call for, and those they call for that it missed, up to clk edge
    last. causes holds the number of the clk edge behind each of the output's edges."""
    causes = [cause for cause in causes if cause <= last]
    wanted = set(expected_edges(settings, last))
    return len(wanted.symmetric_difference(causes)) + len(causes) - len(set(causes))


def trace(time, columns, level, start):
    """The rising clk edges and the edges of every tap after start, as (moment, rising, number of the clk edge
    behind it). A toggle's edge comes from its clock's last rise, a buffer's from its input's last edge, which must
    go the same way. An edge with no such source gets 0."""
    clk = waveform.crossings(time, columns["clk"], level, "rise")
    edges = {"clk": [(moment, True, number) for number, moment in enumerate(clk[clk > start], 1)]}
    for name, (source, toggles) in CHAIN.items():
        found = []
        for rising, edge in ((True, "rise"), (False, "fall")):
            for moment in waveform.crossings(time, columns[name], level, edge):
                if moment > start:
                    before = [(up, cause) for when, up, cause in edges[source] if when < moment and (up or not toggles)]
                    follows = before and (toggles or before[-1][0] == rising)
                    found.append((moment, rising, before[-1][1] if follows else 0))
        edges[name] = sorted(found)
    return edges


def mux_errors(edges, follower, settings, last, window):
    """Edges of the taps that the settings select, up to clk edge last, that follower does not repeat within
    window, and follower edges that repeat none. Returns the errors and the matched pairs of edges."""
    wanted = []
    for (ratio, first), (_, following) in zip(settings, [*settings[1:], (None, last + 1)]):
        wanted += [edge for edge in edges[MUX_INPUTS[ratio]] if first <= edge[2] < min(following, last + 1)]
    wanted.sort()
    if not wanted:
        return len(follower), []
    follower = [edge for edge in follower if edge[0] <= wanted[-1][0] + window]
    used, pairs = set(), []
    for edge in wanted:
        match = next((index for index, (moment, rising) in enumerate(follower) if index not in used
                      and rising == edge[1] and edge[0] < moment <= edge[0] + window), None)
        if match is not None:
            used.add(match)
            pairs.append((edge, follower[match]))
    return len(wanted) - len(pairs) + len(follower) - len(used), pairs


def measure(columns, vdd):
    """errors, each output's own count, clk_mhz and delay_ps, the longest time from a clk rise to an output edge
    that it caused."""
    columns = {name.removeprefix("xdut."): values for name, values in columns.items()}
    for name in ("time", *(name.removeprefix("xdut.") for name in SAVED)):
        if name not in columns:
            raise waveform.MeasurementError(f"no column {name}")
    time = columns["time"]
    enabled = waveform.crossings(time, columns["en"], vdd / 2, "rise")
    if not enabled.size:
        raise waveform.MeasurementError("en never rose")
    start = enabled[0]
    edges = trace(time, columns, vdd / 2, start)
    clk = [moment for moment, _, _ in edges["clk"]]
    if len(clk) < 2:
        raise waveform.MeasurementError("clk has fewer than two rising edges after en")
    period = float(np.median(np.diff(clk)))
    last = sum(moment <= time[-1] - SETTLE * period for moment in clk)

    found = {"clk_mhz": 1e-6 / period}
    delays = []
    for name, ratio in TAPS.items():
        found[f"{name}_errors"] = output_errors([cause for _, _, cause in edges[name]], [(ratio, 1)], last)
        delays += [moment - clk[cause - 1] for moment, _, cause in edges[name] if 1 <= cause <= last]
    follower = [(moment, True) for moment in waveform.crossings(time, columns["clkout"], vdd / 2, "rise")]
    follower += [(moment, False) for moment in waveform.crossings(time, columns["clkout"], vdd / 2, "fall")]
    errors, pairs = mux_errors(edges, sorted(edge for edge in follower if edge[0] > start), SETTINGS, last,
                               MUX_WINDOW * period)
    found["clkout_errors"] = errors
    delays += [moment - clk[edge[2] - 1] for edge, (moment, _) in pairs if edge[2] >= 1]
    for name in OUTPUTS:
        found[f"{name}_errors"] += _runts(time, columns[name], vdd, start)
    found["errors"] = sum(found[f"{name}_errors"] for name in OUTPUTS)
    found["delay_ps"] = max(delays) * 1e12 if delays else float("nan")
    return found


def _runts(time, volts, vdd, start):
    after = time > start
    return waveform.runts(time[after], volts[after], RUNT[0] * vdd, RUNT[1] * vdd)


def main():
    vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    _, _, folder = ngspice.signoff_files()
    frequency = MARGIN * ring_top_mhz(corner) * 1e6
    ngspice.run(divider_deck(frequency, vdd), "divider")
    for name, value in measure(waveform.read(folder / "divider.txt"), vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, waveform.MeasurementError, model.ModelError, KeyError, ValueError) as error:
        print(f"divider: {error!r}", file=sys.stderr)
        sys.exit(1)
