Design notes
============

Each entry is a failure met while building the first transistor-level cut, with its cause and the fix that went
in. Figures are from the schematic with estimated wire loads, at the corner named, from runs outside CI unless a
bench is named.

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

Benches
-------

Frequency bench too slow for CI
   The first sweep took about 62 CPU-minutes for the 64 codes of one corner. Three things cost it: the whole
   divider as the ring's load (166 transistors toggling), a print step of 2 ps, which ngspice also takes as
   the largest time step, and 3.5 periods a code. The bench now loads the ring with the divider's first stage
   as drawn in the divider's netlist, runs 1.8 periods from en and measures the first full period, and prints
   every 5 ps. A 20 ps step read code 0 1.3 % slow, 5 ps agrees with 2 ps within 0.1 %, and the first period
   after en agrees with the next one within 0.2 %, because every node starts from a rail.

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

These ran once outside CI, from scratch decks of each block alone, on the schematic. The output stage and the
whole chain have not yet been run at the crossings, so the corners are not closed.

.. list-table::
   :header-rows: 1

   * - Block
     - ss, 1.08 V, 0 C
     - ff, 1.08 V, 85 C
   * - Ring, code 0 / code 63 / largest step
     - 787 MHz / 135 MHz / 7.6 %
     - not run
   * - Divider, every tap's ratio
     - exact at 1.5 GHz
     - exact at 3.3 GHz
   * - Non-overlap, gap code 0 at 350 MHz, 50 % crossings
     - 397 ps
     - 267 ps

CPU budget
----------

The rates below are wall-clock seconds of single-threaded ngspice runs in a whole sign-off on 8 cores with every
core busy, so they stand for CPU time. The circuit has 326 transistors in the ring, 166 in the divider, 354 in the
non-overlap generator and 106 in the output stage.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Rate
   * - Ring at one code, divider's first stage as load (frequency bench, tt)
     - 2 to 16 ns a code, 426 ns a corner
     - 1.2 to 1.6 s/ns, with 0.5 s of model loading a run
   * - Whole circuit (chain bench)
     - 28 ns at 350 MHz, 132 ns at 60 MHz
     - 1.8 to 2.1 s/ns
   * - Non-overlap generator and output stage (outputs bench)
     - 13 ns at 350 MHz, 135 ns at 30 MHz
     - 1.2 s/ns at 350 MHz, 0.15 s/ns at 30 MHz

The longest run of a bench is the frequency bench at slow, 13 minutes for its 64 ring runs in one command. The
longest single simulation is the whole circuit at 60 MHz at fast, 4.5 minutes, or 5.4 with its code search. The
plan's budget, redone from these rates:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes, plan
     - CPU-minutes, measured
   * - frequency
     - 3 (64 codes each)
     - 30
     - 31
   * - outputs
     - 126 (66 level and skew, 40 gap, 2 edge, 18 gap codes)
     - 35
     - 49
   * - chain
     - 12, of which 6 at 60 MHz
     - 70
     - 38
   * - powerup
     - 12
     - (none)
     - 10
   * - planted fault
     - 18 outputs runs
     - (none)
     - 6
   * - logic, flow, output_stage
     - not built yet
     - 15
     - (none)
   * - total
     -
     - about 150
     - about 135

A whole CI run (``bash .ci/run`` in a fresh clone) took 22 minutes on 8 cores and 167 CPU-minutes, which adds model
loading, the post scripts and the tests to the runs above. A chain run at 60 MHz takes about 5 CPU-minutes, against
the 10 to 14 that design review R9 estimated, because it loads its codes while en is low and stops six output
cycles after en. The outputs bench at 30 MHz is cheap, since nothing switches for most of each period.
