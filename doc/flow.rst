Sequencer flow
==============

The sequencer (rtl/sequencer.sv with rtl/legality.svh) is taken from RTL to a routed layout by the stock
OpenROAD-flow-scripts in ``$FLOW_HOME`` on the ihp-sg13g2 platform. The routed layout is then timed at the kit's
slow and at its fast corner, one corner at a time, and its routing violations are counted. Three figures come out
of it, which the locked rows flow_setup, flow_hold and flow_violations judge:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - setup_slack_ns
     - Worst setup slack (recovery and the bounds of the asynchronous inputs included) over both corners and
       both clocks
     - at least 0 ns
   * - hold_slack_ns
     - Worst hold slack (removal included) over both corners and both clocks
     - at least 0 ns
   * - violations
     - Detailed router's DRC violations plus nets with antenna violations
     - 0

Running it
----------

``make flow`` runs the bench ``flow`` of the sign-off configuration at the typical corner (the flow has no use
for the simulation corner), which calls ``python3 -m anaphix.flow``. The build goes to the run folder under
build/sim-flow. To run it by hand, for example on another copy of the RTL::

   python3 -m anaphix.flow --rtl /path/to/rtl --work build/flow

Every step runs on one thread. The script exits non-zero when a flow step fails, when a report is missing or when
a line of a report can't be read, and prints no figure then. Besides the figures it prints the worst path of each
path group at each corner, the routing and antenna counts, the cell count and die size, the slew, capacitance and
fanout counts of the flow's own final report, and the CPU time of the whole run.

``make flow-picture`` runs the flow again in build/flow and draws the routed layout into
doc/sequencer_layout.png with layout/picture.py.

Steps
-----

The flow is the one in ``$FLOW_HOME/Makefile`` with the settings of flow/config.mk:

.. list-table::
   :header-rows: 1

   * - Step
     - Settings
   * - Synthesis
     - Yosys with the slang front end (read_slang is built in), flat, ABC aimed at 8 ns
   * - Floorplan
     - 35 % core utilization, the platform's 17.5 um margin for the power ring, routing tracks at 0.48 um
       across and 0.42 um up on Metal1 to Metal5 (flow/make_tracks.tcl)
   * - Placement
     - Density 0.6, repair at the slow and fast corners
   * - Clock trees
     - Clusters of at most 8 registers and a buffer every 50 um, then repair of setup, and of hold with a
       50 ps margin
   * - Routing
     - Metal2 to Metal5, global routing with 30 % of each layer held back (flow/fastroute.tcl), one pin
       access point a pin, detailed routing with seed 1 and at most 64 iterations
   * - Finishing
     - Fill with sg13g2_fill_1 and sg13g2_fill_2 only, OpenRCX extraction, GDS merged by KLayout

Note that the flow repairs at the slow and fast Liberty of the kit itself
(``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib``, release 0.1.4), which are the views that the timing is
judged with. The platform folder holds an older release (0.1.3) with different pin capacitances.

Constraints
-----------

flow/constraint.sdc names ports only, so it reads the same on the flat netlist at every step:

.. list-table::
   :header-rows: 1

   * - Port or clock
     - Constraint
   * - q16
     - Clock, 8 ns (120 MHz, above the top of q16 at fast: 1880 MHz over 16 is 117.5 MHz)
   * - sclk
     - Clock, 20 ns (50 MHz)
   * - q16 against sclk
     - Asynchronous clock groups, because words cross only through the request and acknowledge synchronisers
   * - Both clocks
     - Uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - sdi, load
     - Input delay from sclk, 6 ns latest (30 %), 1 ns earliest
   * - busy, refused
     - Output delay to sclk, 6 ns latest, 0 earliest
   * - en, sel15..sel1, trim3..trim1, div1..div0, gap2..gap0
     - Output delay to q16 of half its period (4 ns) and to sclk of half its period (10 ns), 0 earliest
   * - run, rst_n
     - At most 8 ns to their first registers in either domain (set_max_delay -ignore_clock_latency), no hold
       or removal check
   * - Every input
     - Driven by sg13g2_buf_4
   * - Every output
     - 10 fF load

The code outputs are held to both clocks because the sequencer muxes them. While the ring is stopped, the direct
registers of the port domain drive them, and en follows one sclk edge after a direct write. While it runs, the
registers of the q16 domain take over. The bounds on rst_n cover the reset synchronisers of both domains, and
those on run its synchroniser in the port domain.

The SDC also sets the derate (set_timing_derate -early 0.95 and -late 1.05, on cells and nets), so the flow
repairs against the same pessimism that the figures are judged with.

Timing
------

After the flow, flow/timing.tcl runs once for each corner in an OpenROAD session of its own, with that corner's
Liberty alone loaded (slow: 1.08 V, 125 C; fast: 1.32 V, -40 C). It reads the final database, the SDC with
propagated clocks and the parasitics that OpenRCX extracted at the end of the flow, and writes the worst path of
each path group for setup and for hold. The groups are q16, sclk, ``path delay`` (the bounds of run and rst_n)
and ``asynchronous`` (recovery and removal at the registers that the reset synchronisers clear). A report without
a path of q16 or sclk fails the run. The same session writes outputs.rpt, the clock-to-output delay (data
arrival from the clock port, derates included) of every code output and en from each clock, one line an output,
for the latest and the earliest path. Those set the output delay of the sequencer's model in the whole circuit.
flow/layout.tcl then runs the antenna check on the final database and counts the cells (fill left out), the
registers and the die.

Results
-------

From one run of ``signoff sim signoff/anaphix.toml flow --corner tt`` (the bench that ``make flow`` runs) outside
CI, on rtl/sequencer.sv and rtl/legality.svh as committed in 1f14702:

.. list-table::
   :header-rows: 1

   * - Corner
     - Check
     - Worst path
     - Slack
   * - slow
     - setup
     - owned to the output gap[1] (q16)
     - 1.474 ns
   * - slow
     - hold
     - run_sync[0] to run_sync[1] (sclk)
     - 0.210 ns
   * - fast
     - setup
     - owned to the output gap[1] (q16)
     - 2.806 ns
   * - fast
     - hold
     - run_sync[0] to run_sync[1] (sclk)
     - 0.060 ns

That gives setup_slack_ns = 1.474, hold_slack_ns = 0.060 and violations = 0 (0 DRC violations after the
router's third iteration, 0 antenna violations). The flow's own final report has no slew, capacitance or
fanout violation.

The clock-to-output delays of en and the codes in outputs.rpt of the same run, over every output:

.. list-table::
   :header-rows: 1

   * - Corner
     - From
     - Earliest
     - Latest
   * - slow
     - q16
     - 0.906 ns (trim[3])
     - 2.326 ns (gap[1])
   * - slow
     - sclk
     - 0.933 ns (sel[1])
     - 1.703 ns (sel[8])
   * - fast
     - q16
     - 0.386 ns (trim[3])
     - 0.994 ns (gap[1])
   * - fast
     - sclk
     - 0.400 ns (sel[1])
     - 0.723 ns (sel[8])

.. list-table::
   :header-rows: 1

   * - Layout
     - Value
   * - Die
     - 207.08 x 207.08 um, core 29,148 um² at 41 % once the tree and repair buffers are in
   * - Cells (fill left out)
     - 684: 107 registers, 432 gates, 18 inverters, 38 clock buffers, 5 clock inverters, 84 repair buffers
   * - Wire
     - 17.7 mm, on Metal2 to Metal4
   * - CPU time of the whole run
     - 187.9 s (user 167.5 s, sys 20.4 s), on a machine shared with other runs

The picture below is of an earlier run, on the RTL of b4ae7f3.

.. image:: sequencer_layout.png
   :alt: The routed sequencer

Notes
-----

Pin access
   The stock flow asks the router for three access points a pin. On this kit that cost about a second of CPU
   for each unique cell placement, 55 s in global routing and again in detailed routing, and the detailed
   router's iterations took three times as long. With one point a pin (DETAILED_ROUTE_ARGS, and
   flow/global_route.tcl for the global router's own pin access), a whole run on a first version of the
   sequencer fell from 355 s to 150 s of CPU, and the router still ended with no violation.

Clock tree root
   With a buffer every 100 um the root buffer of sclk drove 16 branches against the Liberty's fanout limit of 8.
   At 50 um every clock net stays within 8.

Synthesis period
   The platform takes ABC's target from the first ``-period`` in the SDC only where it is a number, so the flow
   gives it as ABC_CLOCK_PERIOD_IN_PS.

What is not done
----------------

- LVS: the flow's ``make lvs`` fails as installed, and signoff has no LVS for the logic.
- No KLayout DRC run on the merged GDS. The violations figure counts the detailed router's DRC report, which
  checks the routing against the LEF rules, and the antenna check.
- One extraction serves both corners. The slow corner gets no larger and the fast corner no smaller wire
  resistance and capacitance than nominal, beyond the 5 % net derate.
- Port delays count from the clock ports, not from the mean clock arrival at the registers.
