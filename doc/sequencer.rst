Sequencer (not built yet)
=========================

The sequencer is a small SystemVerilog block that takes a control word from a three-wire port and applies it to
the analog blocks in safe states. It comes with the third milestone. Until then the testbenches drive the codes
from sources and load them while en is low. This page holds the rules that the design must keep, so that the
logic bench can assert each of them.

Port and word
-------------

.. list-table::
   :header-rows: 1

   * - Signal
     - Direction
     - Meaning
   * - sclk, sdi, load
     - in
     - Three-wire port that shifts in a 12-bit word: en, ring code (6), divide (2), gap (3)
   * - rst_n
     - in
     - Asynchronous reset of both clock domains
   * - q16
     - in
     - Running clock from the divider, stopped while the clock generator is idle (en low and the phase in
       progress ended)
   * - en, sel1..sel15, trim1..trim3, div0..1, gap0..2
     - out
     - Codes to the analog blocks
   * - busy, refused
     - out
     - Status: a word is in transfer; the last word was refused

Rules
-----

Reset and the first word
   rst_n clears both domains to en 0, the slowest ring code, /16 and gap 0. The running registers are released
   from reset in the port domain and have a write path while q16 is stopped, so a word loaded with en low reaches
   them without any q16 edge. en rises only after the decoded sel and trim bits have settled. The logic bench
   stops q16 while en is low and checks that the first word after reset is applied.

Word transfer
   While running, a loaded word waits in a shadow register and crosses into the q16 domain by one synchronised
   request toggle. An acknowledge toggle returns, and the shadow register holds until it arrives. A word loaded
   meanwhile is refused with the busy flag set, and a pending request is cancelled when en falls.

Order of changes
   The legality rule covers ring code, divide and gap together at every intermediate step, not only the final
   word: a gap never exceeds half the half period at the corner with the largest ratio. Gaps shorten before any
   period reduction, and lengthen only after the ring and the divider have reached their targets. The ring code
   moves one code per q16 cycle.

Ring code changes
   The decoded sel and trim bits are registered beside the ring, clocked by a ring edge at which the old and new
   paths hold equal levels, so a change never reaches the switched element while an edge is in it and a
   glitch of the decoder never reaches the ring.
