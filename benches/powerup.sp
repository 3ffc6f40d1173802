* Anaphix output stage through power-up, enable and supply loss
.param vt=1.2 fout=350e6 gap_code=0

.param period={1/fout}
.param bit0={floor(gap_code) - 2*floor(gap_code/2)}
.param bit1={floor(gap_code/2) - 2*floor(gap_code/4)}
.param bit2={floor(gap_code/4) - 2*floor(gap_code/8)}
.param vddon=4n
* vdd rises from 0 at the fastest ramp that the datasheet allows
.param ramp=20n
.param enable={vddon + ramp + 3n}
.param firstclk={enable + 0.75*period - 0.7n}
.param vddoff={enable + 4*period}
.param stop={vddoff + 5n}
.csparam stop={stop}
* The print step follows the output period, as in the outputs deck. Against a 300th of the period, a 100th read
* the largest gate-drain voltage 2 mV lower at ss, 1.32 V, 0 C and vt 1.2 V, in 59 % fewer time points. It is no
* longer the largest step: for most of the run vdd ramps or nothing moves, and the truncation error sets the step
* wherever something switches. A 200 ps cap moved every figure by under 1 mV at tt against a 100th of the period,
* in 35 % fewer iterations (design notes, CPU budget).
.csparam step={period/100}
.csparam largest=200p
.csparam vtlevel={vt}

* vt is up from the start and vdd follows; vdd is later lost while the outputs run
vrail vt 0 {vt}
vsupply vdd 0 pwl(0 0 {vddon} 0 {vddon+ramp} {vdd} {vddoff} {vdd} {vddoff+1n} 0)

* en and the clocks come through inverters on vdd, so they fall with it
vnotenable notenable 0 pwl(0 {vdd} {enable} {vdd} {enable+50p} 0)
xenn en notenable 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenp en notenable vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vnotclock notclock 0 pulse({vdd} 0 {firstclk} 50p 50p {period/2-50p} {period})
xclkn clk notclock 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkp clk notclock vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* q2 is clk at divide-by-2
xq2n q2 notclock 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq2p q2 notclock vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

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

* every pg starts at vt with its core node at 0, the state left by leakage
.ic v(xout.pgt)={vt} v(xout.pgtb)={vt} v(xout.pgd)={vt} v(xout.pgdb)={vt}

* gminsteps=0 goes straight to source stepping, several times faster here
.option method=gear gminsteps=0
* The generator's stop latches hold either state in DC with clk low, so the operating point is told that it
* starts idle. With the idle node alone source stepping still failed at fast, vt 0.7 V and gap code 4.
.nodeset v(xnov.idle)={vdd} v(run)=0 v(xnov.et)=0 v(xnov.dgo)=0 v(xnov.e1)=0 v(xnov.e2)=0 v(xnov.e3)=0
* The gap code's hand-over latches are transparent while idle, and one mismatch sample at slow and 0 C
* failed its operating point until they were told the code too.
.nodeset v(xnov.held0)={vdd*bit0} v(xnov.held1)={vdd*bit1} v(xnov.held2)={vdd*bit2}
+ v(xnov.tsel0)={vdd*bit0} v(xnov.tsel1)={vdd*bit1} v(xnov.tsel2)={vdd*bit2}
+ v(xnov.dsel0)={vdd*bit0} v(xnov.dsel1)={vdd*bit1} v(xnov.dsel2)={vdd*bit2}
.save v(lt) v(ld) v(vt) v(phit) v(phitb) v(phid) v(phidb)
+ v(xout.pgt) v(xout.pgtb) v(xout.pgd) v(xout.pgdb) v(pgfree) v(park) v(keepoff)
+ v(xout.xdrivert.drain) v(xout.xdrivertb.drain) v(xout.xdriverd.drain) v(xout.xdriverdb.drain)
+ v(xout.xdrivert.nd) v(xout.xdrivertb.nd) v(xout.xdriverd.nd) v(xout.xdriverdb.nd)

* lt is also nutmeg's less-than operator, so the load nodes are quoted below
.control
tran $&step $&stop 0 $&largest

* both phases above 10 % of vt
let threshold = 0.1*vtlevel
let both = (v("lt") gt threshold) * (v("ld") gt threshold) * 1e12
meas tran overlap_ps integ both

* pg above the rail
let above = v(xout.pgt) - v(vt)
let next = v(xout.pgtb) - v(vt)
let above = (next gt above) * next + (next le above) * above
let next = v(xout.pgd) - v(vt)
let above = (next gt above) * next + (next le above) * above
let next = v(xout.pgdb) - v(vt)
let above = (next gt above) * next + (next le above) * above
let above = above * 1000
meas tran pg_above_vt_mv max above

* gate-source: pull-ups and clamps, pull-downs, park devices, keepers
let gs = abs(v(xout.pgt) - v(vt))
let next = abs(v(xout.pgtb) - v(vt))
let gs = (next gt gs) * next + (next le gs) * gs
let next = abs(v(xout.pgd) - v(vt))
let gs = (next gt gs) * next + (next le gs) * gs
let next = abs(v(xout.pgdb) - v(vt))
let gs = (next gt gs) * next + (next le gs) * gs
let next = abs(v(xout.xdrivert.nd))
let gs = (next gt gs) * next + (next le gs) * gs
let next = abs(v(xout.xdrivertb.nd))
let gs = (next gt gs) * next + (next le gs) * gs
let next = abs(v(xout.xdriverd.nd))
let gs = (next gt gs) * next + (next le gs) * gs
let next = abs(v(xout.xdriverdb.nd))
let gs = (next gt gs) * next + (next le gs) * gs
let next = abs(v(pgfree) - v(vt))
let gs = (next gt gs) * next + (next le gs) * gs
let next = abs(v(park))
let gs = (next gt gs) * next + (next le gs) * gs
let next = abs(v(keepoff) - v(vt))
let gs = (next gt gs) * next + (next le gs) * gs
meas tran vgs_max_v max gs

* gate-drain of the same devices
let gd = abs(v(xout.pgt) - v(xout.xdrivert.drain))
let next = abs(v(xout.pgtb) - v(xout.xdrivertb.drain))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(xout.pgd) - v(xout.xdriverd.drain))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(xout.pgdb) - v(xout.xdriverdb.drain))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(xout.xdrivert.nd) - v(xout.xdrivert.drain))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(xout.xdrivertb.nd) - v(xout.xdrivertb.drain))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(xout.xdriverd.nd) - v(xout.xdriverd.drain))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(xout.xdriverdb.nd) - v(xout.xdriverdb.drain))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(xout.pgt) - v(xout.pgtb))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(xout.pgd) - v(xout.pgdb))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(pgfree) - v(xout.pgt))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(pgfree) - v(xout.pgtb))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(pgfree) - v(xout.pgd))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(pgfree) - v(xout.pgdb))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(park) - v(phit))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(park) - v(phid))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(keepoff) - v(phitb))
let gd = (next gt gd) * next + (next le gd) * gd
let next = abs(v(keepoff) - v(phidb))
let gd = (next gt gd) * next + (next le gd) * gd
meas tran vgd_max_v max gd
.endc
.end
