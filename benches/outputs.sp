* Anaphix outputs into the 1 nH, 0.6 ohm, 1 pF loads
.param vt=1.2 fout=350e6 gap_code=0 ratio=2

.param period={1/fout}
.param bit0={floor(gap_code) - 2*floor(gap_code/2)}
.param bit1={floor(gap_code/2) - 2*floor(gap_code/4)}
.param bit2={floor(gap_code/4) - 2*floor(gap_code/8)}
* q2 runs at ratio/2 times the output frequency, as the divider gives it
.param q2period={2*period/ratio}
.param enable=1n
.param firstclk={enable + 0.5n}
* The measured window is the last period below 100 MHz and the last two above, as anaphix/outputs.py takes
* it, so the run must not end on a phase edge. A phase edge
* follows its clk edge by about 0.5 ns at typical, plus the gap where it rises, scaled from 0.7 at 1.32 V
* to 1.45 at 1.08 V. The run ends mid-phase for gap codes 0 to 3 and 6 to 7, and mid-gap for 4 and 5.
.param gapnominal={gap_code < 1 ? 250p : gap_code < 2 ? 350p : gap_code < 3 ? 500p : gap_code < 4 ? 700p : gap_code < 5 ? 1n : gap_code < 6 ? 1.4n : (gap_code - 4.5)*q2period}
.param scale={exp(-3.1*(vdd - 1.2))}
.param middle={gap_code < 4 ? scale*(0.5n + 0.65*gapnominal) + period/4 : gap_code < 6 ? scale*(0.5n + 0.65*gapnominal) : scale*0.5n + gapnominal + period/4}
.param periods={fout < 100e6 ? 1 : 2}
.param stop={firstclk + (1 + periods)*period + middle}
* q2 leads clk by the divider's ripple, three toggle stages
.param ripple={ratio > 2 ? scale*0.2n : 0}
.csparam stop={stop}
.csparam step={period/300}
* A cap of a hundredth of the period read a 2 ps larger gap and a 0.3 ps larger skew than a third of that, at slow
* and 350 MHz. Below 100 MHz the phases hold still for most of the period, and a thirtieth of it moved the gap,
* edge and skew by 0.7 ps at most and the level by under 0.01 mV at tt and 30 MHz (gap codes 0 and 7), in 1 to
* 11 % fewer iterations.
.csparam largest={fout < 100e6 ? period/30 : period/100}

vsupply vdd 0 {vdd}
vrail vt 0 {vt}

venable enablesource 0 pwl(0 0 {enable} 0 {enable+50p} {vdd})
renable enablesource en 100
vclock clocksource 0 pulse(0 {vdd} {firstclk} 50p 50p {period/2-50p} {period})
rclock clocksource clk 100
vq2 q2source 0 pulse(0 {vdd} {firstclk - ripple} 50p 50p {q2period/2-50p} {q2period})
rq2 q2source q2 100

vgap0 gap0source 0 {vdd*bit0}
rgap0 gap0source gap0 100
vgap1 gap1source 0 {vdd*bit1}
rgap1 gap1source gap1 100
vgap2 gap2source 0 {vdd*bit2}
rgap2 gap2source gap2 100

xnov clk q2 en gap0 gap1 gap2 pt pd run vdd 0 nonoverlap
xpark en run release pgfree park keepoff vdd vt 0 output_park
xout pt pd release pgfree park keepoff phit phitb phid phidb vdd vt 0 output_stage

lphit phit phitseries 1n
rphit phitseries lt 0.6
cphit lt 0 1p
lphitb phitb phitbseries 1n
rphitb phitbseries ltb 0.6
cphitb ltb 0 1p
lphid phid phidseries 1n
rphid phidseries ld 0.6
cphid ld 0 1p
lphidb phidb phidbseries 1n
rphidb phidbseries ldb 0.6
cphidb ldb 0 1p

* gminsteps=0 goes straight to source stepping, several times faster here
.option method=gear gminsteps=0
* The generator's stop latches hold either state in DC with clk low, and its gap code's hand-over latches are
* transparent while idle, so the operating point holds the generator idle at the run's gap code. As hints
* (.nodeset) they still left one mismatch sample at slow and 0 C, or gap code 3 at fast, without an operating
* point, whichever of them were given.
.ic v(xnov.idle)={vdd} v(run)=0 v(xnov.et)=0 v(xnov.dgo)=0 v(xnov.e1)=0 v(xnov.e2)=0 v(xnov.e3)=0
* The coupled gates have no DC path but the park devices to vt, and at fast and gap code 5 source stepping lost
* them, so they are held at vt, where the park state leaves them, as well.
.ic v(xout.pgt)={vt} v(xout.pgtb)={vt} v(xout.pgd)={vt} v(xout.pgdb)={vt}
.ic v(xnov.held0)={vdd*bit0} v(xnov.held1)={vdd*bit1} v(xnov.held2)={vdd*bit2}
+ v(xnov.tsel0)={vdd*bit0} v(xnov.tsel1)={vdd*bit1} v(xnov.tsel2)={vdd*bit2}
+ v(xnov.dsel0)={vdd*bit0} v(xnov.dsel1)={vdd*bit1} v(xnov.dsel2)={vdd*bit2}
.save v(lt) v(ltb) v(ld) v(ldb)

* lt is also nutmeg's less-than operator, so the load nodes are quoted below
.control
tran $&step $&stop 0 $&largest
set wr_singlescale
set wr_vecnames
wrdata outputs.txt v("lt") v("ltb") v("ld") v("ldb")
.endc
.end
