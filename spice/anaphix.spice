* Anaphix four-phase non-overlapping clock generator, top level
* The blocks come from their own files: a testbench includes them, or signoff supplies them.

.subckt anaphix en dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11 dsel12 dsel13 dsel14
+ dsel15 dtrim1 dtrim2 dtrim3 div0 div1 gap0 gap1 gap2 phit phitb phid phidb q16 run vdd vt vss

xcodes dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11 dsel12 dsel13 dsel14 dsel15
+ dtrim1 dtrim2 dtrim3 gap0 gap1 gap2 q16 run sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 trim1 trim2 trim3 rgap0 rgap1 rgap2 vdd vss code_register

xring run sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ trim1 trim2 trim3 ring vdd vss ring_oscillator
xdivider ring run div0 div1 q2 q4 q8 q16 clk vdd vss divider
xnonoverlap clk q2 en rgap0 rgap1 rgap2 pt pd run vdd vss nonoverlap
xpark en run release pgfree park keepoff vdd vt vss output_park
xoutput pt pd release pgfree park keepoff phit phitb phid phidb vdd vt vss output_stage

* wires between the blocks, about 20 um of metal each
xwring ring vss cparasitic c=3f
xwclk clk vss cparasitic c=3f
xwq2 q2 vss cparasitic c=3f
xwpt pt vss cparasitic c=4f
xwpd pd vss cparasitic c=4f
xwrun run vss cparasitic c=6f
xwq16 q16 vss cparasitic c=3f
.ends anaphix
