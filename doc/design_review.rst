Design review
=============

The plan went through a design review before any design work. Its findings (R1 to R13) come from concrete
cases worked through the plan: headroom, range and start-up at the worst corner, the logic's sequences and the CPU
time of the longest run. A second reading of the plan against the specification added the cases S1 to S4, and a
review of the first transistor-level cut added R14 to R18, and a review of the drawn output stage, the model and
the sequencer added R19 to R23. The table keeps each finding, how the design answers it and what covers it. A run named here is part of
``signoff run signoff/anaphix.toml`` unless it says otherwise, and a case left for a later milestone stands on the
list of open items (``signoff/pending``) until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ring built from the first unit delay misses 700 MHz at slow (645 to 675 MHz), and one coarse element
       is a 21 to 27 % step near 350 MHz.
     - serious
     - Code 0 aims at 1150 MHz at typical. Coarse thermometer elements carry a 2-bit fine trim of switched NAND
       loads, so every code step is about 6 % and at most 12 %. The step figure includes the pairs that straddle
       350 and 30 MHz.
     - ``frequency`` at every corner (rows ring_top_slow, frequency_top, frequency_step,
       frequency_monotonic); code 0 and the largest step at ss, 1.08 V, 0 C, run once outside CI
       (design notes).
   * - R2
     - The rows that the specification judges on the extracted layout (high level, edge, skew) were only
       judged on the schematic.
     - serious
     - The drawn output stage gets its layout key in the configuration, so the outputs bench simulates the
       extracted netlist, and a configuration of its own adds DRC, LVS and the skew row.
     - Second milestone (pending: the drawn output stage).
   * - R3
     - With en low the coupled pg nodes drift to vt. The first edge after en then lifts pg to vt plus
       alpha vdd (2.35 V) and overstresses the driver and clamp oxides.
     - serious
     - A park state while en is low or vdd is absent: capacitor core nodes at vdd, every pg tied to vt,
       PhiT and PhiD pulled low, PhiTB and PhiDB held at vt, released complements first.
     - ``powerup`` with every pg preset to vt (rows powerup_gate_source and powerup_gate_drain, 1.45 V or
       less, every corner, vt 0.7 and 1.2 V, 0 and 85 C).
   * - R4
     - vt present without vdd turns every pull-up on, so PhiT and PhiD overlap at vt.
     - serious
     - The park signal lives on vt and is asserted when vdd is absent (an inverter on vt reads vdd).
     - ``powerup``, vt present with vdd held at 0, then vdd removed while running (row powerup_overlap,
       0 ps); ``chain``, vt ramped first with vdd at 0 (row startup_overlap, every corner).
   * - R5
     - The cross-coupled generator holds its gap only while the gap is under about half the half period. At
       350 MHz gap code 4 splits PhiD and code 5 removes PhiT.
     - serious
     - Reset-dominant delay paths, en retimed to clk inside the generator, and a legality table in the
       sequencer that refuses a gap above half the half period.
     - ``outputs`` at 350 MHz over gap codes 0 to 5 at every corner (rows gap_codes_overlap and
       gap_codes_pulses); the chain's start-up rows; ``logic`` (row logic_bench), cases legality_table and
       refused_running and the refusals of random_words.
   * - R6
     - Code changes while running cut runt pulses, and divide and gap fields crossing bit by bit give illegal
       pairs in transit.
     - serious
     - Gap select retimed to change only while old and new taps agree, a glitch-free divider mux, one
       synchronised request toggle for the whole word, and an order of application that keeps every
       intermediate pair legal.
     - ``logic`` (row logic_bench): legality, one field and one step per q16 edge and the order at every q16
       edge in the cases acknowledged, order and random_words, and the whole-word transfer in
       word_before_acknowledge. The changes sweep (``make changes``, sweeps/changes.toml, outside CI) runs the
       whole circuit with the sequencer in Icarus through a coarse step 31 to 32 and back with a divide and a
       gap change, at two offsets to q16 and every corner, printing runts, overlap, codes and frequency.
   * - R7
     - A word written while the ring is stopped waits for q16, which is stopped too, so the outputs start at
       stale codes.
     - serious
     - A word loaded while en is low goes straight to the running registers.
     - ``chain``: the sequencer in Icarus takes its first word with en low, the codes reach the ring with no
       q16 edge, and the first cycles after en are judged (rows function, startup_settle); ``logic`` (row
       logic_bench), case reset_first_word and every direct write of the other cases.
   * - R8
     - The sequencer has no reset, so every flop starts unknown.
     - serious
     - rst_n clears both clock domains and is released synchronously in each.
     - ``logic``, the Icarus reset test with every other input unknown and q16 held still (row logic_reset),
       and the reset values in case reset_first_word (row logic_bench).
   * - R9
     - The CPU budget was too small for the chain.
     - serious
     - The chain takes its code from the model's table, loads it while en is low and stops five output cycles after
       en. The rates were measured and the budget redone.
     - CPU figures in the design notes; every run inside the CI time.
   * - R10
     - At 30 ohm the fast corner rings with 18 % overshoot and the NMOS sees 1.53 V.
     - minor
     - Final stages sized for 37 ohm or more at fast.
     - ``outputs`` at fast, vt 1.2 V (high_level); ``powerup`` device voltages at fast.
   * - R11
     - The first final stages gave 220 to 230 ps edges at slow and hot.
     - minor
     - Finals sized for about 70 ohm at slow and 85 C, capacitor scaled to keep alpha at 0.85 or more.
     - Row edge at slow, 0 and 85 C.
   * - R12
     - The divider's first stage must toggle at twice the ring's top.
     - minor
     - First stage sized for 3.3 GHz at fast.
     - ``frequency`` checks q2 at code 0 at every corner (row divider_top).
   * - R13
     - The output frequency plan was arithmetic on the ring alone.
     - minor
     - The chain counts every divider tap's ratio in every run.
     - ``chain`` errors at every corner (rows function_typical, function).
   * - S1
     - A ring code that changes while the ring runs can reach the switched element while an edge is in it,
       and the binary-to-thermometer decoder can glitch as 0111 becomes 1000, so a runt or an extra edge
       reaches the outputs.
     - serious
     - The decoded sel and trim bits are registered beside the ring (spice/code_register.spice) in latches
       that open for a few gate delays after q16 falls, half a q16 period after the sequencer moved them, so
       the ring takes a settled code at the same phase of its wave every time. They stay open while the ring
       is stopped.
     - The changes sweep (``make changes``, outside CI) steps the running ring from code 31 to 32 and back
       through the sequencer and the register at every corner. Every CI run of ``chain`` and ``restart``
       contains the register.
   * - S2
     - The gap is applied before a slower ring code is reached, so at /2 a gap of 1.4 ns meets a half period of
       0.87 ns and phases vanish for about 80 output cycles.
     - serious
     - The legality rule covers ring code, divide and gap together at every step: gaps shorten before any
       period reduction and lengthen only after ring and divider reach their targets.
     - ``logic`` (row logic_bench): the monitor at every q16 edge in every case, and cases order and
       acknowledged. The planted fault gap_before_period, a longer gap applied first, fails that row.
   * - S3
     - The word transfer has no acknowledge. A second word can overwrite the shadow register while q16 copies
       it, and two toggles within one q16 period cancel.
     - serious
     - An acknowledge toggle returns, the shadow register holds until it arrives, a word loaded meanwhile is
       refused with a status flag, and a pending request is cancelled when en falls.
     - ``logic`` (row logic_bench), cases acknowledged, word_before_acknowledge, stop_restart and
       cancel_on_en_falling, and the second words of random_words.
   * - S4
     - After reset the q16-domain registers stay in reset while q16 is stopped, so the first word loaded with
       en low is lost and the ring starts at the slowest code.
     - serious
     - Direct registers in the port domain take a word loaded while q16 is stopped and drive the outputs until
       the q16 domain has copied them after the start. en rises one sclk edge after the decoded codes.
     - ``logic`` (row logic_bench), case reset_first_word: q16 stopped from reset to en, the first word at the
       outputs with no q16 edge, en one sclk edge later.
   * - R14
     - A clean-clone CI run of the first cut took 376 CPU-minutes on 8 cores, so a 2-core machine would need
       about 190 minutes against CI's 120. The frequency bench at slow was one serial command of 41 minutes.
     - serious
     - The ring's period is taken over one lap from en, with a step cap that follows the gate delay, on
       worker processes. Operating points skip gmin stepping. The chain and restart benches cap their step at
       20 ps, and the chain takes the smallest legal divide ratio, a short code search and five cycles. The
       outputs bench judges one period below 100 MHz, and the planted fault reruns three runs. The drawn stage is
       simulated with its fingers merged per device.
     - The clean-clone ``time bash .ci/run``, scaled by the reference deck's time on the same machine, with the
       table per bench (design notes, CPU budget).
   * - R15
     - In the park state only 1 um keepers pull PhiTB and PhiDB up, so after vdd rises or en falls all four
       outputs sit low for tens of ns and every switch that a complement drives is on in both phases.
     - serious
     - Complement park pull-ups of 24 um on vt (four 6 um fingers), driven by the park control.
     - Rows park_after_vdd (``chain``, every corner, vt 0.7 and 1.2 V) and park_after_en (``restart``), 5 ns or
       less.
   * - R16
     - No bench lowered en while running. A run of the first cut showed a PhiD starting as en fell: the
       stage's release cut its pull-up while the complement's pull-down followed pd, so PhiDB fell with no PhiD.
     - serious
     - A synchronous stop. The non-overlap generator's run signal keeps the ring and the divider going after en
       falls until the phase in progress has ended, and no new phase starts. The park control holds the stage
       released until run has fallen and the last edges have settled.
     - ``restart`` at 350 MHz, every corner, en falling at four moments of a period and rising 20 ns later
       (rows restart_overlap, restart_runts, park_after_en, restart_starts).
   * - R17
     - Gap code 7, and the long taps at 30 MHz, were never simulated.
     - minor
     - None needed. The outputs bench gained a divide ratio, so q2 runs at the rate that the divider gives.
     - ``outputs`` at 30 MHz, /16, gap codes 6 and 7, every corner (rows long_gap_overlap, long_gap_pulses).
   * - R18
     - At slow, 60 MHz, gap code 6, the first PhiT after en lasts about 9 ns against 4 ns for the rest.
     - minor
     - None. The first PhiT is not preceded by a PhiD, so it starts at its clk edge rather than a gap later and
       lasts the whole clk high time. This follows from retiming en to clk inside the generator.
     - Explained in the design notes, with the figures of a chain run.
   * - R19
     - The non-overlap generator's delay paths latch the gap code at each phase's end, while the sequencer
       moves its three bits at a q16 edge and they may arrive up to 4 ns later. At slow, 150 MHz and /2 a step
       from 3 to 4, with gap2 rising 300 ps before the other two bits fell, lost a PhiT or PhiD pulse at a quarter
       of the moments tried.
     - serious
     - The gap bits pass through latches of the code register, in the same window as the ring code, so they
       move only a few gate delays after q16 falls, half a q16 period after the sequencer moved them. In the
       generator a hold latch follows them while PhiD is active, PhiT's path copies the hold latch while PhiT is
       active and PhiD's path copies PhiT's, so no latch closes on moving bits and both gaps of a period use one
       code.
     - ``gapstep`` at every corner (rows gap_step_pulses and gap_step_overlap): the divider, the code register,
       the generator and the output stage at 150 MHz and /4, the gap code stepped 3 to 4 to 3 to 4 with its bits
       moving 0.2 to 3.9 ns after q16 rises, judged on pulses per phase in every clk period and overlap. The
       changes sweep with the routed sequencer's output delays (``make changes``, outside CI, design notes).
   * - R20
     - With a 1 ns vdd ramp the core nodes rise with vdd and lift pg, so the output devices see 1.66 to 1.86 V
       from gate to drain. The 10 ns ramp of the power-up rows leaves 20 mV of margin at ss, 1.32 V and 0 C,
       which no row ran.
     - serious
     - The datasheet states the fastest vdd ramp, 20 ns from 0 V to the supply, and every bench that ramps vdd
       (power-up, chain) does so at that rate. The restart bench starts from an operating point, parked.
     - Rows powerup_overlap, powerup_gate_source and powerup_gate_drain at slow and fast, and their
       high_supply twins at ss and 1.32 V, at vt 0.7 and 1.2 V, 0 and 85 C (``powerup``), with the 20 ns ramp.
       The runs at 10, 20 and 40 ns are in the design notes.
   * - R21
     - The design notes' mismatch table predated the direct coupling of the phase NANDs and disagreed with the
       README and the datasheet.
     - minor
     - The table is generated with the datasheet from the sign-off run that it names (``make datasheet``).
     - doc/datasheet/mismatch.rst, included in the design notes.
   * - R22
     - The power row was measured at 342 MHz, the code nearest 350 MHz in the model's table.
     - minor
     - The chain takes the slowest code at or above the row's frequency.
     - ``chain`` (rows power, function); tests/test_chain.py.
   * - R23
     - busy fell at the acknowledge, while the q16 domain still walked the ring code and moved divide and gap,
       so a host could load its next word mid-walk.
     - minor
     - The q16 domain acknowledges a word two q16 edges after its last step, so busy stays high until every
       block runs at the word's codes. The datasheet and the sequencer's document say so.
     - ``logic`` (row logic_bench), case next_word_at_busy_low: each word loaded as busy falls, the previous
       word's codes checked at that moment, busy high for exactly N + 5 q16 edges; tests/test_cosim.py.
