* Anaphix ring oscillator
.include gates.spice

.subckt ring_oscillator en sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 trim1 trim2 trim3 ring vdd vss

* enable gate and fixed loop
* Small inverters (0.5/0.8 um) put code 0 near 1.26 GHz at typical.
xenable back en start vdd vss nand2
xlead1 start lead1 vdd vss inv wn=0.5u wp=0.8u
xlead2 lead1 lead2 vdd vss inv wn=0.5u wp=0.8u
xlead3 lead2 head vdd vss inv wn=0.5u wp=0.8u
xlag1 return0 lag1 vdd vss inv wn=0.5u wp=0.8u
xlag2 lag1 lag2 vdd vss inv wn=0.5u wp=0.8u
xlag3 lag2 back vdd vss inv wn=0.5u wp=0.8u

* output buffer
* We tap start because it rests high and falls first after en, so the first
* rising edge at ring comes half a period later. The small first stage spares
* the loop, the second drives about 3 um of flip-flop gate and the wire.
xtap start tap vdd vss inv wn=0.72u wp=1.12u
xbuffer tap ring vdd vss inv wn=1.44u wp=2.24u

* turn enables
* The pull-down is starved (0.15/1 um), so a rising code releases the old turn
* only after the wave through the new element is back, about three NAND delays
* later. An early release dents the return net. The 0.84 um pull-up re-enables
* a turn before the chopped pulse of a dropped element can return.
xlast0 sel1 last0 vdd vss ring_oscillator_turn
xlast1 sel2 last1 vdd vss ring_oscillator_turn
xlast2 sel3 last2 vdd vss ring_oscillator_turn
xlast3 sel4 last3 vdd vss ring_oscillator_turn
xlast4 sel5 last4 vdd vss ring_oscillator_turn
xlast5 sel6 last5 vdd vss ring_oscillator_turn
xlast6 sel7 last6 vdd vss ring_oscillator_turn
xlast7 sel8 last7 vdd vss ring_oscillator_turn
xlast8 sel9 last8 vdd vss ring_oscillator_turn
xlast9 sel10 last9 vdd vss ring_oscillator_turn
xlast10 sel11 last10 vdd vss ring_oscillator_turn
xlast11 sel12 last11 vdd vss ring_oscillator_turn
xlast12 sel13 last12 vdd vss ring_oscillator_turn
xlast13 sel14 last13 vdd vss ring_oscillator_turn
xlast14 sel15 last14 vdd vss ring_oscillator_turn

* delay elements
* Unit NAND2 (1.44/2.24 um), each driving two NAND inputs at any code
* element 0, the turn at code 0
xforward0 head sel1 forward1 vdd vss nand2
xturn0 head last0 turned0 vdd vss nand2
xreturn0 return1 turned0 return0 vdd vss nand2
xdummy0 turned0 return1 dummy0 vdd vss nand2

* element 1
xforward1 forward1 sel2 forward2 vdd vss nand2
xturn1 forward1 last1 turned1 vdd vss nand2
xreturn1 return2 turned1 return1 vdd vss nand2
xdummy1 turned1 return2 dummy1 vdd vss nand2

* element 2
xforward2 forward2 sel3 forward3 vdd vss nand2
xturn2 forward2 last2 turned2 vdd vss nand2
xreturn2 return3 turned2 return2 vdd vss nand2
xdummy2 turned2 return3 dummy2 vdd vss nand2

* element 3
xforward3 forward3 sel4 forward4 vdd vss nand2
xturn3 forward3 last3 turned3 vdd vss nand2
xreturn3 return4 turned3 return3 vdd vss nand2
xdummy3 turned3 return4 dummy3 vdd vss nand2

* element 4
xforward4 forward4 sel5 forward5 vdd vss nand2
xturn4 forward4 last4 turned4 vdd vss nand2
xreturn4 return5 turned4 return4 vdd vss nand2
xdummy4 turned4 return5 dummy4 vdd vss nand2

* element 5
xforward5 forward5 sel6 forward6 vdd vss nand2
xturn5 forward5 last5 turned5 vdd vss nand2
xreturn5 return6 turned5 return5 vdd vss nand2
xdummy5 turned5 return6 dummy5 vdd vss nand2

* element 6
xforward6 forward6 sel7 forward7 vdd vss nand2
xturn6 forward6 last6 turned6 vdd vss nand2
xreturn6 return7 turned6 return6 vdd vss nand2
xdummy6 turned6 return7 dummy6 vdd vss nand2

* element 7
xforward7 forward7 sel8 forward8 vdd vss nand2
xturn7 forward7 last7 turned7 vdd vss nand2
xreturn7 return8 turned7 return7 vdd vss nand2
xdummy7 turned7 return8 dummy7 vdd vss nand2

* element 8
xforward8 forward8 sel9 forward9 vdd vss nand2
xturn8 forward8 last8 turned8 vdd vss nand2
xreturn8 return9 turned8 return8 vdd vss nand2
xdummy8 turned8 return9 dummy8 vdd vss nand2

* element 9
xforward9 forward9 sel10 forward10 vdd vss nand2
xturn9 forward9 last9 turned9 vdd vss nand2
xreturn9 return10 turned9 return9 vdd vss nand2
xdummy9 turned9 return10 dummy9 vdd vss nand2

* element 10
xforward10 forward10 sel11 forward11 vdd vss nand2
xturn10 forward10 last10 turned10 vdd vss nand2
xreturn10 return11 turned10 return10 vdd vss nand2
xdummy10 turned10 return11 dummy10 vdd vss nand2

* element 11
xforward11 forward11 sel12 forward12 vdd vss nand2
xturn11 forward11 last11 turned11 vdd vss nand2
xreturn11 return12 turned11 return11 vdd vss nand2
xdummy11 turned11 return12 dummy11 vdd vss nand2

* element 12
xforward12 forward12 sel13 forward13 vdd vss nand2
xturn12 forward12 last12 turned12 vdd vss nand2
xreturn12 return13 turned12 return12 vdd vss nand2
xdummy12 turned12 return13 dummy12 vdd vss nand2

* element 13
xforward13 forward13 sel14 forward14 vdd vss nand2
xturn13 forward13 last13 turned13 vdd vss nand2
xreturn13 return14 turned13 return13 vdd vss nand2
xdummy13 turned13 return14 dummy13 vdd vss nand2

* element 14
xforward14 forward14 sel15 forward15 vdd vss nand2
xturn14 forward14 last14 turned14 vdd vss nand2
xreturn14 return15 turned14 return14 vdd vss nand2
xdummy14 turned14 return15 dummy14 vdd vss nand2

* element 15, always the end of the line
* It is drawn like the others, with its sel tied low and the return input
* from beyond it tied high, so its turn is always enabled and forward16 rests
* high.
xlast15 vss last15 vdd vss ring_oscillator_turn
xforward15 forward15 vss forward16 vdd vss nand2
xturn15 forward15 last15 turned15 vdd vss nand2
xreturn15 vdd turned15 return15 vdd vss nand2
xdummy15 turned15 vdd dummy15 vdd vss nand2

* fine trim
* A transmission gate adds a NAND input to a fixed loop node, about a quarter
* of an element per step, with the load width set per node. The trim bit on the
* other input keeps the floating load node from drawing current when off.
xtrimb1 trim1 trimb1 vdd vss inv wn=0.36u wp=0.56u
xswitch1 lead1 load1 trim1 trimb1 vdd vss tgate wn=0.72u wp=0.72u
xload1 load1 trim1 loaded1 vdd vss nand2 wn=1.0u wp=1.56u

xtrimb2 trim2 trimb2 vdd vss inv wn=0.36u wp=0.56u
xswitch2 lag1 load2 trim2 trimb2 vdd vss tgate wn=0.72u wp=0.72u
xload2 load2 trim2 loaded2 vdd vss nand2 wn=0.92u wp=1.43u

xtrimb3 trim3 trimb3 vdd vss inv wn=0.36u wp=0.56u
xswitch3 lag2 load3 trim3 trimb3 vdd vss tgate wn=0.72u wp=0.72u
xload3 load3 trim3 loaded3 vdd vss nand2 wn=0.67u wp=1.04u

.ends ring_oscillator

* turn enable inverter
.subckt ring_oscillator_turn sel last vdd vss
xmn last sel vss vss sg13_lv_nmos w=0.15u l=1u as=0.0510p ad=0.0510p ps=0.98u pd=0.98u
xmp last sel vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
.ends ring_oscillator_turn
