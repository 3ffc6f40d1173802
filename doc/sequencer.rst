Sequencer
=========

The sequencer (rtl/sequencer.sv) takes a 12-bit control word from a three-wire port and drives en and the codes
of the ring, the divider and the non-overlap generator. It has two clock domains. The port domain runs on sclk
and holds the direct registers, which take a word at once while the ring is stopped. The q16 domain runs on the
divider's q16 while the ring runs. After each start it copies the direct registers and takes over the outputs,
and from then on it walks every new word in, one step per q16 cycle, in an order that keeps each intermediate
setting legal. busy stays high until the codes at the outputs are the word's, so a host that loads its next word
once busy is low never meets a walk in progress.

A typical session: the host loads a word with en high while the ring is stopped. The codes appear at the outputs
at the load edge, with no q16 edge, and en rises at the next sclk edge. run rises, q16 starts, and the q16 domain
takes over the codes without changing them. A later word crosses into the q16 domain through the shadow register,
and the ring code moves one code per q16 cycle towards it. busy falls two q16 cycles after the last step, once
every block runs at the new codes, and the host then loads the next word. A word with en low stops the ring.

Ports and word
--------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Direction
     - Meaning
   * - rst_n
     - in
     - Asynchronous reset of both domains, active low
   * - sclk, sdi, load
     - in
     - Three-wire port. sdi is shifted in at each rising sclk edge with load low, most significant bit first. A
       rising edge with load high takes the last 12 bits as a word and shifts nothing.
   * - q16
     - in
     - The divider's last tap (ring/16). It stops while the clock generator is idle.
   * - run
     - in
     - From the non-overlap generator: high while the ring runs. It falls after en, once the phase in progress
       has ended.
   * - en
     - out
     - Runs the clock generator
   * - sel[15:1]
     - out
     - Coarse ring code as a thermometer: sel_k is high when coarse >= k
   * - trim[3:1]
     - out
     - Fine trim as a thermometer: trim_k is high when fine >= k
   * - div[1:0]
     - out
     - Divide ratio: 00 /2, 01 /4, 10 /8, 11 /16
   * - gap[2:0]
     - out
     - Gap code
   * - busy
     - out
     - High while a word is being applied or the ring is stopping: after a direct write with en 1 until en rises,
       after a word taken while running until ring code, divide and gap at the outputs are the word's, and
       after a stop word until run has fallen. The host loads the next word once it is low.
   * - refused
     - out
     - The codes of the last word were not taken. It holds until the next word.

The port list is the one that the chain will instantiate through d_cosim. The module has a timescale of
1 ns / 1 ps and includes rtl/legality.svh, so Icarus needs ``-I rtl``.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Bits
     - Field
     - Meaning
   * - 11
     - en
     - 1 runs the clock generator, 0 stops it
   * - 10:5
     - ring code
     - 4 coarse + fine, coarse 0 to 15 and fine 0 to 3. Code 0 is the fastest and 63 the slowest.
   * - 4:3
     - divide
     - 00 /2, 01 /4, 10 /8, 11 /16
   * - 2:0
     - gap
     - 0 (shortest) to 5 select the inverter taps. 6 and 7 are the long taps, which count q2 edges from the end
       of the phase. At /8 and /16, the ratios at which the table below takes them, they come out shorter than 2
       and 4 ring periods by the divider's delay from q2 to clk, so near the ring's top at /8 code 6 can be
       shorter than code 5.

What a word does
----------------

The port domain decides at the load edge, from en and from run as its synchroniser has seen it.

.. list-table::
   :header-rows: 1
   :widths: 22 28 42 8

   * - Ring at the load edge
     - Word
     - Result
     - refused
   * - Stopped (en low, run low)
     - Legal codes
     - The codes go to the direct registers and reach the outputs at the load edge. If the word's en is 1, en
       rises at the next sclk edge.
     - 0
   * - Stopped
     - Illegal codes
     - Nothing changes, en included
     - 1
   * - Running (en high)
     - en 1, legal codes, busy low
     - The codes go to the shadow register and the request toggles. The q16 domain walks them in.
     - 0
   * - Running
     - en 1, and illegal codes or busy high (a word still being applied)
     - Nothing changes
     - 1
   * - Running
     - en 0
     - en falls at the load edge and a transfer in flight is cancelled. The word's codes are dropped whole,
       whatever they are, and the ring stops at the codes that it has reached.
     - 1
   * - Stopping (en low, run still high)
     - Any
     - Nothing changes
     - 1

A stop word's codes are dropped because the ring stops within about one output period, long before a walk
could finish, and every start begins with a direct write that sets the codes anyway. To set the codes of the
stopped ring, the host loads them again once busy is low.

Host timing
-----------

The port domain has no clock but sclk, so the host gives sclk edges with load low until it has what it waits
for. The shift register takes sdi at those edges, which does no harm because the next word is shifted in whole.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Event
     - sclk rising edges the host gives
   * - rst_n rises
     - 2 before the first bit of the first word, because the port domain leaves reset at the second edge
   * - Direct write with en 1
     - 1 after the load edge: en rises there and busy falls
   * - Direct write with en 0
     - None: busy stays low
   * - Word taken while running
     - Until busy is low. For a walk of N steps the q16 domain acknowledges the word at the (N + 5)th q16
       rising edge after the load edge, and busy falls at the second sclk edge after that. With an sclk period
       of N + 5 q16 periods or more this is the second edge after the load edge.
   * - Stop word
     - Until busy is low: up to about one output period for run to fall, then 2 edges for the synchroniser

A walk has at most 67 steps: 63 of the ring code, 3 of the divide ratio and 1 of the gap. An example is code 0,
/2, gap 1 to code 63, /16, gap 0, for which busy stays high for 72 q16 edges. In the testbench's ring at typical
that is 3.1 us, about 3,100 sclk edges for a host that ticks at 1 ns. A word whose codes equal the running ones has
nothing to walk and holds busy for 5 q16 edges.

Right after en rises the q16 domain first spends four q16 edges leaving reset and taking over, so a word loaded
then is taken at the fifth q16 edge at the earliest. At typical the slowest q16 period is about 74 ns (code 63), so
three periods are about 223 ns, and slower corners stretch it. We assume that run rises within a few sclk periods
of en, which the analog start does in nanoseconds.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 14 46

   * - Register
     - Domain
     - Bits
     - Reset
     - Use
   * - port_reset
     - sclk
     - 2
     - 0
     - Reset synchroniser. Asserted by rst_n, released at the second sclk edge.
   * - shift
     - sclk
     - 12
     - 0
     - Shift register of the port
   * - run_sync
     - sclk
     - 2
     - 0
     - Synchroniser of run
   * - acknowledge_sync
     - sclk
     - 2
     - 0
     - Synchroniser of the acknowledge toggle
   * - enable
     - sclk
     - 1
     - 0
     - Drives en
   * - arm
     - sclk
     - 1
     - 0
     - en rises at the next edge
   * - direct
     - sclk
     - 1
     - 1
     - Set by a direct write, cleared when en rises. While it is set the q16 domain is held in reset.
   * - request
     - sclk
     - 1
     - 0
     - Request toggle
   * - refusal
     - sclk
     - 1
     - 0
     - Drives refused
   * - direct_code, direct_div, direct_gap
     - sclk
     - 6, 2, 3
     - 63, 11, 0
     - Codes of the last direct write
   * - direct_sel, direct_trim
     - sclk
     - 15, 3
     - all 1
     - The same ring code, decoded at the load edge
   * - shadow
     - sclk
     - 11
     - 0
     - Codes of a word in transfer. They hold until the acknowledge has returned.
   * - ring_reset
     - q16
     - 2
     - 0
     - Reset synchroniser. Asserted by rst_n or direct, released at the second q16 edge.
   * - request_sync
     - q16
     - 2
     - 0
     - Synchroniser of the request toggle
   * - acknowledge
     - q16
     - 1
     - 0
     - Acknowledge toggle, returned once the walk has reached the word
   * - taken, settled
     - q16
     - 1, 1
     - 0
     - The target holds the word in transfer, and the codes reached it one q16 edge ago; the acknowledge follows
       one edge after settled
   * - copied, owned
     - q16
     - 1, 1
     - 0
     - Takeover: the direct codes have been copied, and the q16 codes drive the outputs
   * - ring_code, ring_div, ring_gap
     - q16
     - 6, 2, 3
     - 63, 11, 0
     - Codes that the q16 domain drives
   * - ring_sel, ring_trim
     - q16
     - 15, 3
     - all 1
     - ring_code decoded, registered with it
   * - target_code, target_div, target_gap
     - q16
     - 6, 2, 3
     - 63, 11, 0
     - Where the walk goes

en, sel, trim, div and gap are each a register or a 2:1 mux of two registers under owned, so nothing is decoded
after a register. busy is a small function of port-domain registers.

The two domains
---------------

While the ring is stopped, q16 does not run, so a word loaded then must reach the outputs without it. The port
domain writes it into the direct registers, and the same load edge sets direct, which clears the q16 domain
asynchronously through its reset synchroniser. owned falls with it, so the outputs come from the direct
registers. The ring is stopped, so it does not matter that the outputs may pass through old values for a moment.

en rises one sclk edge after the direct write, when the decoded sel and trim bits have long settled, and direct
falls at the same edge. The q16 domain's reset is then released while q16 is still stopped, so the release cannot
meet a q16 edge. Once q16 runs, the q16 domain leaves reset at its second edge, copies the direct registers at the
third (copied) and sets owned at the fourth. At the fourth edge both mux inputs already hold the same codes, so
the outputs do not move. The direct registers hold still from the direct write until the ring has stopped again,
so the q16 domain can read them at any edge.

Every start goes through a direct write, because en can only rise from a word loaded while the ring is stopped.
The q16 domain therefore starts from reset at every start, with a fresh handshake and no stale request.

Word transfer
-------------

A word taken while running goes to the shadow register, and the request toggles at the same edge. The q16 domain
synchronises the toggle in two flops. At the next edge after it arrives (the third after the load edge), the q16
domain copies the shadow register into its target and sets taken. It then walks, one step per edge. At the first
edge at which its codes already equal the target it sets settled, and at the next it toggles the acknowledge and
clears both. The port
domain synchronises the acknowledge in two flops. The transfer is in flight, and busy is high, from the load edge
until the acknowledge has arrived, and a word loaded meanwhile is refused. The shadow register only changes at a
load edge that is not refused, so the q16 domain always copies a whole word that has held still for at least two
q16 edges.

For example, a word from code 6, /4, gap 4 to code 2, /2, gap 1 is copied at the third q16 edge and walks in six
steps at the fourth to the ninth (gap 1, codes 5, 4, 3 and 2, then /2). The acknowledge toggles at the
eleventh, and busy falls at the second sclk edge after that.

We acknowledge two edges after the last step rather than at it. The code register beside the ring takes the codes
at the falling edge of q16 after the last step, the divider's select lands at the end of that q16 cycle, and the
non-overlap generator hands a new gap code from one delay path to the other within the next clk period, which at
/16 is the next q16 cycle. When busy falls, the ring, the divider and the non-overlap generator all run at the
word's codes, and a measurement started then sees them.

We made busy itself cover the walk, rather than adding a status of its own, because the datasheet already
promises that busy stays high while a word is applied and the host already waits on it. It also keeps one rule
for the host: a word loaded while busy is high is refused, except that a word with en 0 still stops the ring.
The crossing is the same single toggle as before, and the codes are compared with the target inside the q16
domain, so no combinational path crosses between the domains.

A stop word cancels a transfer in flight, a walk in progress included. A transfer counts as in flight only while en
is high, so busy no longer waits for its acknowledge, and the next direct write holds the q16 domain in reset and
clears request and the acknowledge synchroniser. A walk stops where the ring stops. If the request had already
reached the q16 domain when en fell, the q16 domain can take the word at its last edge before the ring stops and
make one or two legal steps towards it. The next start sets the codes by a direct write, so such a word is never
applied after it. The testbench loads its stop words 13 ns after the word that they cancel, so its cancelled words
never reach the q16 domain.

Order of changes
----------------

The q16 domain makes one step per q16 cycle towards its target, the first of these that applies:

1. a shorter gap, in one step
2. the ring code up by one code
3. the divide ratio up by one octave
4. the ring code down by one code
5. the divide ratio down by one octave
6. a longer gap, in one step

So the gap shortens before anything else, every move that lengthens the period comes before every move that shortens
it, and a longer gap comes last, once the ring and the divider have reached their targets. A new target arrives only
after the walk to the last one has ended, because the port domain refuses words until the acknowledge. sel and trim
are decoded from the next ring code into their registers, so they change only at q16 rising edges and come straight
from registers. The registers beside the ring will take them at the falling edge of q16 (design review S1). While
the ring is stopped the codes change at sclk edges instead, and those registers must pass them.

Every intermediate setting is legal as long as the legality table only grows with the gap code and only shrinks
with the divide ratio. The gap stays at or below both its old and its new value until the last step. While the
period lengthens, the ring code and the divide ratio are at or above where the walk started, so each setting is at
least as safe as the starting one. While the period shortens, they are at or above the target's, so each setting
is at least as safe as the target. The testbench checks that the table has this property.

Legality
--------

A setting is legal when its ring code is at or above the smallest legal code for its divide ratio and gap code.
The table keeps each gap at or below half the half period at the corner with the largest ratio of gap to period.
It lives in rtl/legality.svh, which ``make model`` writes from the model's tables of the three corners
(python3 -m anaphix.legality), as the function min_code. The table it holds now is the one that python3 -m
anaphix.legality writes from the model's tables in doc/model, those of the frequency bench of the clean-clone CI run
of commit c999739:

.. list-table::
   :header-rows: 1

   * - Divide
     - Gap 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - /2
     - 0
     - 0
     - 4
     - 12
     - 26
     - 42
     - never
     - never
   * - /4
     - 0
     - 0
     - 0
     - 0
     - 6
     - 14
     - never
     - never
   * - /8
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - never
   * - /16
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

For example, /2 with gap code 3 needs code 12 or slower, so a word of code 11, /2 and gap 3 is refused, and /8 with
gap 7 is refused at every code. The port domain checks each word against the table at the load edge.

Reset
-----

rst_n clears both domains at once: en 0, ring code 63, /16 and gap 0, with busy and refused low. Each domain
leaves reset through its own two-flop synchroniser. The port domain does so at the second sclk edge after rst_n
rises. The q16 domain also stays in reset while direct is set, which it is from reset until en first rises, so it
leaves reset only at the second q16 edge after the first start. Until then the outputs come from the direct
registers, which is why the first word after reset reaches the outputs with q16 stopped.

Reset is meant for power-up. An rst_n pulse while the ring runs drops en and moves the codes to the reset values
at once, not one step per q16 cycle.

Testbench
---------

``make logic`` runs the logic bench, ``signoff sim signoff/anaphix.toml logic --corner tt``. It compiles the
self-checking testbench (rtl/bench/sequencer_tb.sv) and the reset test (rtl/bench/sequencer_reset_tb.sv) with
Icarus and prints failures and reset_unknowns (rows logic_bench and logic_reset).

The testbench puts a behavioural ring and divider around the sequencer. The ring period is 790 ps plus 61.3 ps
per code, a line through the typical figures (code 0 790 ps, code 31 2693 ps, code 32 2759 ps, code 63 4652 ps),
and q16 toggles every eight ring periods. run rises 1.3 ns after en and falls half an output period after en
falls, and then q16 stops low. A model of the register beside the ring takes the codes at each falling edge of
q16, and passes them while run is low. Monitors check at every q16 rising edge and at every change of the codes:

- every setting at a q16 edge is legal
- at most one of ring code, divide ratio and gap code changes at a q16 edge, the ring code by one code and the
  divide ratio by one octave
- each step is the one that the order above gives towards the current target or towards the word in transfer,
  so the walk never stalls
- while run or en is high the codes change only at a q16 rising edge
- sel and trim are thermometers, and no output bit is unknown
- en rises only with run low, at an sclk edge after the one that changed the codes
- whenever busy falls with en high, the codes at the outputs and in the model of the register beside the ring are
  the last word's

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - What it checks
   * - legality_table
     - The table grows with the gap code and shrinks with the divide ratio. /8 with gap 7 is never legal, /2 with
       gap 3 is not legal at code 0, and /16 is legal everywhere.
   * - reset_first_word
     - Reset values with q16 stopped. The first word after reset (code 20, /4, gap 2) reaches the outputs at its
       load edge with no q16 edge, and en rises at the next sclk edge. The takeover after en leaves the codes
       where they are.
   * - refused_running
     - /8 with gap 7, /2 with gap 3 at codes 0 and 11, /2 with gap 5 at code 41 and /2 with gap 6: each is
       refused, and nothing moves over the next eight q16 cycles.
   * - acknowledged
     - A word taken while running from code 20, /4, gap 2 to code 40, /2, gap 4 takes 20 ring code steps and 22
       steps in all. With a 250 ns sclk, busy stays high past the second sclk edge for a walk of 29 steps, and
       falls at the second sclk edge after the load edge for a word with nothing to walk and for one step.
   * - order
     - Ten walks, among them code 50 with /16 and gap 7 to /2 and gap 0 and back, code 0 with /16 and gap 7 to
       code 42 with /2 and gap 5, and the shorter gap first ahead of a shrinking period.
   * - word_before_acknowledge
     - With a 1 ns sclk a second word is loaded 13 ns after the first. It is refused with busy high, and the
       first word is reached whole.
   * - stop_restart
     - A stop word drops en at its load edge with its codes refused and busy high, and a word loaded while the
       ring stops is refused. A direct write with en low, refusals while stopped, and a restart follow.
   * - cancel_on_en_falling
     - A stop word is loaded 13 ns after a word taken while running, before its acknowledge. busy falls once the
       ring has stopped, the restart word holds for 40 q16 edges, and the next transfer is taken.
   * - next_word_at_busy_low
     - With a 1 ns sclk every word is loaded as soon as busy falls after the one before, and busy must be high for
       exactly N + 5 q16 edges for a walk of N steps. The words are code 6, /4, gap 4, then code 2, /2, gap 1,
       then the longest walks (code 0, /2, gap 1 to code 63, /16, gap 0 and back), a word with nothing to walk, an
       illegal word, and six walks in which the divide ratio and the gap move before and after the ring code and
       before and after each other. A legal word loaded 20 q16 edges into the walk up is refused and leaves the
       walk alone, and the illegal word leaves busy low and the codes where they are.
   * - random_words
     - 300 words from a fixed seed (20261), each settled before the next. The reference predicts every refusal
       and the codes. About a quarter of the words taken while running are followed at once by a second word,
       which must be refused, or by a stop.

The reset test holds rst_n low with every other input unknown, then drives the inputs, releases reset with q16
held still, gives four sclk edges and loads a word with en low and one with en high. It then raises run, lets q16
run through the takeover and loads a word of one step while running, with sclk edges between the q16 edges until
busy falls. It counts the output bits that are x or z at eight moments, busy among them.

Results of ``signoff sim signoff/anaphix.toml logic --corner tt``, about 5 s:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0, every case passed
   * - reset_unknowns
     - 0
   * - Random words
     - 247 taken, 95 refused, 27 stops, 16 cancelled transfers
   * - busy after a word taken while running, 20 ns sclk, 32 ns q16
     - falls 57 sclk edges after the load edge (22 steps)
   * - busy for the longest walk, 1 ns sclk
     - high for 72 q16 edges (3100 ns), code 0, /2, gap 1 to code 63, /16, gap 0

The planted fault tests/faults/gap_before_period.patch applies every gap change first, a longer gap too. In a copy
of the project with the patch applied, ``signoff sim signoff/anaphix.toml logic --corner tt`` counted 537
failures, in the cases acknowledged, order, next_word_at_busy_low and random_words, so row logic_bench was missed. The clean-clone CI
run of commit 7dc89d7 planted it too, and its fault check passed.

Not covered
-----------

The testbench runs the RTL without delays, so it cannot show a glitch of the output mux or a metastable
synchroniser. The mux's select changes only while both inputs are equal or while the ring is stopped, and the
registers beside the ring take the codes half a q16 period after they change. No gate-level netlist has been
simulated. The OpenROAD flow (Sequencer flow) times the routed netlist but does not simulate it. The whole
circuit runs this RTL in Icarus beside the transistor blocks in the chain bench, for the first word, and in the
changes sweep outside CI, for words taken while running (design notes, Running changes cost too much for CI).
