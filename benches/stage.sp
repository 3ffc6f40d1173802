* Anaphix output stage alone into the 1 nH, 0.6 ohm, 1 pF loads
.param vt=1.2 fout=350e6

.param period={1/fout}
.param enable=1n
.param first={enable + 3n}
* 50 % to 50 %, near the non-overlap generator's gap code 0
.param gap=300p
.param edge=100p
.param width={period/2 - gap - edge}
* The measured window is the last period below 100 MHz and the last two above, as anaphix/outputs.py takes
* it, so the run ends in the middle of a PhiT pulse, about 0.4 ns after the middle of the pt pulse to allow for
* the delay to the loads. At 350 MHz the coupled gates settle over about five periods, at 30 MHz within one.
.param periods={fout < 100e6 ? 1 : 2}
.param settle={fout < 100e6 ? 1 : 5}
.param stop={first + (settle + periods)*period + (period/2 - gap)/2 + 0.4n}
.csparam stop={stop}
.csparam step={period/300}
.csparam largest={period/100}

vsupply vdd 0 {vdd}
vrail vt 0 {vt}

* the park control's outputs, a few hundred ps apart in the order that it releases the stage on en:
* PhiT and PhiD let go, the pg park lets go, the core nodes follow, then the complement park pull-ups
vpark parksource 0 pwl(0 {vt} {enable} {vt} {enable+100p} 0)
rpark parksource park 1k
vpgfree pgfreesource 0 pwl(0 0 {enable+0.2n} 0 {enable+0.3n} {vt})
rpgfree pgfreesource pgfree 200
vrelease releasesource 0 pwl(0 0 {enable+0.6n} 0 {enable+0.7n} {vdd})
rrelease releasesource release 200
vkeepoff keepoffsource 0 pwl(0 0 {enable+1n} 0 {enable+1.1n} {vt})
rkeepoff keepoffsource keepoff 500

* pt and pd as the non-overlap generator's 4/8 um phase inverters give them
* At typical that inverter's 50 % delay grows by 567 ohm (falling) and 558 ohm (rising) times the load between
* 60 and 160 fF, and its edges into the balance stage are 85 and 91 ps from 10 to 90 %.
vpt ptsource 0 pulse(0 {vdd} {first} {edge} {edge} {width} {period})
rpt ptsource pt 550
vpd pdsource 0 pulse(0 {vdd} {first + period/2} {edge} {edge} {width} {period})
rpd pdsource pd 550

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
.save v(lt) v(ltb) v(ld) v(ldb)

* lt is also nutmeg's less-than operator, so the load nodes are quoted below
.control
tran $&step $&stop 0 $&largest
set wr_singlescale
set wr_vecnames
wrdata outputs.txt v("lt") v("ltb") v("ld") v("ldb")
.endc
.end
