# Anaphix

Anaphix is a four-phase non-overlapping clock generator on IHP SG13G2 for the switch array of a capacitive
nanoelectrode sensor. It makes PhiT and PhiD, which never overlap, and their complements PhiTB and PhiDB, at 30 to
350 MHz. Every output swings from 0 to vt, a rail that the sensor's board supplies at 0.7 to 1.2 V, into 1 nH with
0.6 ohm in series and 1 pF. The core runs from vdd (1.08 to 1.32 V, sg13_lv devices, 0 to 85 C).

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is for users of the IP: its ports, the control word, the
operating conditions, and every row's worst figure, code tables and plots from a sign-off run. `make datasheet
RUN=build/signoff/anaphix LABEL="..."` writes its generated part (doc/datasheet/) from such a run.

The pull-up PMOS of every output has its gate AC-coupled through a cap_cmim and clamped at vt by a cross-coupled
PMOS pair, so its overdrive is the same at any vt. A park state holds every coupled gate at vt and the complements
high while en is low or vdd is absent. A falling en stops the circuit at a phase boundary: the phase in progress
ends at its own clock edge, no new phase starts, and only then is the output stage parked.

```
  host --sclk, sdi, load--> [sequencer] (rtl/, port domain and q16 domain)
                                 | en, sel, trim, div, gap
                                 v
  [code_register] --sel, trim--> [ring_oscillator] --ring--> [divider] --clk, q2--> [nonoverlap] --pt, pd--> [output_stage] --> phit, phitb,
   latched when q16 falls |                                     |                    ^    |                       ^           phid, phidb
   or the ring is stopped +--gap--------------------------------|--------------------+    run to the sequencer,  [output_park] (on vt)
                                                               q16 to the sequencer       the ring and divider
```

The ring oscillator, the divider and the output stage are drawn and extracted. The code register retimes the
ring code and the gap code, which move only a few gate delays after q16 falls, and the non-overlap generator hands
a new gap code from one delay path to the other so that both gaps of a period use the same code.

## Results

Every figure below comes from the clean-clone CI run, `bash .ci/run`, of commit c999739: its sign-off of the four
configurations in signoff/, each of which ended in SIGNOFF PASS. The ring oscillator, the divider and the output
stage are simulated from their drawn and extracted layouts (wiring capacitance; the stage's fingers merged per
device) in every bench that contains them. The non-overlap generator, the code register and the park control are
simulated from their schematics with estimated wire loads, and the sequencer runs as RTL in Icarus beside them in
the whole circuit. The Netlist column names the extracted blocks of each row's bench. The worst value over the
row's corners, conditions and samples is given. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C,
passives wcs) and fast (ff, 1.32 V, 0 C, passives bcs), and vt is 1.2 V where a row does not set it. The
datasheet gives every row with its margin and condition.

| Row | Limit | Worst | Where | Netlist | Bench |
|---|---|---|---|---|---|
| Ring, highest frequency, typical | 960 MHz or more | 1280 MHz | tt | extracted ring | frequency |
| Ring, lowest frequency, typical | 320 MHz or less | 253 MHz | tt | extracted ring | frequency |
| Ring, highest frequency, slow | 700 MHz or more | 787 MHz | slow | extracted ring | frequency |
| Ring, lowest frequency, fast | 480 MHz or less | 373 MHz | fast | extracted ring | frequency |
| Highest output frequency | 350 MHz or more | 394 MHz | slow | extracted ring | frequency |
| Lowest output frequency | 30 MHz or less | 23.3 MHz | fast | extracted ring | frequency |
| Largest step, 30 to 350 MHz | 20 % or less | 7.24 % | slow | extracted ring | frequency |
| Codes that do not slow down | 0 | 0 | every corner | extracted ring | frequency |
| Gap at 350 MHz, gap code 0, 10 % of vt, 40 mismatch samples | 60 ps or more | 301 ps | slow, 0 C, vt 0.7 V | extracted stage | outputs |
| High level before each phase ends, vt 0.7 to 1.2 V | within 25 mV | 0.47 mV | slow, 350 MHz, vt 0.8 V | extracted stage | outputs |
| Edge, 10 to 90 %, 350 MHz | 250 ps or less | 164 ps | slow, 85 C, vt 0.7 V | extracted stage | outputs |
| Complement skew at 50 % | 40 ps or less | 11.0 ps | slow, 30 MHz, vt 1.2 V | extracted stage | outputs |
| Complement skew at 50 %, output stage alone | 40 ps or less | 14.4 ps | slow, 350 MHz, vt 0.7 V | extracted stage | stage |
| Core plus vt power, 350 MHz | 7 mW or less | 3.73 mW | tt, vt 1.2 V | extracted ring, divider and stage, sequencer RTL | chain |
| Whole circuit, errors, typical and every corner | 0 | 0 | every corner, 60 and 350 MHz | extracted ring, divider and stage, sequencer RTL | chain |
| Output cycles from en to settled | 4 or less | 1 | every corner | extracted ring, divider and stage, sequencer RTL | chain |
| Overlap from power-up to settling | 0 ps | 0 ps | every corner | extracted ring, divider and stage, sequencer RTL | chain |
| Model frequency against transistors, every code and ratio | 5 % or less | 0.26 % | slow | model against the extracted ring | frequency |
| Period jitter at 350 MHz (stretch), estimate from .noise | 2 ps rms or less | 0.36 ps | slow | model | frequency |
| Sequencer bench failures | 0 | 0 | | RTL in Icarus | logic |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus | logic |
| Setup slack, slow and fast, 5 % derate | 0 ns or more | 1.40 ns | | routed layout | flow |
| Hold slack, slow and fast, 5 % derate | 0 ns or more | 0.071 ns | | routed layout | flow |
| Routing and antenna violations | 0 | 0 | | routed layout | flow |

The drawn ring and divider alone, in their own configurations with DRC and LVS of their layouts: the ring at code
0 reached 1280 MHz at tt and 787 MHz at slow, and at code 63 254 MHz at tt and 373 MHz at fast (bench ring,
loaded by the divider's first stage); the divider counted every tap and clkout at every divide setting with 0
errors at every corner, with clk 10 % above the ring's top (bench divider).

The drawn blocks are laid out on the kit's PCells by short gdstk scripts, each with zero DRC errors and an LVS match
in the same run. The output stage (`layout/output_stage.py`, 150 x 58.8 um):

![The drawn output stage](doc/output_stage_layout.png)

The ring oscillator (`layout/ring_oscillator.py`, 136.5 x 14.2 um): the fixed loop and the enable NAND at the left,
the sixteen equal coarse elements in one row, the output tap and buffer at the right, and the trim loads in a row
beneath the loop nodes that they load:

![The drawn ring oscillator](doc/ring_oscillator_layout.png)

The divider (`layout/divider.py`, 99 x 5.4 um): the first toggle stage at the left, where the ring's output comes
in, then the ripple stages, the tap buffers, the select register and the output mux:

![The drawn divider](doc/divider_layout.png)

The project's own rows, for the design review's cases:

| Row | Limit | Worst | Where | Netlist | Bench |
|---|---|---|---|---|---|
| Overlap with vt up and vdd at 0, and vdd removed while running | 0 ps | 0 ps | slow and fast, 0 and 85 C; ss at 1.32 V | extracted stage | powerup |
| Gate-source voltage of the output devices, every pg preset to vt | 1.45 V or less | 1.35 V | fast, 0 C, vt 1.2 V | extracted stage | powerup |
| Gate-drain voltage of the output devices | 1.45 V or less | 1.35 V | fast, 0 C, vt 1.2 V | extracted stage | powerup |
| Gate-source and gate-drain voltages, ss at 1.32 V, 20 ns vdd ramp | 1.45 V or less | 1.36 V | slow, 1.32 V, 0 C, vt 0.7 V | extracted stage | powerup |
| Complements at 90 % of vt after vdd, en low | 5 ns or less | 0 ns (parked before vdd reaches 90 %) | every corner | extracted ring, divider and stage, sequencer RTL | chain |
| Overlap through four stops and starts at 350 MHz | 0 ps | 0 ps | every corner, vt 0.7 V | extracted ring, divider and stage | restart |
| Runts through four stops and starts | 0 | 0 | every corner, vt 0.7 V | extracted ring, divider and stage | restart |
| Complements at 90 % of vt after en falls | 5 ns or less | 2.49 ns | slow, vt 0.7 V | extracted ring, divider and stage | restart |
| Faults after each restart | 0 | 0 | every corner, vt 0.7 V | extracted ring, divider and stage | restart |
| Gap at 350 MHz, gap code 0, vt 0.7 V, no mismatch | 60 ps or more | 146 ps | fast | extracted stage | outputs |
| Overlap at 350 MHz, gap codes 0 to 5 | 0 ps | 0 ps | every corner | extracted stage | outputs |
| Periods without one pulse per phase, 350 MHz, gap codes 0 to 2 | 0 | 0 | every corner | extracted stage | outputs |
| Overlap and pulses at 30 MHz, /16, gap codes 6 and 7 | 0 | 0 | every corner | extracted stage | outputs |
| Pulses and overlap while the gap code steps between 3 and 4, bits skewed, 150 MHz, /4 | 0 | 0 | every corner | extracted divider and stage | gapstep |
| Divider's first stage at ring code 0 | 0 errors | 0 | every corner | extracted ring, the stage from its schematic | frequency |
| Largest step between ring codes 0 to 4, fraction of one element | 0.4 or less | 0.32 | slow | model fitted to the extracted ring | trim |

The running-change sweep (sweeps/changes.toml, outside CI) is in the design notes.

The whole circuit at typical, 350 MHz and vt 1.2 V, from power-up through the park state, the sequencer's first
word and en (the main job, `make main`, with the extracted ring, divider and output stage; this picture is from the
chain bench's run of that condition in the CI run above):

![The four phases at the loads](doc/phases_350mhz_tt.png)

## Getting started

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (the PSP models compiled for ngspice),
Python 3.11 and `signoff`, the sign-off tool that judges every row of the specification. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the list of open items,
`signoff/pending`. On a fresh machine:

```
make setup main    # draws the blocks, then the whole circuit at typical, 350 MHz, vt 1.2 V (build/phases.png)
make setup test    # tests of the measurement code
```

`make layout` draws the ring oscillator, the divider and the output stage into build/gds and extracts the output
stage (signoff extract, then its fingers merged per device); signoff extracts the ring and the divider itself.
`make signoff` runs the four sign-off configurations, and `make frequency`, `make trim`, `make outputs`, `make
chain`, `make restart`, `make powerup`, `make gapstep` or `make logic` one bench at the typical corner. vdd must
take 20 ns or more to rise (datasheet, Using the IP), and every bench that ramps it does so at that rate. The logic bench needs Icarus Verilog (iverilog and vvp), which CI installs when it is missing.
`make model` writes the model's table of each corner (doc/model) and the sequencer's legality table
(rtl/legality.svh) from the frequency bench of a sign-off run, and `python3 -m anaphix.model pick --corner tt
--frequency 350e6` prints the ring code and divide ratio for a frequency. `make flow` runs the sequencer through
OpenROAD, `make datasheet` writes the datasheet's tables and plots from a sign-off run, and `make changes` runs the
running-change sweep of the whole circuit with the sequencer (about an hour of CPU a corner, outside CI).
`bash .ci/run` is what CI runs: the tests, the layout, every sign-off configuration in signoff/ (four runs at a time)
and the list of open items. `make reference` times the reference deck of the CPU budget (design notes, CPU budget).

## Ports

The IP is the sequencer (rtl/sequencer.sv) and the clock generator (spice/anaphix.spice), joined by the codes,
q16 and run. The datasheet (doc/datasheet.rst) has every port and the control word.

| Port | Direction | Level | Meaning |
|---|---|---|---|
| rst_n | in | vdd | Asynchronous reset of the sequencer: en low, ring code 63, /16, gap code 0 |
| sclk, sdi, load | in | vdd | Three-wire port: a 12-bit word (en, ring code, divide, gap code) shifted in on sclk and taken with load |
| busy, refused | out | vdd | A word is being applied (until its codes are at the blocks) or the ring is stopping; the last word was refused (illegal, or loaded while busy) |
| phit, phitb, phid, phidb | out | vt | The four phases |
| vdd, vt, vss | supply | | Core supply, output rail, ground |

## Repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: code_register, ring_oscillator, divider (with its toggle stage), nonoverlap, output_park, output_stage (with balance and driver), the top level anaphix and the shared gates |
| rtl/ | The sequencer in SystemVerilog, its legality table (generated from the model's tables), and in bench/ its testbench and reset test |
| flow/ | The sequencer's OpenROAD flow: configuration, constraints and the timing and layout scripts |
| layout/ | The drawing scripts of the ring oscillator, the divider and the output stage on their shared primitives, the finger merge of the stage's extracted netlist and the picture script |
| benches/ | The plain ngspice decks: outputs, powerup, stage and ring |
| anaphix/ | The Python of the command benches (frequency, trim, chain, restart, gapstep, divider, changes, logic, flow), the measurements, the model, the legality table's generator, the sequencer's host for ngspice, the datasheet's generator and the CPU budget's reference deck |
| signoff/ | anaphix.toml (benches and the project's own rows), output_stage.toml, ring_oscillator.toml and divider.toml (the drawn blocks alone), the locked limits and the open items |
| sweeps/ | changes.toml, the running-change sweep that runs outside CI |
| tests/ | Tests of the measurement code, their input files (cases/) and the planted faults (faults/) |
| doc/ | Datasheet, design review, design notes, the model with its tables, the sequencer and its flow, and the plots |

## Open items

The ring oscillator, the divider and the output stage are drawn and extracted. The non-overlap generator, the code
register and the park control are schematic transistors with estimated wire loads, and the sequencer is RTL that
ngspice runs in Icarus. Every row and part not yet met or built stands in `signoff/pending`, which CI prints.
