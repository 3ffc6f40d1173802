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

OUTPUT_STAGE_NOTES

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
   In a control section ``lt`` is nutmeg's less-than operator, so ``v(lt)`` failed. The chain names its load
   nodes load_t, load_tb, load_d and load_db.

CPU budget
----------

CPU_TABLE
