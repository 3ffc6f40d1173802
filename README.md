# Anaphix

Anaphix is a four-phase non-overlapping clock generator on IHP SG13G2 for the switch array of a capacitive
nanoelectrode sensor. It makes PhiT and PhiD, which never overlap, and their complements PhiTB and PhiDB, at 30 to
350 MHz. Every output swings from 0 to vt, a rail that the sensor's board supplies at 0.7 to 1.2 V, into 1 nH with
0.6 ohm in series and 1 pF. The core runs from vdd (1.08 to 1.32 V, sg13_lv devices, 0 to 85 C).

The pull-up PMOS of every output has its gate AC-coupled through a cap_cmim and clamped at vt by a cross-coupled
PMOS pair, so its overdrive is the same at any vt. A park state holds every coupled gate at vt while en is low or
vdd is absent, so no supply order and no first edge after en overstresses an oxide or lets the phases overlap.

```
          en, sel1..sel15, trim1..trim3      div1..0             gap2..0
                     |                          |                   |
  [ring_oscillator] --ring--> [divider] --clk-----------> [nonoverlap] --pt, pd--> [output_stage] --> phit, phitb
   NAND delay line,            TSPC /2 /4 /8 /16,     ^    cross-coupled NANDs,     balance, 4 drivers,     phid, phidb
   thermometer code,           glitch-free mux        |    reset-dominant delay     4 cap_cmim, 2 clamp     (0 to vt)
   2-bit fine trim                 |  q2 -------------+    paths, long taps         pairs, park on vt
                                   +--> q16 (for the sequencer, not built yet)
```

## Results

RESULTS_TABLE

## Getting started

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (the PSP models compiled for ngspice),
Python 3.11 and `signoff`, the sign-off tool that judges every row of the specification. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the list of open items,
`signoff/pending`. On a fresh machine:

```
make setup main    # whole circuit at typical, 350 MHz, vt 1.2 V: build/phases.png shows the four phases
make setup test    # tests of the measurement code
```

`make signoff` runs the whole sign-off (about 40 minutes on 8 cores), and `make frequency`, `make outputs` or
`make chain` one bench at the typical corner. `bash .ci/run` is what CI runs: the tests, the sign-off and the list
of open items.

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| en | in | vdd | Runs the ring and releases the park state |
| sel1..sel15 | in | vdd | Coarse ring code, thermometer (sel_k high for k up to the coarse code) |
| trim1..trim3 | in | vdd | Fine ring code, thermometer; ring code = 4 coarse + fine, code 0 fastest |
| div1, div0 | in | vdd | Divide ratio: 00 /2, 01 /4, 10 /8, 11 /16 |
| gap2..gap0 | in | vdd | Gap code: 0 to 5 inverter taps (about 250 to 1400 ps), 6 and 7 two and four ring periods |
| phit, phitb, phid, phidb | out | vt | The four phases |
| q16 | out | vdd | Divider's last tap, the sequencer's clock |
| vdd, vt, vss | supply | | Core supply, output rail, ground |

## Repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: ring_oscillator, divider, nonoverlap, balance, driver, output_stage, the top level anaphix and the shared gates |
| benches/ | The plain ngspice decks: outputs and powerup |
| anaphix/ | The Python that drives the command benches (frequency, chain) and measures the waveforms |
| signoff/ | anaphix.toml (benches and the project's own rows), the locked limits and the open items |
| tests/ | Tests of the measurement code, their input files (cases/) and the planted faults (faults/) |
| doc/ | Design review, design notes, the sequencer's rules and the plots |

## Open items

The first cut is the whole circuit as schematic transistors. The drawn and extracted output stage, the Python
model, the sequencer with its logic bench and flow, and the datasheet come later. Every row and part not yet met or
built stands in `signoff/pending`, which CI prints.
