# Anaphix

Anaphix is a four-phase non-overlapping clock generator on IHP SG13G2 for the switch array of a capacitive
nanoelectrode sensor. It makes PhiT and PhiD, which never overlap, and their complements PhiTB and PhiDB, at 30 to
350 MHz. Every output swings from 0 to vt, a rail that the sensor's board supplies at 0.7 to 1.2 V, into 1 nH with
0.6 ohm in series and 1 pF. The core runs from vdd (1.08 to 1.32 V, sg13_lv devices, 0 to 85 C).

The pull-up PMOS of every output has its gate AC-coupled through a cap_cmim and clamped at vt by a cross-coupled
PMOS pair, so its overdrive is the same at any vt. A park state holds every coupled gate at vt while en is low or
vdd is absent. In the power-up runs below, no supply order and no first edge after en takes an oxide past 1.45 V
or lets the phases overlap.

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

Every figure below comes from the schematic with estimated wire loads (no layout is drawn yet), from the sign-off
run that CI makes, `signoff run signoff/anaphix.toml`, and names its bench. The worst value over the row's
corners and conditions is given. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C, passives wcs) and fast
(ff, 1.32 V, 0 C, passives bcs), and vt is 1.2 V where a row does not set it.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Ring, highest frequency, typical | 960 MHz or more | 1264 MHz | tt | frequency |
| Ring, lowest frequency, typical | 320 MHz or less | 215 MHz | tt | frequency |
| Ring, highest frequency, slow | 700 MHz or more | 789 MHz | slow | frequency |
| Ring, lowest frequency, fast | 480 MHz or less | 315 MHz | fast | frequency |
| Highest output frequency | 350 MHz or more | 394 MHz | slow | frequency |
| Lowest output frequency | 30 MHz or less | 19.7 MHz | fast | frequency |
| Largest step, 30 to 350 MHz | 20 % or less | 7.5 % | slow | frequency |
| Codes that do not slow down | 0 | 0 | every corner | frequency |
| Gap at 350 MHz, gap code 0, 10 % of vt, 40 mismatch samples | 60 ps or more | 243 ps | slow, 0 C, vt 0.7 V | outputs |
| High level before each phase ends, vt 0.7 to 1.2 V | within 25 mV | 1.1 mV | slow, 30 MHz, vt 1.2 V | outputs |
| Edge, 10 to 90 %, 350 MHz | 250 ps or less | 175 ps | slow, 85 C, vt 0.7 V | outputs |
| Complement skew at 50 % | 40 ps or less | 12 ps | slow, 350 MHz, vt 0.7 V | outputs |
| Core plus vt power, 350 MHz | 7 mW or less | 3.75 mW | tt, vt 1.2 V | chain |
| Whole circuit, errors, typical | 0 | 0 | tt, 60 and 350 MHz | chain |
| Whole circuit, errors, every corner | 0 | 0 | every corner, 60 and 350 MHz | chain |
| Output cycles from en to settled | 4 or less | 1 | every corner | chain |
| Overlap from power-up to settling | 0 ps | 0 ps | every corner | chain |
| Model frequency against transistors | 5 % or less | not built | | frequency |
| Period jitter at 350 MHz (stretch) | 2 ps rms or less | not built | | frequency |
| Sequencer bench, reset test, flow | | not built | | logic, flow |

The project's own rows, for the design review's runs:

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Overlap with vt up and vdd at 0, and vdd removed while running | 0 ps | 0 ps | every corner, 0 and 85 C | powerup |
| Gate-source voltage of the output devices, every pg preset to vt | 1.45 V or less | 1.36 V | fast, 0 C, vt 1.2 V | powerup |
| Gate-drain voltage of the output devices | 1.45 V or less | 1.39 V | slow, 0 C, vt 1.2 V | powerup |
| Overlap at 350 MHz, gap codes 0 to 5 | 0 ps | 0 ps | every corner | outputs |
| Periods without one pulse per phase, 350 MHz, gap codes 0 to 2 | 0 | 0 | every corner | outputs |
| Divider at ring code 0 | 0 errors | 0 | every corner | frequency |

The whole circuit at typical, 350 MHz and vt 1.2 V, from power-up through the park state and en (the main job,
`make main`, schematic):

![The four phases at the loads](doc/phases_350mhz_tt.png)

## Getting started

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (the PSP models compiled for ngspice),
Python 3.11 and `signoff`, the sign-off tool that judges every row of the specification. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the list of open items,
`signoff/pending`. On a fresh machine:

```
make setup main    # whole circuit at typical, 350 MHz, vt 1.2 V: build/phases.png shows the four phases
make setup test    # tests of the measurement code
```

`make signoff` runs the whole sign-off (about 22 minutes on 8 cores), and `make frequency`, `make outputs` or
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
