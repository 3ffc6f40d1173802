* Anaphix complement balancing, inverter against transmission gate
.include gates.spice

.subckt balance phase true comp vdd vss
* 4/8 um, the load that the non-overlap generator's phase drivers are sized for
xinvert phase true vdd vss inv wn=4u wp=8u

* always on, the same size as the inverter for the same delay
xpass phase comp vdd vss vdd vss tgate wn=4u wp=8u
.ends balance
