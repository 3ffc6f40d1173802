Anaphix datasheet
=================

Anaphix is a four-phase non-overlapping clock generator on IHP SG13G2 for the switch array of a capacitive
nanoelectrode sensor. It makes PhiT and PhiD, which never overlap, and their complements PhiTB and PhiDB, from 30
to 350 MHz. Each output swings from 0 to vt, a rail that the board supplies at 0.7 to 1.2 V, and drives its load
outside the core. The core runs from vdd.

A NAND ring oscillator under a 6-bit thermometer code feeds a divider (/2, /4, /8 or /16), whose output clocks
the non-overlap generator. The generator sets the gap between the phases from one of eight gap codes. The output
stage has a pull-up PMOS on each output whose gate is AC-coupled through a cap_cmim and clamped at vt, so the
pull-up sees the same overdrive at any vt. A sequencer in SystemVerilog, clocked from the divider's last tap q16,
takes a 12-bit control word from a three-wire port and applies new codes only in a safe state.

::

   host --sclk, sdi, load--> [sequencer] --en, sel, trim, div, gap--> [anaphix] --> phit, phitb, phid, phidb
                               ^    ^                                    |   |
                               |    +------------------ q16 -------------+   |
                               +------------------------ run ----------------+

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Core supply vdd
     - 1.08 to 1.32 V (sg13_lv devices)
   * - Output rail vt
     - 0.7 to 1.2 V in 50 mV steps
   * - Temperature
     - 0 to 85 C
   * - Load on each output
     - 1 nH in series with 0.6 ohm, then 1 pF to ground
   * - Output frequency
     - 30 to 90 MHz (low range, multi-nanosecond gaps) and 100 to 350 MHz (high range, sub-nanosecond gaps)
   * - vdd ramp at power-up
     - 20 ns or longer from 0 V to the supply (at most 66 mV/ns at 1.32 V)

The figures below are simulated at three corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C, wcs passives) and
fast (ff, 1.32 V, 0 C, bcs passives). A row or plot that sets vt, the temperature or the output frequency says so.

Using the IP
------------

vdd and vt may come up in either order, and vdd must take 20 ns or more to rise. While vdd rises with en low,
every coupling capacitor's core node rises with it and lifts its pg node above vt, which only the pg park devices
hold back, so a faster ramp takes the output devices' oxides past 1.45 V (the design notes give the runs). While en
is low, or while vdd is absent, the output stage is parked: PhiT and PhiD are held low and PhiTB and PhiDB at vt.

The host resets the sequencer with rst_n, gives two sclk edges, and then shifts in a word with en set, most
significant bit first, at rising sclk edges with load low. A rising sclk edge with load high takes the word.
While the ring is stopped, the codes reach the blocks at once and en rises at the next sclk edge, so the first
phase already runs at the target codes. A word loaded while the ring runs is walked in one step per q16 cycle, in
an order that keeps every intermediate setting legal, and busy stays high until the codes at the blocks are the
word's. That is up to 72 q16 periods for the longest walk (code 0 at /2 to code 63 at /16), and the host gives
sclk edges while it waits. A word loaded while busy is high is refused. A word with en clear stops the ring,
busy or not. The phase in progress ends at its own clock edge, no new phase starts, and then the
stage is parked again.

The sequencer refuses a word whose gap would be longer than half of the half period at some corner (for example
/8 with gap code 7) and raises refused. The running codes then stay as they were. The legality table and the host's timing
are given in the sequencer's design document (Sequencer, sections Legality and Host timing).

For example, ring code 20 at /4 with gap code 0 and en set is the word ``1 010100 01 000``, that is 0xA88. The
tables under Frequency give the output frequency of each setting.

Control word
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Bits
     - Field
     - Meaning
   * - 11
     - en
     - 1 runs the clock generator, 0 stops it
   * - 10:5
     - ring code
     - 4 coarse + fine (coarse 0 to 15, fine 0 to 3). Code 0 is the fastest and 63 the slowest.
   * - 4:3
     - divide
     - 00 /2, 01 /4, 10 /8, 11 /16
   * - 2:0
     - gap
     - 0 (shortest) to 5 select inverter taps of the non-overlap generator. 6 and 7 are long taps for the low
       range, which count q2 edges from the end of the phase. At /8 and /16, the ratios at which the sequencer
       takes them, they come out shorter than two and four ring periods by the divider's delay from q2 to clk,
       so near the ring's top at /8 code 6 can be shorter than code 5.

Ports of the sequencer
~~~~~~~~~~~~~~~~~~~~~~

rtl/sequencer.sv, on vdd.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Meaning
   * - rst_n
     - in
     - Asynchronous reset of both clock domains, active low. It sets en 0, ring code 63, /16 and gap code 0.
   * - sclk, sdi, load
     - in
     - Three-wire port of the host
   * - q16
     - in
     - From the clock generator's q16
   * - run
     - in
     - From the clock generator's run
   * - en
     - out
     - To the clock generator's en
   * - sel[15:1], trim[3:1]
     - out
     - Coarse and fine ring code as thermometers, to dsel1..dsel15 and dtrim1..dtrim3
   * - div[1:0], gap[2:0]
     - out
     - Divide ratio and gap code, to div1..div0 and gap2..gap0
   * - busy
     - out
     - High while a word is being applied, until ring code, divide ratio and gap code at the outputs are the
       word's, and while the ring is stopping. The host loads the next word once it is low.
   * - refused
     - out
     - The codes of the last word were not taken. It holds until the next word.

Ports of the clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

spice/anaphix.spice, subcircuit anaphix.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 60

   * - Port
     - Direction
     - Level
     - Meaning
   * - en
     - in
     - vdd
     - Runs the clock generator and releases the park state. Falling, it stops it after the phase in progress.
   * - dsel1..dsel15
     - in
     - vdd
     - Coarse ring code, thermometer (dsel_k high for k up to the coarse code). A register beside the ring takes
       it shortly after each falling q16 edge and passes it straight through while the ring is stopped.
   * - dtrim1..dtrim3
     - in
     - vdd
     - Fine ring code, thermometer, taken like dsel
   * - div1, div0
     - in
     - vdd
     - Divide ratio: 00 /2, 01 /4, 10 /8, 11 /16
   * - gap2..gap0
     - in
     - vdd
     - Gap code
   * - phit, phitb, phid, phidb
     - out
     - vt
     - The four phases, each into its own load
   * - q16
     - out
     - vdd
     - Ring frequency over 16, the sequencer's clock. It stops while the clock generator is idle.
   * - run
     - out
     - vdd
     - High while the ring runs. It falls after en once the phase in progress has ended.
   * - vdd, vt, vss
     - supply
     -
     - Core supply, output rail and ground

Results
-------

Every table and plot below is generated by ``make datasheet`` from one sign-off run and names that run. Nothing
was simulated for the datasheet itself. The datasheet only reports the run's figures. A configuration is signed
off only where signoff's own verdict is SIGNOFF PASS, and every row that is missed or not yet built stands on the
list of open items (signoff/pending).

.. include:: datasheet/run.rst

Each row gives the worst value over its corners, conditions and mismatch samples, where it was found, and its
margin to the limit. The Source column says what was simulated. It can name several of these:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Source
     - Simulated
   * - schematic
     - The transistor schematics of the blocks that are not drawn, with junction areas and estimated wire loads
   * - extracted ring oscillator, divider, output stage
     - The drawn blocks from their extracted layouts, beside the schematics of the other blocks
   * - extracted layout
     - A drawn block alone, from its extracted layout
   * - sequencer RTL
     - The sequencer in Icarus beside the transistors, through ngspice's d_cosim
   * - model
     - The Python model (Anaphix model)
   * - RTL in Icarus, routed layout (OpenROAD)
     - The sequencer's testbench and reset test, and its flow (Sequencer flow)

.. include:: datasheet/rows.rst

The project's own rows cover power-up, supply loss, the gap codes, stops and restarts and the divider at the top of
the ring:

.. include:: datasheet/own_rows.rst

Each drawn block is also judged alone in a configuration of its own, with DRC and LVS of its layout:

.. include:: datasheet/stage_rows.rst

.. include:: datasheet/ring_oscillator_rows.rst

.. include:: datasheet/divider_rows.rst

Frequency
---------

The output frequency is the ring frequency divided by the ratio. The ring is designed to span more than an octave at
every corner, so the four ratios overlap and cover 30 to 350 MHz without holes. The row frequency_step gives the largest
step between neighbouring output frequencies in that range.

.. include:: datasheet/frequency.rst

The tables give the ring frequency at every fourth code, and for a set of output frequencies the nearest
setting at each corner, with the model beside the transistor figures. The model's own tables (Anaphix model)
hold every code at every ratio.

.. include:: datasheet/ring.rst

.. include:: datasheet/codes_tt.rst

.. include:: datasheet/codes_slow.rst

.. include:: datasheet/codes_fast.rst

Gap
---

A gap runs from one phase falling through 10 % of vt at its load to the other rising through it, so the edges
count against it. Gap codes 0 to 5 give gaps that do not depend on the ring, and codes 6 and 7 scale with the ring
period. A long gap code needs a long enough half period, which is why the sequencer refuses it at a short period.

.. include:: datasheet/gaps.rst

Outputs
-------

.. include:: datasheet/phases.rst

Layout
------

The output stage (the four drivers with their coupling capacitors, the complement balance and the clamp pairs),
the ring oscillator and the divider are drawn on the kit's PCells. The pictures come from ``make picture``, not
from the sign-off run.

.. figure:: output_stage_layout.png
   :alt: The drawn output stage

   The drawn output stage, 150 x 58.8 um, from the GDS that layout/output_stage.py writes.

.. figure:: ring_oscillator_layout.png
   :alt: The drawn ring oscillator

   The drawn ring oscillator, 136.5 x 14.2 um: the fixed loop and the enable NAND at the left, the sixteen equal
   coarse elements in one row, the output tap and buffer at the right, and the trim row beneath the fixed loop.

.. figure:: divider_layout.png
   :alt: The drawn divider

   The drawn divider, 99 x 5.4 um: the first toggle stage at the left, where the ring's output comes in, then the
   ripple stages, the tap buffers, the select register and the output mux.

The non-overlap generator, the park control and the code register are not drawn yet. The sequencer goes through
the kit's OpenROAD flow, described in the flow document (Sequencer flow).

.. figure:: sequencer_layout.png
   :alt: The routed sequencer

   The routed sequencer, from a flow run of its own (``make flow-picture``), not from the sign-off run.
