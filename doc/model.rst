Anaphix model
=============

The model gives the output frequency, the gap and the period jitter of every ring code, divide ratio and gap code
at each corner. Its parameters come from block simulations that the frequency bench makes at that corner, in the
same command that simulates the ring at all 64 codes. The bench then compares the model with those 64 transistor
runs (row model_frequency) and estimates the jitter at 350 MHz (stretch row jitter). anaphix/model.py implements
the equations below, and anaphix/characterise.py makes the gap and noise runs.

Equations
---------

A ring code has c coarse elements and f trim steps (code = 4c + f). Each element adds two NAND stages to the
loop, that is four NAND delays to the period. Each trim step switches one more NAND-input load onto lead1, lag1 or
lag2 of the fixed loop, which no coarse step touches, so the two parts add::

   T(code) = T_fixed + c T_element + T_trim[f]            T_trim[0] = 0
   f_out   = 1 / (N T(code))                               N = 2, 4, 8 or 16

A gap at the loads (from one phase falling through 10 % of vt to the other rising through it) is the non-overlap
generator's tap delay D(g), taken between the phases' 50 % crossings at pt and pd, plus the output stage's
offset E. The long taps count q2 edges from the end of the phase, and the model takes them as two and four ring
periods::

   gap(g) = D(g) + E                                       g = 0 to 5
   gap(6) = 2 T(code) + E
   gap(7) = 4 T(code) + E

In the circuit, at /8 and /16 (the ratios at which the legality table takes them), the phase ends on a clk edge that
the divider makes later than the rising q2 edge behind it, so gaps 6 and 7 come out shorter than two and four ring
periods by the divider's delay from q2 to clk. gap(6) and gap(7), and so the tables' gap6_ps and gap7_ps columns,
leave that delay out and read long, and near the ring's top at /8 gap code 6 can be shorter than code 5 in the
circuit. The gap run (Where the parameters come from) drives q2 and clk from one source and measures codes 0 to 5
only, so it does not see the delay.

Period jitter is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent
in transient. We bias a ring stage at its switching threshold with its own load, integrate its output noise
density S_v from its edge rate up a decade, and divide by the slew of each edge. The ring has 9 stages at code 0
and two more for every element, and each stage makes one rising and one falling edge per ring period. The ring's
two output buffers (the tap on start and the buffer into the divider) count at both ends of an output period::

   sigma_v^2  = integral of S_v^2 df from f_edge to 10 f_edge       f_edge = slew / (2 pi vdd)
   sigma_t    = sigma_v / slew
   sigma_T^2  = N (9 + 2c) (sigma_t,rise^2 + sigma_t,fall^2) + sum over the buffers of (sigma_t,rise^2 + sigma_t,fall^2)

Noise slower than the edge rate builds up only in the steady state of the biased stage, whose gain a switching
stage never reaches, so we leave it out. The divider, the non-overlap generator and the drivers are not in the
estimate.

Where the parameters come from
------------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - T_fixed, T_element, T_trim[1..3]
     - Least-squares fit to the frequency bench's own runs at codes 0 to 4 and 60 to 63, which hold every trim
       step and both ends of the coarse range. The other 55 codes are predictions.
   * - D(0) to D(5)
     - One run of the non-overlap generator with the output park control, the extracted output stage and the
       1 nH, 0.6 ohm, 1 pF loads. The clock's half periods follow each code, and the code changes inside the
       phase before its gap, so each code is measured once and the two delay paths take turns.
   * - E
     - The mean of (gap at the loads less D) over the six gaps of the same run.
   * - S_v and the slews
     - One run with three .noise analyses: a unit NAND of a coarse element loaded by a NAND input of either side
       and 2 fF, and the ring's tap and buffer inverters with their loads. Driven copies of the same stages give
       the slews between 40 and 60 % of vdd.

The gap run is made at vt 0.7 V. The output stage eats less of the gap at low vt, so that is where the gap at the
loads is longest, and the legality table needs the longest gap. In an earlier state of the frequency bench that made
the gap run at vt 1.2 V, E came out 39 ps (tt), 65 ps (slow) and 19 ps (fast) more negative than in the runs
below.

Results
-------

Each corner ran once outside CI as ``signoff sim signoff/anaphix.toml frequency --corner CORNER --out
build/sim-frequency-CORNER``, with the ring, the divider and the non-overlap generator from their schematics and
the output stage extracted. The clean rerun of the fault check above made the frequency bench again at all three
corners and printed the same figures. The worst model error is over all 64 codes at all four ratios, and since the
ratio divides the model and the transistors alike, it is the worst error in the ring period.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - model_error_pct (model against transistors)
     - 0.261
     - 0.266
     - 0.245
   * - period_jitter_ps (estimate from .noise)
     - 0.262
     - 0.365
     - 0.212
   * - Setting for the jitter, nearest 350 MHz
     - code 11, /2, 342.5 MHz
     - code 2, /2, 346.4 MHz
     - code 21, /2, 354.2 MHz

The fitted parameters of the same runs:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - T_fixed, ps
     - 790.6
     - 1268.0
     - 531.7
   * - T_element, ps
     - 245.5
     - 391.4
     - 168.2
   * - T_trim[1], T_trim[2], T_trim[3], ps
     - 54.0, 110.1, 178.7
     - 85.2, 175.3, 283.6
     - 37.0, 74.9, 121.6
   * - D(0) to D(5), ps
     - 260, 306, 505, 729, 1042, 1417
     - 406, 506, 841, 1168, 1637, 2197
     - 181, 205, 331, 495, 725, 1009
   * - E at vt 0.7 V, ps
     - -83.2
     - -144.0
     - -61.4
   * - sigma_v of the ring stage, uV
     - 508
     - 520
     - 493
   * - Ring stage slew, rising and falling, V/ns
     - 15.4, 13.4
     - 9.6, 8.3
     - 22.5, 19.1

At every corner the worst error is at codes 52 and 53, where the model reads the period 0.25 % short. The last
element (always the end of the line) is about 8 ps shorter than the others at typical, and codes 60 to 63 pull
the fitted element delay down with it.

Tables and picking a code
-------------------------

``make model`` writes doc/model/tt.csv, slow.csv and fast.csv from the frequency bench's model.json of each corner
of a sign-off run (MODEL_RUNS names other runs), and then rtl/legality.svh. Each row holds a code and ratio with
its frequency in MHz, the gap of every gap code in ps and the jitter in ps rms. The committed tables come from the
frequency bench of the clean-clone CI run of commit c999739, as their first lines say, with the ring, the divider and
the output stage extracted. The chain and restart benches pick their codes from these tables. To pick a setting::

   $ python3 -m anaphix.model pick --corner tt --frequency 350e6
   ring code 13, /2: 349.06 MHz (-0.27 %) at tt

A frequency outside the corner's range fails with the range in the message.

Legality table
--------------

The sequencer refuses a word whose gap exceeds a quarter of the output period, that is half the half period.
python3 -m anaphix.legality takes, for each divide ratio and gap code, the smallest ring code from which every
slower code keeps the model's gap within that limit at all three corners, and 64 where no code does. Icarus takes
no array parameters, so MIN_CODE is one 224-bit vector, and the function min_code(divide, gap) picks an entry.
The table that the committed tables give is in the sequencer's design document (Sequencer, section Legality).

Some entries are close to the limit, so a small shift of the gaps can move an entry by one code. For gap codes 6
and 7 the model's gap is longer than the circuit's (Equations), so those entries err on the safe side. The
generator's own delay between the phases is longer than the gap at the loads by -E, 61 to 144 ps, and the other
half of the half period covers it.

Trim steps
----------

The trim bench runs codes 0 to 4 alone (about 23 s of CPU a corner) and prints the model's steps between them as
fractions of one element (row trim_step, 0.4 or less). In its runs outside CI the largest step was 0.278 (tt),
0.276 (slow) and 0.279 (fast), the smallest 0.219 to 0.221. The planted fault in tests/faults sizes the third
trim load four times too wide. Applied to a copy of the project by hand, the same bench read the largest step as
0.511, 0.506 and 0.513 and the smallest as 0.040, 0.045 and 0.042. The sign-off's own fault check (signoff run
--only faults) planted it too and saw trim_step fail at all three corners. We stopped that command during its
clean rerun of the spec check, which would have run most of the sign-off.
