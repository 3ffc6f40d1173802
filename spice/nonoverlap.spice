* Anaphix non-overlap generator, cross-coupled NANDs with reset-dominant delay paths
.include gates.spice

* the shared static latch with q held low while r is high
.subckt nonoverlap_rlatch d e eb r q vdd vss
xpi1 a d vdd vdd pfet w=0.5u
xpi2 qb eb a vdd pfet w=0.5u
xni2 qb e b vss nfet w=0.36u
xni1 b d vss vss nfet w=0.36u
xout qb r q vdd vss nor2 wn=0.36u wp=1u
xpf1 c q vdd vdd pfet w=0.3u
xpf2 qb e c vdd pfet w=0.3u
xnf2 qb eb f vss nfet w=0.3u
xnf1 f q vss vss nfet w=0.3u
.ends nonoverlap_rlatch

* delay stage, NAND of a and rn: rn low forces y high at once
* The a devices carry the delay and get the long channel, the rn devices stay
* short so that the reset is fast whatever the delay.
.subckt nonoverlap_stagen a rn y vdd vss l=0.13u
xpa y a vdd vdd pfet w=0.3u l={l}
xpr y rn vdd vdd pfet w=0.4u
xna y a m vss nfet w=0.5u l={l}
xnr m rn vss vss nfet w=0.72u
.ends nonoverlap_stagen

* delay stage, NOR of a and r: r high forces y low at once
.subckt nonoverlap_stagep a r y vdd vss l=0.13u
xpr m r vdd vdd pfet w=1.2u
xpa y a m vdd pfet w=1u l={l}
xnr y r vss vss nfet w=0.3u
xna y a vss vss nfet w=0.3u l={l}
.ends nonoverlap_stagep

* TSPC flip-flop for the long taps, q samples the inverse of d on rising q2
* While the phase is active y is pulled high and q low, so the tap blocks
* at once and counts q2 edges only from the end of the phase. Minimum devices,
* q2 runs at half the ring rate at most.
.subckt nonoverlap_flop d q2 phase phaseb q vdd vss
xp1 a d vdd vdd pfet w=0.5u
xp2 x q2 a vdd pfet w=0.5u
xn1 x d vss vss nfet w=0.36u
xp3 y q2 vdd vdd pfet w=0.5u
xpr y phaseb vdd vdd pfet w=0.5u
xn2 y x c vss nfet w=0.36u
xn3 c q2 vss vss nfet w=0.36u
xp4 q y vdd vdd pfet w=0.5u
xn4 q y e vss nfet w=0.36u
xn5 e q2 vss vss nfet w=0.36u
xnr q phase vss vss nfet w=0.36u
.ends nonoverlap_flop

* One delay path: done rises a gap after the phase ends and falls as soon as
* the phase starts. The gap code is latched while the phase is active (every
* tap blocks then) or while the generator is idle, and held on sel0..sel2.
.subckt nonoverlap_path fast phase phaseb q2 gap0 gap1 gap2 idle done sel0 sel1 sel2 vdd vss
xshut phase idle shut vdd vss nor2 wn=0.36u wp=1u
xopen shut open vdd vss inv wn=0.36u wp=0.72u
xg0 gap0 open shut sel0 sel0b vdd vss latch wn=0.36u wp=0.5u wno=0.36u wpo=0.5u
xg1 gap1 open shut sel1 sel1b vdd vss latch wn=0.36u wp=0.5u wno=0.36u wpo=0.5u
xg2 gap2 open shut sel2 sel2b vdd vss latch wn=0.36u wp=0.5u wno=0.36u wpo=0.5u

* tapped chain, about 1.4x per tap
* tap0 sets the shortest gap on its own, past the select tree. It is two plain
* inverters of the phase, which need no reset, lengthened to 0.18 um to land
* on 250 ps. The tree takes code 1 from the phase itself. The channel lengths
* of the later stages set the tap spacing, and the taps are buffered so that
* the tree does not load the chain.
xc2 fast c2 vdd vss inv wn=0.5u wp=1u l=0.18u
xc3 c2 tap0 vdd vss inv wn=0.72u wp=1.44u l=0.18u
xc4 fast phase c4 vdd vss nonoverlap_stagep
xc5 c4 phaseb c5 vdd vss nonoverlap_stagen l=0.28u
xc6 c5 phase c6 vdd vss nonoverlap_stagep l=0.28u
xc7 c6 phaseb c7 vdd vss nonoverlap_stagen l=0.43u
xc8 c7 phase c8 vdd vss nonoverlap_stagep l=0.43u
xc9 c8 phaseb c9 vdd vss nonoverlap_stagen l=0.7u
xc10 c9 phase c10 vdd vss nonoverlap_stagep l=0.7u
xt2 c4 tap2 vdd vss inv wn=0.5u wp=1u
xt3 c6 tap3 vdd vss inv wn=0.5u wp=1u
xt4 c8 tap4 vdd vss inv wn=0.5u wp=1u
xt5 c10 tap5 vdd vss inv wn=0.5u wp=1u

* long taps, the first and second rising q2 edge after the phase ends: at /8
* and /16 the phase ends on a clk edge that comes the divider's delay after
* the rising q2 edge behind it, so they fall short of one and two q2 periods
* by that delay
xf1 fast q2 phase phaseb long1 vdd vss nonoverlap_flop
xf1i long1 tap6 vdd vss inv wn=0.36u wp=0.5u
xf2 tap6 q2 phase phaseb long2 vdd vss nonoverlap_flop
xf2i long2 tap7 vdd vss inv wn=0.36u wp=0.5u

* tap select
* Code 0 selects the released level, so that done follows tap0 alone. While
* the phase is active tap0 holds done low whatever the tree passes. The pass
* gates widen toward the output, where each drives more diffusion.
xm01 vss pair01 sel0b sel0 vdd vss tgate wn=0.72u wp=1u
xm11 fast pair01 sel0 sel0b vdd vss tgate wn=0.72u wp=1u
xm23 tap2 pair23 sel0b sel0 vdd vss tgate wn=0.72u wp=1u
xm33 tap3 pair23 sel0 sel0b vdd vss tgate wn=0.72u wp=1u
xm45 tap4 pair45 sel0b sel0 vdd vss tgate wn=0.72u wp=1u
xm55 tap5 pair45 sel0 sel0b vdd vss tgate wn=0.72u wp=1u
xm67 tap6 pair67 sel0b sel0 vdd vss tgate wn=0.36u wp=0.5u
xm77 tap7 pair67 sel0 sel0b vdd vss tgate wn=0.36u wp=0.5u
xn03 pair01 quad03 sel1b sel1 vdd vss tgate wn=1u wp=1.5u
xn23 pair23 quad03 sel1 sel1b vdd vss tgate wn=1u wp=1.5u
xn47 pair45 quad47 sel1b sel1 vdd vss tgate wn=1u wp=1.5u
xn67 pair67 quad47 sel1 sel1b vdd vss tgate wn=1u wp=1.5u
xo03 quad03 picked sel2b sel2 vdd vss tgate wn=1.2u wp=1.8u
xo47 quad47 picked sel2 sel2b vdd vss tgate wn=1.2u wp=1.8u
xdone tap0 picked done vdd vss nor2 wn=0.72u wp=3u
.ends nonoverlap_path

.subckt nonoverlap clk q2 en gap0 gap1 gap2 pt pd run vdd vss
* clock phases, the pass gate matches the inverter delay
* 1 um, for one NAND input and four latches each
xckb clk clkb vdd vss inv wn=1u wp=2u
xckt clk clkt vdd vss vdd vss tgate wn=1u wp=2u

* start and stop
* run holds the ring and the divider going after en falls until the phase in
* progress has ended, so a falling en never cuts a phase. When idle every latch
* below is cleared, and at power-up idle rises with vdd because its inputs start
* low, so the generator always comes up idle.
xidle en et dgo idle vdd vss nor3 wn=0.5u wp=1.5u
xrun idle run vdd vss inv wn=2u wp=4u

* en retiming: et rises in the clk low time after the first rising clk edge,
* and falls in the first clk low time with en low
xe1 en clkb clkt idle e1 vdd vss nonoverlap_rlatch
xe2 e1 clkt clkb idle e2 vdd vss nonoverlap_rlatch
xe3gate e2 en e3b vdd vss nand2 wn=0.36u wp=0.5u
xe3in e3b e3 vdd vss inv wn=0.36u wp=0.5u
xe3 e3 clkb clkt idle et vdd vss nonoverlap_rlatch

* PhiD is allowed in a clk low time only after a clk high time with et and en
* high, so the first phase is PhiT and a falling en drops the PhiD after it
xdgogate et en dgob vdd vss nand2 wn=0.36u wp=0.5u
xdgoin dgob dgoin vdd vss inv wn=0.36u wp=0.5u
xdgo dgoin clkt clkb idle dgo vdd vss nonoverlap_rlatch

* cross-coupled core
* Each NAND feeds three inverters: the fast tap that starts the other path, the
* reset lines (about 20 fF) and the driver, so the shortest gap sees only the
* tap load. Each also takes the other NAND directly, on the input next to its
* output, so a phase that has started blocks the other within a gate delay even
* when a long gap ends as clk turns. The n stack of four is 2.5 um wide to pull
* down about as hard as a 2 um stack of three.
xnt dnand ddone clkt et tnand vdd vss nand4 wn=2.5u wp=1.5u
xnd tnand tdone clkb dgo dnand vdd vss nand4 wn=2.5u wp=1.5u
xtp tnand tphase vdd vss inv wn=1u wp=2u
xtq tnand treset vdd vss inv wn=1.5u wp=3u
xtr treset tresetb vdd vss inv wn=1.5u wp=3u
xto tnand tout vdd vss inv wn=1u wp=2u
xdp dnand dphase vdd vss inv wn=1u wp=2u
xdq dnand dreset vdd vss inv wn=1.5u wp=3u
xdr dreset dresetb vdd vss inv wn=1.5u wp=3u
xdo dnand dout vdd vss inv wn=1u wp=2u
xtpath tphase treset tresetb q2 held0 held1 held2 idle tdone tsel0 tsel1 tsel2 vdd vss nonoverlap_path
xdpath dphase dreset dresetb q2 tsel0 tsel1 tsel2 idle ddone dsel0 dsel1 dsel2 vdd vss nonoverlap_path

* gap code hand-over
* A latch that closes while its bits move can take a code that was never
* written. The code register lets the bits move only a few gate delays after
* q16 falls, which is a clk falling edge, so they settle in the clk low time.
* The hold latches here follow them while PhiD is active and close as PhiD
* ends on clk rising. PhiT's path takes the held code while PhiT is active,
* and PhiD's path takes PhiT's latched code while PhiD is active, so every
* latch copies from one that is shut, as in a master-slave pair, and both
* gaps of a period use the same code.
xhshut dphase idle hshut vdd vss nor2 wn=0.36u wp=1u
xhopen hshut hopen vdd vss inv wn=0.36u wp=0.72u
xh0 gap0 hopen hshut held0 heldb0 vdd vss latch wn=0.36u wp=0.5u wno=0.36u wpo=0.5u
xh1 gap1 hopen hshut held1 heldb1 vdd vss latch wn=0.36u wp=0.5u wno=0.36u wpo=0.5u
xh2 gap2 hopen hshut held2 heldb2 vdd vss latch wn=0.36u wp=0.5u wno=0.36u wpo=0.5u
* reset lines and done nets run along the chains
xw1 treset vss cparasitic c=3f
xw2 tresetb vss cparasitic c=3f
xw3 dreset vss cparasitic c=3f
xw4 dresetb vss cparasitic c=3f
xw5 tdone vss cparasitic c=2f
xw6 ddone vss cparasitic c=2f

* phase drivers into the balance stage (about 60 fF)
xt1 tout tbuf vdd vss inv wn=1.5u wp=3u
xt2 tbuf pt vdd vss inv wn=4u wp=8u
xd1 dout dbuf vdd vss inv wn=1.5u wp=3u
xd2 dbuf pd vdd vss inv wn=4u wp=8u
.ends nonoverlap
