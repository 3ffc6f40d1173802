* Anaphix divider, TSPC ripple /2 /4 /8 /16 with glitch-free output mux
.include gates.spice
.include divider_toggle.spice

.subckt divider clk en div0 div1 q2 q4 q8 q16 clkout vdd vss
* en drives four reset pairs and must release them within half a ring period
xenb en enb vdd vss inv wn=1u wp=2u

* ripple chain
* The first stage must toggle at 3.3 GHz at fast, the later ones run at half
* the rate of the one before and stay small. The tap inverters are small to
* keep the dynamic out nodes light.
xt2 clk enb out2 vdd vss divider_toggle wn=0.6u wp=0.9u
xi2 out2 tap2 vdd vss inv wn=0.6u wp=1.2u
xt4 tap2 enb out4 vdd vss divider_toggle wn=0.4u wp=0.6u
xi4 out4 q4 vdd vss inv wn=0.5u wp=1u
xt8 q4 enb out8 vdd vss divider_toggle wn=0.4u wp=0.6u
xi8 out8 q8 vdd vss inv wn=0.5u wp=1u
xt16 q8 enb out16 vdd vss divider_toggle wn=0.4u wp=0.6u
xi16 out16 tap16 vdd vss inv wn=0.5u wp=1u

* tap buffers
* q2 clocks the four long-gap flip-flops, q16 clocks logic of about 20 fF
xb2a tap2 q2n vdd vss inv wn=0.6u wp=1.2u
xb2b q2n q2 vdd vss inv wn=1.5u wp=3u
xb16a tap16 q16n vdd vss inv wn=0.5u wp=1u
xb16b q16n q16 vdd vss inv wn=1.5u wp=3u

* select register
* The master follows div1..0 while q16 is high and the slave only in the last
* clk period of the count, when every tap is low. The code therefore reaches
* the mux only between two tap edges, and the two latches are never open
* together. The down-counting ripple raises tap2 first, so the all-low decode
* never glitches. With en low both latches are open, so a code written then
* is used at once.
* The master has seven clk periods and stays minimum. The window and slave
* gates are sized to land the code within one clk period at 3.3 GHz.
xhold q16n en master vdd vss nand2 wn=0.5u wp=0.72u
xholdi master masterb vdd vss inv wn=0.36u wp=0.72u
xlow1 tap2 q4 low24 vdd vss nor2 wn=0.5u wp=1.5u
xlow2 q8 tap16 low816 vdd vss nor2 wn=0.5u wp=1.5u
xwin low24 low816 en windowb vdd vss nand3 wn=0.72u wp=0.5u
xopen windowb en slave vdd vss nand2 wn=0.72u wp=1.12u
xopeni slave slaveb vdd vss inv wn=0.5u wp=1u
xm0 div0 master masterb held0 held0b vdd vss latch wn=0.36u wp=0.5u
xm1 div1 master masterb held1 held1b vdd vss latch wn=0.36u wp=0.5u
xs0 held0 slave slaveb sel0 sel0b vdd vss latch
xs1 held1 slave slaveb sel1 sel1b vdd vss latch

* tap mux
* one gate load on each tap, the inverter drives the non-overlap clk input
xa2 tap2 sel1b sel0b pick2 vdd vss nand3
xa4 q4 sel1b sel0 pick4 vdd vss nand3
xa8 q8 sel1 sel0b pick8 vdd vss nand3
xa16 tap16 sel1 sel0 pick16 vdd vss nand3
xo1 pick2 pick4 pick24 vdd vss nand2 wn=0.72u wp=1.12u
xo2 pick8 pick16 pick816 vdd vss nand2 wn=0.72u wp=1.12u
xo3 pick24 pick816 muxb vdd vss nor2 wn=0.72u wp=2.24u
xo4 muxb clkout vdd vss inv wn=1u wp=2u
.ends divider
