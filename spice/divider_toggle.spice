* Anaphix divider stage, TSPC toggle
.include gates.spice

* TSPC toggle stage, out falls on every other rising clk edge
* While enb is high the precharge is cut and y is pulled low, so out sits high
* statically whatever clk does, and the first rising clk edge after release
* pulls out low.
* The precharge stack is twice as wide so that y charges as fast as through a
* single device. xnr only holds y while the clock is stopped.
.subckt divider_toggle clk enb out vdd vss wn=0.5u wp=0.8u
xp1 a out vdd vdd pfet w={wp}
xp2 x clk a vdd pfet w={wp}
xn1 x out vss vss nfet w={wn}

xpr b enb vdd vdd pfet w={2*wp}
xp3 y clk b vdd pfet w={2*wp}
xn2 y x c vss nfet w={wn}
xn3 c clk vss vss nfet w={wn}
xnr y enb vss vss nfet w=0.3u

xp4 out y vdd vdd pfet w={wp}
xn4 out y d vss nfet w={wn}
xn5 d clk vss vss nfet w={wn}
.ends divider_toggle
