* Anaphix ring code register, beside the ring
.include gates.spice

.subckt code_register dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11 dsel12 dsel13 dsel14
+ dsel15 dtrim1 dtrim2 dtrim3 dgap0 dgap1 dgap2 q16 run sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 trim1 trim2 trim3 gap0 gap1 gap2 vdd vss

* open window
* The latches open for about three slow inverter delays after q16 falls, half a q16 period after the
* sequencer moved its codes on q16 rising, so they take a settled code and a decoder glitch never reaches the
* ring. q16 falls a divider delay after a rising ring edge, so a code reaches the ring at the same phase of
* its wave in every period. While the ring is stopped (run low) they stay open, so a word written with en low
* reaches the ring with no q16 edge.
xdelay1 q16 late1 vdd vss inv wn=0.36u wp=0.5u l=0.5u
xdelay2 late1 late2 vdd vss inv wn=0.36u wp=0.5u l=0.5u
xdelay3 late2 lateb vdd vss inv wn=0.36u wp=0.5u l=0.5u
xwindow q16 lateb window vdd vss nor2 wn=0.36u wp=1u
xidle run idle vdd vss inv wn=0.36u wp=0.5u
xopenb window idle openb vdd vss nor2 wn=0.72u wp=2u
xopen openb open vdd vss inv wn=1u wp=2u
xwire_open open vss cparasitic c=6f
xwire_openb openb vss cparasitic c=6f

* latches
* Each output drives one NAND input and one turn inverter of the ring, or a trim switch and its load.
xsel1 dsel1 open openb sel1 selb1 vdd vss latch wn=0.36u wp=0.5u
xsel2 dsel2 open openb sel2 selb2 vdd vss latch wn=0.36u wp=0.5u
xsel3 dsel3 open openb sel3 selb3 vdd vss latch wn=0.36u wp=0.5u
xsel4 dsel4 open openb sel4 selb4 vdd vss latch wn=0.36u wp=0.5u
xsel5 dsel5 open openb sel5 selb5 vdd vss latch wn=0.36u wp=0.5u
xsel6 dsel6 open openb sel6 selb6 vdd vss latch wn=0.36u wp=0.5u
xsel7 dsel7 open openb sel7 selb7 vdd vss latch wn=0.36u wp=0.5u
xsel8 dsel8 open openb sel8 selb8 vdd vss latch wn=0.36u wp=0.5u
xsel9 dsel9 open openb sel9 selb9 vdd vss latch wn=0.36u wp=0.5u
xsel10 dsel10 open openb sel10 selb10 vdd vss latch wn=0.36u wp=0.5u
xsel11 dsel11 open openb sel11 selb11 vdd vss latch wn=0.36u wp=0.5u
xsel12 dsel12 open openb sel12 selb12 vdd vss latch wn=0.36u wp=0.5u
xsel13 dsel13 open openb sel13 selb13 vdd vss latch wn=0.36u wp=0.5u
xsel14 dsel14 open openb sel14 selb14 vdd vss latch wn=0.36u wp=0.5u
xsel15 dsel15 open openb sel15 selb15 vdd vss latch wn=0.36u wp=0.5u
xtrim1 dtrim1 open openb trim1 trimb1 vdd vss latch wn=0.36u wp=0.5u
xtrim2 dtrim2 open openb trim2 trimb2 vdd vss latch wn=0.36u wp=0.5u
xtrim3 dtrim3 open openb trim3 trimb3 vdd vss latch wn=0.36u wp=0.5u

* The gap code takes the same window, so its bits never reach the non-overlap
* generator while they move. Each drives one minimum latch input there, the
* generator's hold latch.
xgap0 dgap0 open openb gap0 gapb0 vdd vss latch wn=0.36u wp=0.5u
xgap1 dgap1 open openb gap1 gapb1 vdd vss latch wn=0.36u wp=0.5u
xgap2 dgap2 open openb gap2 gapb2 vdd vss latch wn=0.36u wp=0.5u
.ends code_register
