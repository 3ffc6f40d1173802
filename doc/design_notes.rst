Design notes
============

Each entry is a failure met while building the design, with its cause and the fix that went in. Figures are from
runs outside CI at the corner named unless a bench's CI run is named. An entry written before a block was drawn
uses that block's schematic with estimated wire loads; where a figure comes from an extracted block, the entry
says so, and the entries on the chain's window and the CPU budget come from the sign-off's own decks, with the
ring, the divider and the output stage extracted.

Ring oscillator
---------------

Trim loads on a bare loop node were too weak
   A NAND input whose other input is the trim bit moved the period by only about 15 ps at typical, while it cost
   27 ps of fixed delay, so a quarter-element step would have needed four loads. The trim NAND input is now
   switched onto the loop node through a transmission gate. That gives about 0.7 of a gate delay per unit load
   for about 7 ps of fixed delay, and it tracks the corners (0.70, 0.70 and 0.71 of a gate delay at typical,
   slow and fast).

Code 0 too fast, and one step too big
   A five-stage base ran at 1.97 GHz at typical and a seven-stage one at 1.63 GHz. With trim steps below a
   quarter element the step from code 3 to 4 reached 14 %. The base now has nine stages with 0.5/0.8 um
   inverters, and each trim load is sized for its node.

Last element short
   Element 15, built from two NANDs with tied inputs, added 205 ps against 246 ps for the others. It now has
   the turn, return and a shared dummy, so its step matches.

Runt hazard on a rising code
   With a plain inverter making the turn enable, the old turn was released about two gate delays before the new
   return had settled, and the return net of element 7 dipped to 0.47 V at typical. The turn inverter now has a
   starved pull-down (0.15/1 um), so the new turning point is in place before the old one lets go. Stepping
   from code 31 to 32 at 16 moments within a period then gave no pulse at ``ring`` shorter than 95 % of the
   half period (1283 ps against 1344 ps), and 32 to 31, and both at slow and fast, gave none either. This is a
   first look only: the sequencer's registered code change (design review S1) is still to come.

Code changes while the ring runs
   The sequencer's decoder changes sel and trim on a q16 rising edge, and a raw coarse step (0111 to 1000 in
   the coarse bits) can glitch or reach an element while an edge is in it. The decoded bits now pass through
   eighteen static latches beside the ring (spice/code_register.spice). A NOR of q16 and its delayed inverse
   opens them for about three slow inverter delays after q16 falls, half a q16 period after the sequencer
   moved them, and they stay open while run is low, so a word written with en low reaches the ring at once.
   We did not map which element nodes are in transition when q16 falls. The changes sweep is the test: it
   steps the running ring from code 31 to 32 and back through the sequencer and these latches (see Benches).

Divider
-------

Mux code arrived late
   The select window was first the clk-low half of the last count. At typical and 2.3 GHz the first clkout high
   after a change from /16 to /2 was 454 ps instead of 489 ps, because the decode and latches took about 430 ps
   from tap2 falling. The master latch now opens while q16 is high, and the slave for the whole all-low count.

Reset released slowly
   The en inverter (0.5/0.8 um) drove four reset pairs and took about 200 ps at typical, against half a ring
   period of about 300 ps at fast. It is now 1/2 um.

Non-overlap generator
---------------------

Shortest gap 600 ps instead of 250 ps
   The reset lines (about 25 um of gate on one inverter) sat in the release path, each level of the 8:1
   pass-gate tree cost about 60 ps, and its slow edge into the three-input NAND another 180 ps. Each NAND now
   drives separate inverters for the fast tap, the reset lines and the output. Code 0 bypasses the tree and code
   1 enters it straight from the phase.

Gap code 3 races the clock at slow
   At slow, 350 MHz and vt 0.7 V, gap code 3 (about 1.1 ns against a half period of 1.43 ns) ended PhiD's gap
   just as clk rose. dnand fired, clkb cut it 250 ps later, and PhiT started before the reset of PhiD's path
   had reached ddone, so PhiT was cut too and started again. With the extracted output stage the two runts
   overlapped by 139 ps at the loads (CI run of the second milestone, row gap_codes_overlap). Code 3 is above
   the legality limit at /2 near 350 MHz and the sequencer refuses it, but the generator itself must never
   overlap.

   The fix couples each phase NAND directly to the other's output (two NAND4 gates in place of the NAND3s),
   so a phase that has started blocks the other within one gate delay, whatever its delay path still shows.
   ``signoff sim`` of the outputs bench at gap codes 0 to 5, 350 MHz and vt 0.7 V at every corner (and at 0 and
   85 C at slow) then read 0 ps of overlap in every run, and 0 ps in all 40 mismatch samples at code 3, slow
   and 0 C. The illegal codes still give periods without one pulse per phase, as before. The fourth series
   device slows the start of a phase, which lengthens the shortest gap at slow and 0 C from 262 to 325 ps
   (nominal sample, same run), on the safe side of the gap row.

First PhiT after en is long
   At slow, 60 MHz, /8 and gap code 6 the chain's first PhiT after en lasts 8.5 ns at 10 % of vt, and every
   later one 4.35 ns (``chain`` at slow, 60 MHz, vt 0.7 V, schematic output stage). The half period is 8.3 ns.
   A PhiT normally starts a gap after PhiD has ended, so it lasts the clk high time less the gap. The first one
   has no PhiD before it, so it starts on its clk edge and lasts the whole clk high time. This is how the
   generator retimes en, and no row depends on it. The first PhiD already has its gap.

Gap code latched in transit
   Each delay path latches gap0 to gap2 while its phase is active and holds them from the phase's end, a
   moment that clk sets. The sequencer moves the three bits at a q16 edge and its constraints let them arrive up
   to 4 ns later, so a phase that ended while they moved latched a code that was never written. At slow,
   150 MHz and /2, a step from 3 to 4 with gap2 early showed 7 for one period, whose long tap lost a pulse.

   The bits now pass through three latches of the code register, in the window that the ring code uses, so
   they reach the generator only a few gate delays after q16 falls. q16 falls with a clk falling edge, so the
   bits settle in the clk low time. In the generator a hold latch follows them while PhiD is active and closes
   as PhiD ends, PhiT's path copies the hold latch while PhiT is active, and PhiD's path copies PhiT's latch
   while PhiD is active. Each latch copies from one that is shut, and both gaps of a period use the same code.
   At /2 the bits must settle within half a clk period of clk falling, which at the fast corner's top (ring code
   0, a 535 ps ring period) leaves about 250 ps. The gap step bench (``gapstep``) steps the code 3 to 4 to 3 to
   4 at 150 MHz and /4 with its bits moving 0.2 to 3.9 ns after q16 rises; its figures are in the README.

Output stage
------------

Ringing at fast
   The finals alone came to 20 to 27 ohm at fast, against the load's 31.6 ohm, and rang with 11 % overshoot and
   16 % undershoot. A 15 ohm rppd now sits in series with each output and the pull-down went from 35 to 25 um.
   The slow edge is still 175 ps.

Output kicked above vt before a phase ends
   The pull-up turned off before the pull-down took over, so the rising pg kicked the output about 14 mV above
   vt. A faster pull-down gate inverter (6/6 um) and a rebalanced core NAND (14/12 um) brought it to about
   6 mV with the complement skew under 10 ps.

Overlap while vt powers up
   With a 1 ns vt ramp the pg park gate followed vt up through the park PMOS's gate capacitance, pg stayed low
   and the pull-ups turned on, with 561 ps of overlap. The vdd-absent signal now acts on the pg park gate
   directly, through an AOI on vt.

Slow release at vt 0.7 V
   The vt logic and the level shifter took up to 3.4 ns to release the core nodes at slow and 0 C. One vt gate
   level went, and the AOI pull-up (24 um), the shifter's NMOS (8 um) and the release NAND were widened. The
   core nodes now let go 1.2 ns after en at slow and 0.5 ns at fast.

vdd lost in 1 ns at 85 C
   The idle pg was dragged down with its core node, because a 4 um clamp could not supply the 1.6 mA needed,
   and the phases overlapped by 0.4 to 3.2 ns. The clamps are now 8 um, and the idle pg droops by 0.3 V at
   most.

Keepers released before the core node
   At fast and vt 1.2 V the keepers let go about 65 ps before the complement's core node fell. They now follow
   three inverters behind the release signal.

Complements left low in the park state
   Only 1 um keepers pulled PhiTB and PhiDB up in the park state, about 25 uA at slow and vt 0.7 V, so 1 pF took
   some 25 ns and all four outputs sat low after power-up. The keepers are now complement park pull-ups of 24 um
   on vt. At ss, 0 C and vt 0.7 V a PMOS gives only 16 uA/um with its gate at 0 V, so this is what the 5 ns
   aim needs. Drawn as one 24 um finger the pull-up charged 1 pF to 0.63 V in 8.6 ns, slower than an 8 um device
   (6.6 ns) although both carry 16 uA/um in DC. As four 6 um fingers it takes 2.3 ns. In a scratch deck of the
   output stage with the generator at slow, vt 0.7 V, both complements reached 90 % of vt 2.2 ns after vdd at
   0 C and 1.2 ns at 85 C. The park control's keeper NOR grew to 2/8 um to drive the 48 um of gate.

A falling en cut a phase
   No bench had lowered en while running. In a scratch deck at slow, 350 MHz and vt 0.7 V, en fell 0.2 ns after
   PhiT had ended and pd rose anyway, because the generator's PhiD enable was reset by en a little later than
   the PhiD NAND fired. The stage's release had already cut PhiD's pull-up, but PhiDB's pull-down followed pd, so
   PhiDB fell for about 1 ns with no PhiD. Any asynchronous stop has such a window, so the stop is now
   synchronous. The non-overlap generator makes a run signal, which drives the ring's enable, the divider's
   reset and the park control. After en falls, et drops in the next clk low time and the PhiD enable in the next
   clk high time, so the phase in progress ends at its own clk edge and no new phase starts. Then run falls. The
   park control holds the stage released until run has been low for three gate delays, so the last edges
   settle before the pull-ups are parked. Every latch is cleared while the generator is idle, and at power-up
   the idle NOR rises with vdd because its inputs start low, so the generator always comes up idle.

vdd ramp lifts pg at power-up
   While vdd rises with en low, every coupling capacitor's core node rises with it and pushes its pg node
   above vt, and only the 8 um pg park PMOS and the drain junctions hold it back. The power-up rows had used a
   10 ns ramp at slow and fast only. ``signoff sim`` of the powerup bench at the slow process with vdd at
   1.32 V, 0 C and vt 1.2 V, with the extracted output stage, gave these largest gate-drain voltages of the
   output devices: 1.430 V with a 10 ns ramp (pg 232 mV above vt), 1.363 V with 20 ns (152 mV) and 1.363 V with
   40 ns (83 mV). From 20 ns on the largest voltage is no longer the ramp's but the running stage's.

   The datasheet now states 20 ns as the fastest vdd ramp. The powerup bench ramps at that rate, with rows of
   its own at ss and 1.32 V, and the chain does too, so every bench that ramps vdd stays inside the stated
   range. A faster ramp would need a stronger pg park, which also loads pg and costs swing, or core nodes that
   rise slowly while parked, which the core NAND's pull-up cannot do for the true outputs, whose phase holds
   that pull-up on.

Output stage layout
-------------------

The output stage is drawn by layout/output_stage.py on the kit's PCells (150 x 58.8 um). Four driver columns
sit in one row (PhiT, PhiTB, PhiD, PhiDB), each with its 30 x 30 um coupling capacitor above it. Each
complementary pair is mirrored about its balance stage and clamp pair in a 10 um strip between its two
columns. These failures were met while drawing it, each found by the sign-off's DRC or LVS.

Resistor contacts shorted to the drain
   Via2 cuts along the whole upper contact row of the 15 ohm resistor joined the output riser to the drain node,
   and LVS found both resistor terminals on one net. The cuts now sit only under the drain plate.

Dummy gates floating
   The dummy-gate tie was drawn on the wrong side of its contact (Cnt.h). The function that draws it was fixed.

Notches in Metal1
   Dummy tie blocks and widened via pads left 0.05 to 0.15 um notches (M1.b). The pads now start at the tie or at
   least 0.35 um from it.

Via pad too close to the vss rail
   A keepoff via pad sat 0.205 um from the vss Metal4 rail (M4.b). The rail moved up by 0.1 um.

Transmission gate dummies kept by LVS
   A dummy is dropped only when its drain, gate and source share a net. The transmission gate's dummies now
   have their gates on pt and pd.

Port labels off their metal
   The pt and pd labels sat above the ends of their Metal3 risers, so both ports were open in LVS. The labels
   now sit on the metal.

Merged fingers in the extracted netlist
   Magic writes every finger of the drawn stage as a device of its own, 284 of them against 60 in the
   schematic, and the kit's model costs the same for a one-finger device as for a 20-finger one. The benches
   with the stage ran a quarter slower than with its schematic. layout/merge_fingers.py joins the fingers that
   share gate, bulk, length and both diffusion nets into one device with ng fingers and their summed areas,
   and keeps every extracted capacitor. The sign-off simulates that netlist, after checking that it matches the
   schematic and holds Magic's capacitance. The two forms are not equal in the kit's model: at slow, 350 MHz
   and vt 0.7 V the merged netlist read the gap 9 ps longer and the edge 9 ps shorter than Magic's, and a lone
   80 um pull-up with 20 fingers charged 1 pF 1.4 % faster than 20 one-finger devices. The merged form is the one
   that the schematic and the kit's PCells use.

Ring oscillator layout
----------------------

The ring is drawn by layout/ring_oscillator.py on the kit's PCells, 136.5 x 14.2 um. The sixteen coarse elements
are one cell instanced at a 7.2 um pitch, each with its forward and return links to the next on Metal3, so every
link is the same. The fixed loop with the enable NAND sits at the left end of the row and the output tap and
buffer at the far end. Each trim switch sits beside the loop node that it loads, with its load NAND and inverter
in a mirrored row beneath. Shorted dummy fingers close both ends of the row. Element 15 is now drawn like the
others (a forward NAND with its sel tied low and a turn inverter), and the schematic follows it. These failures
were met while drawing it, each found by the sign-off's DRC or LVS.

Loop inverters shorted input to output
   Magic grows each Via1 cut when it reads the GDS, which closed the 0.22 um gap between a gate contact's via
   and the drain strap's via beside it, so LVS saw every lead and lag inverter with its gate on its drain. The
   gate contacts now sit 0.25 um from the drain vias.

Notches at via pads
   Pads wider than the 0.16 um jogs and 0.2 um tracks under them left notches of 0.005 to 0.07 um (Metal1 and
   Metal2 spacing). The jog crossbars and the Metal2 tracks between the NMOS and PMOS rows are now 0.29 um
   tall, the height of the pads.

Trim row on a floating well
   The link from the main vdd rail to the trim row was drawn outside the trim row's ntap, so LVS found the nine
   trim PMOS on a well of their own. The trim ntap now runs to the block's left end, where the link lands.

Extracted ring against the schematic
   The ring bench (``signoff run signoff/ring_oscillator.toml``, codes 0 and 63 loaded by the divider's first
   stage) read these frequencies in MHz on the schematic with its estimated wire loads, before they were removed,
   and on the extracted layout:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code 0, schematic
        - Code 0, extracted
        - Code 63, schematic
        - Code 63, extracted
      * - tt
        - 1265.8
        - 1280.4 (+1.2 %)
        - 215.1
        - 254.0 (+18 %)
      * - slow
        - 789.5
        - 787.2 (-0.3 %)
        - 134.8
        - 158.6 (+18 %)
      * - fast
        - 1880.3
        - 1929.2 (+2.6 %)
        - 314.8
        - 373.3 (+19 %)

   Code 0 barely moved, because the fixed loop's wiring came out close to its estimates. Code 63 runs through
   all sixteen elements, whose drawn links and shared drain stripes carry less capacitance than the 2 fF a node
   that the schematic assumed, so the slow end moved up by a fifth. Every row of the ring still holds (the slow
   top keeps 12 % of margin and the fast bottom 22 %), and the frequency bench, the model's tables and the
   legality table now come from the extracted ring.

Trim steps after extraction
   The three trims add up to 85 % of an element at tt (51, 55 and 65 ps against 199 ps) and 88 % at slow,
   against the 75 % that they were sized for. The elements come out lighter than the 2 fF estimates, because
   their shared drain stripes carry less diffusion than the schematic's, while each trim load node carries about
   5 um of Metal3 down to the trim row. Every code still slows down against the one before (steps of 0.6 to
   7.3 %), so the sizes stay.

Divider layout
--------------

The divider is drawn by layout/divider.py in one row, about 99 x 5.4 um. The first toggle stage sits at the left
edge where clk comes in, then the en inverter, the other three stages, the tap buffers, the select register and
the mux, with clkout at the right edge. Every NMOS ends on one line and every PMOS starts on another, so each
column's gate is contacted on one line between them. Nets between gates run on Metal3 and Metal4 tracks that are
assigned by hand.

Lone drain stripes
   Via1 landings on the drain stripes of 0.36 to 0.4 um devices left pieces of Metal1 under 0.09 um2 (M1.d).
   The landings now run 0.45 um along the stripe, away from the gate line, where they first came within
   0.15 um of the pins' landings (M1.b).

Out nodes coupled to the clocks
   All four toggle stages' out feedback first ran on the Metal4 track beside tap2 and clk, 1.3 to 1.6 fF of
   coupling onto nodes that float while their clock is low. They now run on the bottom track with no switching
   neighbour (0.3 to 0.75 fF), and the longest delay at fast went from 880 to 802 ps.

Edges counted against the wrong clock edge
   At fast and 2.07 GHz, q8 arrives about one clk period and clkout at /16 almost two periods after the clk
   edge that causes it, so counting each edge against the last clk rise read 71 errors on a working divider.
   The divider bench traces each edge stage by stage, from a toggle stage's clock or a buffer's input, and
   checks clkout against the tap that the setting in force selects. A synthetic q2 with one edge left out then
   read an error, as it must.

The divider bench (``signoff run signoff/divider.toml``) drives clk 10 % above the model's code 0 frequency at
each corner, sets /16 while en is low and /2, /4 and /8 through the select register while running, and counts
every tap and clkout against its ratio. Extracted, the first stage's clk wire is 2.2 fF and tap2 19.4 fF (it
crosses the row to the mux). At fast the extracted divider's longest delay is 802 ps against 551 ps on the
schematic, mostly in the long tap tracks to the mux. At the /16 to /2 switch the select settles 283 ps after
tap2 falls, within the 483 ps clk period.

Benches
-------

Codes from the model's table
   The chain and restart benches found their ring code by a short secant search on the ring alone, four ring
   runs of about 15 s each for every run of the whole circuit, and the same search ran again for each vt. They
   now take the code as a user would, from the model's table of the corner (doc/model), with the smallest
   ratio whose codes reach the frequency and its nearest code. The table comes from the frequency bench of the
   runs named in its first line. A stale table shows as an output frequency more than 10 % off in the chain's
   error count. The settings came out as the search gave them at every corner (for example code 11, /2 at
   typical and 350 MHz, and code 21, /8 at 60 MHz).

   The nearest code on a log scale put the power row at 342 MHz at typical, 2 % below the 350 MHz that it is
   specified at. The chain now takes the slowest code at or above its frequency. Once the ring was drawn, a
   sign-off run with the schematic ring's tables chose code 10 at typical and read 387 MHz, and the chain's error
   count flagged it, as it should, until the tables were made again from the extracted ring.

Chain counted pulses in two periods at fout
   The chain judged its last two output periods as the last 2/fout of the run. Its ring code is the slowest at
   or above fout, so the output runs up to 7 % fast and that window holds up to 2.14 periods. A reference run of
   the chain at typical, 350 MHz and vt 1.2 V with a 5 ps step and trtol 1 (outside CI) read 362.6 MHz, and its
   window took in a third PhiD that had started 0.19 ns before the run ended: one error on a working circuit.
   The runs at the 20 ps step read the ring 0.9 % slow and passed because no start fell there. Two measured
   periods ending with the run then cut a PhiD start 3 ps outside the window, as the two phases are not exactly
   periodic while the coupled gates settle. The window is now two measured periods from a quarter period before
   a PhiT start, so every PhiT and PhiD start lies well inside it, and the power is averaged over whole periods.
   At the 20 ps step the power then reads 3.728 mW against 3.747 mW at the 5 ps reference, where the window at
   fout had read 3.744 and 3.879 mW. The tests judge a waveform 4 % slower than it runs that ends just after a
   PhiD start, which the old window read as an error, and the same with a PhiD left out, which it did not.

Running changes cost too much for CI
   A code change while the ring runs reaches the ring only after the request has crossed into the q16 domain and
   the sequencer has stepped, so one change takes three to four q16 cycles, 130 to 280 ns at code 31. The
   running-change run of the whole circuit (a coarse step 31 to 32 at a quarter of a q16 period after a q16 edge,
   then back to 31 together with /2 to /4 and gap code 0 to 2 at 0.7 of a period) lasts 15 q16 periods after en,
   460 ns at fast and 1.1 us at slow, and took 72 minutes of wall time at fast on a loaded machine. It therefore
   runs outside CI as a sweep of its own (sweeps/changes.toml, ``make changes``), with rows of our own for runts,
   overlap, the codes at the blocks at the end of each word, the output frequency against the ring alone and
   refused words.

   The first sweep met every row at fast. At tt and slow ngspice printed ``time reversal in Icarus Shim VPI``
   at 109.5 and 373.5 ns: ngspice rejected a transient step after Icarus had already run up to an event of the
   host inside it, and Icarus cannot go back. The host then ran sclk at 1 GHz all the time, so Icarus had an
   event every 0.5 ns, and a step is rejected most often while the analog side switches. With sclk running only
   while the host shifted a word or waited for the acknowledge, slow still printed two reversals, 6 and 2 ps
   back at 292 ns, while the host waited. The host now waits for busy with sclk at the port's rated 50 MHz, an
   event every 10 ns, and shifts only while the analog side is quiet.

   The sweep now runs with the drawn ring and divider extracted, the gap code through the code register, and
   ``d_cosim``'s output delay from the routed sequencer: 2.33 ns at slow and tt and 0.99 ns at fast, its latest
   output after q16 rises at each corner (gap1, flow/timing.tcl's outputs.rpt with the 5 % derate; the flow has
   no typical corner, so tt takes the slow figure). busy now covers the walk, so each run lasts 18 q16 periods
   after en. ``signoff sim sweeps/changes.toml changes -j 3`` met every row at every corner, with no time
   reversal printed:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Run
        - Runts
        - Overlap
        - Code errors
        - Frequency against the ring
        - Refused words
      * - tt
        - 707 ns
        - 0
        - 0 ps
        - 0
        - 1.01 %
        - 0
      * - slow
        - 1119 ns
        - 0
        - 0 ps
        - 0
        - 0.49 %
        - 0
      * - fast
        - 487 ns
        - 0
        - 0 ps
        - 0
        - 2.17 %
        - 0

   The three runs took 154 CPU-minutes and 65 minutes of wall time, beside other runs.

Operating point of the outputs deck failed at fast
   With the NAND4 core, the outputs deck at fast, 0 C, vt 0.7 V and gap code 0 failed its operating point
   (source stepping and the transient operating point both gave up). With clk low and en low the stop latches
   of the generator hold either state in DC (idle with dgo low, or running with dgo high), so Newton has two
   answers to choose from. The outputs and power-up decks gave ``.nodeset`` of the generator's idle node at
   vdd, and that run then converged by source stepping. A clean-clone CI run then failed the same way at fast,
   vt 0.7 V and gap code 4 (gmin stepping failed there too), so every stop latch of the generator (e1, e2, e3,
   et, dgo, run) now gets its idle level as well. All six gap codes at fast then converged, and so did every run
   of the next CI run. The chain ramps vdd from 0 V and needs no hint. The restart bench now starts from an
   operating point with vdd up and the circuit parked, with the same hints, so its first start is like every
   later one and it does not spend 20 ns of 20 ps steps on the vdd ramp.

   The gap code's hand-over latches (see the non-overlap generator) added another case: the 14th of the 40
   mismatch samples of the gap row, at slow, 0 C and vt 0.7 V, failed its operating point, with gmin stepping
   and source stepping alike, while the generator without them converged on the same sample. The latches are
   transparent while idle, and telling them the gap code as well (held, tsel and dsel of the generator) made the
   sample converge, but then gap code 3 at fast failed, and more hints made the sample fail again. A 1e12 ohm
   shunt on every node (``rshunt``) made both converge, but the sample then started from another state and lost
   two pulses, so it was dropped. The outputs deck, the restart bench and the gap step bench now hold the
   generator's stop latches and hand-over latches at their idle levels while the operating point is found
   (``.ic`` without ``uic``), and let them go at the first time step. Both runs then converged, and the sample
   gave the same figures as with the hints. A later run lost gap code 5 at fast the same way, with the damping
   resistors' models warning of voltages past their limits: the coupled gates have no DC path but the park
   devices to vt, so they are held at vt as well, where the park state leaves them. That run then converged by
   source stepping, with the same figures as by gmin stepping. The power-up deck starts with vdd at 0 V, where these levels do not
   hold, so it keeps its hints. The nodeset of run in the outputs and power-up decks had named a node inside
   the generator that does not exist (ngspice warned and dropped it); it now names the top-level net.

The model's gap run after the hand-over
   The frequency bench measures the six short gap codes in one run of the generator and the output stage, each
   code set halfway through the phase that ends at its gap. With the hand-over latches the generator takes a
   new code only at the end of a PhiD, and both gaps of the next period use it. The first run after the change
   read 211, 219, 287, 313, 684 and 689 ps for codes 0 to 5, about 1.4 times apart only every second code, and
   the legality table made from it was wrong. The run now gives each code a clk period of its own and changes the code in the PhiD before
   it. The model's tables then read 211, 288, 479, 688, 997 and 1377 ps at typical.

The sequencer in ngspice
   The chain runs the sequencer in Icarus through ``d_cosim``, with a host module that resets it and shifts
   the words in (anaphix/cosim.py). Three things cost time. ``d_cosim`` delays every output by 1 ns unless the
   model sets ``delay``, so the first runs saw en and the codes late; it is now 10 ps. It starts every output
   at 0 and passes only changes, so a constant 1 (en low means en_n high) never reached the analog side; the
   host gates its outputs with a ready bit that rises at 0.1 ns. And a register whose reset is declared as an
   initial value sees no falling edge, so the host drives rst_n high and then low at 50 ps.

   Any XSPICE element in a deck with clocked sources or the LC loads made ngspice take 1.5 to 1.8 times as
   many time points, even an ``adc_bridge`` that reads a constant source: the outputs deck went from 755 to
   1354 points and the whole circuit at typical and 350 MHz from 2256 to 3358, with the same time-step cap.
   ngspice sets trtol to 1 in any deck with an XSPICE device, in place of its usual 7, and ``.option trtol``
   cannot undo it; the shell variable ``xtrtol`` can. With ``set xtrtol=7`` and a 20 ps cap the chain at
   typical, vt 1.2 V and 350 MHz read 340.5 MHz and 3.42 mW against 341.3 MHz and 3.39 mW before (trtol 1,
   40 ps), in 2141 time points against 2647 and a third less CPU time, and 60 MHz agreed within 0.05 %. With the
   40 ps cap kept, trtol 7 read 1.3 % slow and 5.7 % high, so the cap went down as trtol went up. In the low
   range the cap is 30 ps, which read 60 MHz 1.1 % slower than 20 ps in 31 % fewer points, because its rows judge
   the frequency only within 10 % and not the power.

   The logic simulation has no delays, so while the host shifts a word only the order of events counts, and the
   flow closes the port's timing at 50 MHz. The host shifts its first word in at 1 GHz while vdd rises and
   times the load edge for 0.5 ns after vdd is up, so en follows at 23 ns. Later words wait for busy at 50 MHz,
   because every Icarus event is a moment that ngspice must not step back across. A host that shifted at 4 GHz
   right after vdd met ``time reversal`` at 25.9 ns with a 50 ps cap: its en edge fell 0.25 ns after the load
   edge, while the codes that the load edge had changed were still switching the analog side, and ngspice
   rejected a step across it.

Frequency bench too slow for CI
   The first sweep took about 62 CPU-minutes for the 64 codes of one corner. Three things cost it: the whole
   divider as the ring's load (166 transistors toggling), a print step of 2 ps, which ngspice also takes as
   the largest time step, and 3.5 periods a code. The bench then loaded the ring with the divider's first stage
   as drawn in the divider's netlist, ran 1.8 periods from en and printed every 5 ps, and still took 20 to 30
   minutes a corner on one core. It now measures one lap, from the first to the second falling edge of ring
   after en, and stops just past it. The first lap agrees with the second within 0.05 %, because every node
   starts from a rail. Codes 0 and 63 run first, every other code's run length is interpolated between them,
   and the other 62 codes run on up to four worker processes. The largest time step is the code 0 period over
   110 (4.8 ps at fast, 11.5 ps at slow). Against a 2 ps step that reads the period 0.15 % long at code 0 and
   0.08 % at code 63 at every corner, where a fixed 20 ps read 3.1 % long at fast. A corner now takes about
   10 CPU-minutes and 5 minutes of wall time.

Ring codes share ngspice sessions
   Each ring code ran as its own ngspice process, and about 1.5 s of each went to loading the kit and expanding
   the netlist, against 6 to 12 s for a whole run. The time step sat at its cap from en to the end, so the step
   count follows the length of the run, and the cap is what the accuracy needs. The codes now run in sessions.
   One process alters the control sources between codes, and each code is still a whole transient from en with
   its own operating point. The codes of the model fit (0 to 4 and 60 to 63) run first, and the fitted model then
   ends every other run 2 % past its predicted second edge, where it was 5 % past an interpolated one with a fixed
   0.3 ns lead. The periods agreed with the single runs within 6 ppm at tt. A corner now starts 15 ngspice
   processes instead of 64 (13 for the ring, the gap run and the noise run of the model) and simulates 2 to 8 %
   fewer time points of the ring. Seven codes at tt as seven single runs and as one session, alternated three
   times on one core, took 55, 75 and 55 s against 45, 51 and 37 s. The whole command's CPU time (user plus sys)
   varied by up to 40 % between repeats on this shared machine, so the table gives each back-to-back pair as it
   came. The new bench includes the model's gap and noise runs, about 30 to 45 s and 5 s a corner.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Before, CPU-s
        - After, CPU-s
      * - tt
        - 517, 393, 566
        - 487, 447, 432
      * - slow
        - 539
        - 495
      * - fast
        - 530
        - 344

Slow operating points
   ngspice's dynamic gmin stepping took 1700 to 1900 Newton iterations on the ring and on the outputs deck,
   about a quarter of an outputs run. With gminsteps=0 it goes straight to source stepping, which found the same
   operating point in 270 to 300 iterations. The chain starts from 0 V everywhere and needs no such option.
   The option also takes away gmin stepping as a fallback. In a mismatch run outside CI at ff, 1.32 V, 0 C with
   wcs passives and vt 0.7 V, one of 40 samples failed its operating point this way and converged with gmin
   stepping. Every run of CI converges, the 40 gap samples at slow included.

Coupled gates settle over five periods at 350 MHz
   Run for ten periods at slow, 350 MHz and vt 0.7 V, the outputs bench showed the complement skew growing from
   4.3 ps in the first judged period to 6.3, 7.3 and 7.7 ps and settling at 8.0 ps from the fifth, and the
   slowest edge from 172.5 to 177.7 ps. The gap (253 ps) and the level error (0.56 mV) did not move. The pg
   node's swing drifts up by about 40 mV from its parked start before it settles. At vt 1.2 V the skew settles
   at 12.5 ps by the third period, and at 30 MHz everything settles within the first. The outputs bench judges
   the two periods after the first PhiT at 350 MHz, as in the first cut, so its skew and edge at vt 0.7 V read
   up to 1.7 ps and 4 ps below the settled values. Those rows have margins of 30 ps and 70 ps. The stage bench
   of the drawn output stage runs five periods before its window at 350 MHz and judges the settled skew, at
   every corner and both vt ends. At 30 MHz both benches judge one period, which reads the skew 1.5 ps above
   the settled value.

Outputs bench time step
   The outputs deck printed every 300th of a period, which ngspice also takes as the largest time step (9.5 ps
   at 350 MHz). A cap of a hundredth of a period moved the gap by 2 ps, the skew by 0.3 ps and the edge by 1.5 ps
   at slow and 350 MHz and took a third less time. gear at reltol=1e-3 moved the level by 0.1 mV against
   reltol=1e-4 and took a quarter less time.

Load nodes named lt
   In a control section ``lt`` is nutmeg's less-than operator, so ``v(lt)`` failed. The outputs deck quotes the
   node names, and the chain names its load nodes load_t, load_tb, load_d and load_db.

Measured window cut by the end of the run
   The outputs bench measures the last two periods. Where the run ended inside an edge, the edge had no 90 %
   crossing and the measurement stopped. The deck now places its first clk edge from a delay estimate scaled by
   vdd, so the run ends inside a phase or a gap, and the measurement leaves out an edge that the end of the run
   cuts short while it still moves its own way. An edge that turns back before 90 % still fails.

Runs at the crossings
---------------------

Each block's bench ran once outside CI at the crossings of the specification's ranges, with the output stage from
its schematic (the drawn stage was not yet extracted then): X1 is ss, 1.08 V, 0 C with wcs passives; X2 is ff,
1.08 V, 85 C with bcs passives; X3 is ss, 1.08 V, 85 C with bcs passives; X4 is ff, 1.32 V, 0 C with wcs
passives. The outputs runs are at gap code 0, vt 0.7 and 1.2 V, 30 and 350 MHz, and the chain and restart runs at
vt 0.7 V. Every figure met its row, so no crossing became a row of its own.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - X1
     - X2
     - X3
     - X4
   * - Ring code 0 / code 63, MHz (frequency)
     - 787 / 135
     - 1261 / 211
     - 791 / 137
     - 1872 / 310
   * - Largest output step, reversals, divider errors (frequency)
     - 7.6 %, 0, 0
     - 5.0 %, 0, 0
     - 7.5 %, 0, 0
     - 3.0 %, 0, 0
   * - Gap at 350 MHz, vt 0.7 V, ps (outputs)
     - 258
     - 155
     - 250
     - 109
   * - Level error, mV, worst (outputs)
     - 0.76
     - 0.69
     - 1.29
     - 0.06
   * - Edge at vt 0.7 V / 1.2 V, ps (outputs)
     - 166 / 221
     - 119 / 156
     - 177 / 235
     - 75 / 92
   * - Skew, ps, worst (outputs)
     - 9.4
     - 7.0
     - 7.6
     - 3.5
   * - Overlap, gap codes 0 to 5, ps (outputs)
     - 0
     - 0
     - 0
     - 0
   * - Largest gate-source / gate-drain voltage, V (powerup)
     - 1.24 / 1.40
     - 1.22 / 1.31
     - 1.24 / 1.38
     - 1.36 / 1.36
   * - Errors at 60 and 350 MHz, settle cycles (chain)
     - 0, 1
     - 0, 1
     - 0, 1
     - 0, 1
   * - Restart overlap, runts, park time, start faults (restart)
     - 0, 0, 2.09 ns, 0
     - 0, 0, 2.09 ns, 0
     - 0, 0, 2.79 ns, 0
     - 0, 0, 1.65 ns, 0

Mismatch
--------

The gap and the complement skew over the gap row's 40 fixed-seed mismatch samples (slow, 0 C, vt 0.7 V, 350 MHz,
gap code 0), with the drawn stage extracted, come from the sign-off run that the table names. ``make datasheet``
writes the table with the datasheet, so the two always name the same run.

.. include:: datasheet/mismatch.rst

The worst skew stays below half of the 40 ps limit, so no sample row of our own was added. The gap row's own
samples cover the gap in CI.

CPU budget
----------

CI's CPU time (user plus sys) is held to half of the first cut's 376 CPU-minutes, scaled by the reference deck
on the machine at hand. The reference deck is the frequency bench's ring at code 63, slow corner, as the first cut
wrote it (17.5 ns with a 5 ps step), on one otherwise idle core with one thread. It took 57 s on the machine that
measured 376 CPU-minutes, so the budget is 188 x (reference time here) / 57 s, or 3.30 CPU-minutes of CI for
every second of the reference deck. No single command may take more than 15 minutes.

The budget is not met, after four recorded attempts, and stands on the list of open items as ci_cpu. The
attempts:

#. Second milestone: 165 CPU-minutes against a budget of 172 that came from reference timings taken while a dozen
   decks ran. Timed again later, the reference deck gave a budget of about 96 here, so that run was over too.
#. Third milestone: 182.6 and 158.3 CPU-minutes in two clean-clone runs, 1.65 and 1.9 times the budget.
#. The drawn ring and divider: 83.7 CPU-minutes with the reference deck at 16.0 s on the machine of that run, 1.6
   times its budget of 53 (one clean-clone run, Design review of the architecture, "Review of the drawn ring and
   divider and the repairs of R19 to R23").
#. This one: the clean-clone CI run of commit c999739 (``/usr/bin/time bash .ci/run``, with an empty HOME) took
   23.7 minutes on 8 cores and 87.1 CPU-minutes (86.2 user, 0.9 sys), with SIGNOFF PASS for all four
   configurations. The reference deck, timed after it on the idle machine (``make reference``), took 17.3, 16.5
   and 18.7 s, and 17.4, 18.3 and 16.1 s before the run, so the budget here is 188 x 17.3 / 57 = 57 CPU-minutes
   and CI takes 1.52 times that. The longest command was the restart bench at fast, 3.9 minutes. A second
   clean-clone run, of commit d12365a with a copy of the shared folder beside it (``time bash .ci/run``), was
   green in 26.3 minutes and took 97.8 CPU-minutes (96.8 user, 1.0 sys). The reference deck, timed eight times
   after it, took 18.6 to 27.3 s (median 21.7 s), as the machine's speed moved within the hour, so that run is
   1.37 times its budget by the median and 1.71 times by the 17.3 s of the hour before.

The time of each run, from the first to the last file written in its folder, summed by bench (each run is one
ngspice process with one thread, so these are CPU-minutes within a few per cent):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - What one run is
   * - chain
     - 12
     - 26.5
     - the whole circuit, 44 ns at 350 MHz and 133 ns at 60 MHz, 1365 PSP devices; a 60 MHz run 2.7 to 3.6 minutes
   * - outputs
     - 129
     - 23.4
     - the generator, the park control and the extracted stage, 551 PSP devices, 11 ns at 350 MHz and 77 ns at 30 MHz
   * - restart
     - 3
     - 10.7
     - the whole circuit without the sequencer, 128 ns, 3.3 to 3.9 minutes
   * - frequency
     - 3
     - 9.2
     - 64 ring codes in 15 sessions, the model's gap run and its noise run
   * - gapstep
     - 3
     - 7.0
     - the divider, the code register, the generator and the stage, 93 ns
   * - powerup
     - 12
     - 2.8
     - the generator, the park control and the stage, 43 ns
   * - flow
     - 1
     - 2.4
     - the sequencer through OpenROAD
   * - divider, ring, stage, trim, logic
     - 22
     - 2.6
     - the drawn blocks alone, the trim codes, the logic bench
   * - rest
     -
     - 2.5
     - tests, drawing and extraction, DRC and LVS of three blocks in two configurations each, the three faults

What this attempt changed and what it tried. Each trial ran on copies of the sign-off's own decks, at tt unless
named, and is compared by ngspice's count of Newton iterations (``rusage``), since the CPU time of one run moved by
up to 20 % with the load on the machine.

- Taken: the power-up deck leaves its step to the truncation error with a 200 ps cap, where a hundredth of the
  period (28.6 ps) had been both the print step and the cap. Its iterations fell by 35 % (6694 to 4330), and its
  bench's CPU time from 181 to 118 s at tt, with every figure within 1 mV.
- Taken: the outputs deck below 100 MHz caps its step at a thirtieth of the period in place of a hundredth, 11 %
  fewer iterations at 30 MHz and gap code 0, 1 % at gap code 7 (deck comment).
- Taken: the gap step bench's ring stand-in is a sine squared by its two inverters in place of a pulse, whose
  corners were breakpoints: 17 % fewer time points (4997 to 4161).
- Tried on the chain, 350 MHz, vt 1.2 V, against the CI deck (9089 iterations, 359.4 MHz, 3.728 mW) and a 5 ps,
  trtol 1 reference (24883 iterations, 362.6 MHz, 3.747 mW): a 30 ps cap, 19 % fewer iterations but 1.7 % slow;
  no cap with trtol 1 or 2, 31 % more or as many; no cap with chgtol 1e-15, 3e-16 or 1e-16 (so that the
  truncation error sees the small nodes), as many, 21 % or 46 % more; gear, 20 % more; abstol 1e-10, 6 % fewer;
  reltol 2e-3, 11 % fewer with the power 1.1 % lower. The ring runs through the whole window, so the step that
  its period needs sets the cost, and only the 20 ns vdd ramp could take longer steps. The same 60 MHz deck with
  sources in place of the sequencer took 22135 iterations against 22181, so the XSPICE part costs none.
- Tried on the chain at 60 MHz, vt 0.7 V (30 ps: 22181 iterations, 60.38 MHz; 10 ps, trtol 1: 61.55 MHz, as the
  model predicts): 45 ps read 58.76 MHz (4.5 % slow) in 19 % fewer iterations, 60 ps 56.37 MHz (8.4 % slow) in 27 %
  fewer, and 40 ps with abstol 1e-10 59.36 MHz, below the frequency that the code was chosen for.
- Tried on the restart bench (22682 iterations at tt and 20930 at slow with its 20 ps cap): a 200 ps cap took
  13259 iterations, 42 % fewer, as the parked stretches need none, but each start's first PhiT came 0.5 to
  0.9 ns later and the delays spread over 0.4 ns at tt and 1.7 ns at slow, where four starts failed the row. A
  50 ps cap moved them 0.23 ns. With chgtol 1e-15 and the 200 ps cap the delays held within 30 ps, in 2 % fewer
  iterations at tt and 14 % at slow. None of these was taken.
- Tried on the outputs deck, 350 MHz, vt 0.7 V (gear, 3140 iterations; gap 212.0 ps and skew 6.99 ps against
  208.1 and 6.18 ps with a 2 ps step and reltol 1e-4): trap, 28 % fewer iterations and closer at 350 MHz, but at
  30 MHz, /16 and gap code 7 it rang (edge 155.8 ps against 95.5, level error 0.84 mV against 0.09); clocks from
  smooth behavioural sources with no breakpoints, as many; no cap, 3 % fewer but more steps rejected; reltol
  2e-3, 22 % fewer with the skew 8.79 ps; noopiter, 1.6 % fewer. ``.option bypass`` changes nothing for the
  kit's OSDI devices.
- Where the time goes: under perf, 66 % of the reference deck's time is in the PSP model's evaluation
  (psp103.osdi) and 17 % in libm, and in the chain 58 % and 14 %. A run costs its time points times 3.5 to 4.5
  Newton iterations times its PSP devices, whatever they do: the whole circuit has 1365 (the generator 416, the
  ring 352, the code register 228, the divider 184, the park control 68, the stage 67 and the sequencer's 25
  output drivers 50), the outputs deck 551. Each outputs run also spends 2.3 s on loading and expanding its
  netlist and on its operating point, against 0.15 s for the kit alone, because the kit's MOS subcircuit
  includes its parameter file inside every instance.
- CI runs four sign-off runs at a time. On this machine one, two, four and six copies of the reference deck at
  once took 16.3, 16.9 to 17.4, 16.3 to 18.2 and 16.4 to 18.8 s each, so running four at a time costs little
  CPU time; an earlier machine had read about a quarter more beyond four.

What would close the budget: the rows, conditions, corners and samples stay, and the judged windows are as short
as they judge (five cycles after en, two judged periods at 350 MHz, one at 30 MHz, 20 ns off between restarts). The
cut then has to come from the devices simulated: the generator is three quarters of the outputs deck and the
generator and code register almost half of the whole circuit, and both are drawn in a later milestone, where a
leaner generator would shorten the outputs, power-up, gap step, restart and chain benches alike. The restart
bench could also be split at its parked stretches into runs that start from the saved node voltages (about 4
CPU-minutes).
