* Anaphix ring oscillator alone at codes 0 and 63, loaded by the divider's first stage

* the divider's toggle stage and the gates
.include ../spice/divider_toggle.spice

.param start=100p
.csparam start={start}
.csparam half={vdd/2}
.csparam high={vdd}

vsupply vdd 0 {vdd}
ven ensource 0 pulse(0 {vdd} {start} 50p 50p 1 2)
ren ensource en 100

* one source sets the whole code: low is code 0, high is code 63
vcode codesource 0 0
rsel1 codesource sel1 100
rsel2 codesource sel2 100
rsel3 codesource sel3 100
rsel4 codesource sel4 100
rsel5 codesource sel5 100
rsel6 codesource sel6 100
rsel7 codesource sel7 100
rsel8 codesource sel8 100
rsel9 codesource sel9 100
rsel10 codesource sel10 100
rsel11 codesource sel11 100
rsel12 codesource sel12 100
rsel13 codesource sel13 100
rsel14 codesource sel14 100
rsel15 codesource sel15 100
rtrim1 codesource trim1 100
rtrim2 codesource trim2 100
rtrim3 codesource trim3 100

xring en sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 trim1 trim2 trim3 ring vdd 0 ring_oscillator

* the divider's first stage as in its netlist: reset inverter, toggle stage and tap inverter
xenb en enb vdd 0 inv wn=1u wp=2u
xfirst ring enb out2 vdd 0 divider_toggle wn=0.6u wp=0.9u
xtap out2 tap2 vdd 0 inv wn=0.6u wp=1.2u
xwire tap2 0 cparasitic c=2f

* gminsteps=0 goes straight to source stepping, several times faster here
.option gminsteps=0

* One lap from the first to the second falling edge of ring after en. The guard values make a missed edge
* print a word, which fails the figure, instead of a lap from the other run.
.control
save v(ring)

tran 1p 3n 0 5p
let first = -1
let second = -1
meas tran first when v(ring)=$&half fall=1 td=$&start
meas tran second when v(ring)=$&half fall=2 td=$&start
* Code 63 laps about five times as long as code 0 at every corner, so its run ends seven code 0 laps after en.
let finish = 14e-9
if second > first
  let fmax_mhz = 1e-6/(second - first)
  print fmax_mhz
  let finish = start + 0.5e-9 + 7*(second - first)
else
  echo fmax_mhz = missed
end
set finish = "$&finish"

alter vcode dc = $&high
tran 1p $finish 0 5p
let first = -1
let second = -1
meas tran first when v(ring)=$&half fall=1 td=$&start
meas tran second when v(ring)=$&half fall=2 td=$&start
if second > first
  let fmin_mhz = 1e-6/(second - first)
  print fmin_mhz
else
  echo fmin_mhz = missed
end
.endc
.end
