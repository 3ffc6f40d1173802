* Anaphix output driver, AC-coupled pull-up and core-driven pull-down
.include gates.spice

.subckt driver in release cn pg out vdd vt vss
* predriver, fan-out of about 4
xpre in early vdd vss inv wn=3u wp=6u

* core node, held high while release is low; sized to swing the coupling capacitor in about 150 ps
xcore early release cn vdd vss nand2 wn=14u wp=12u

* pull-down gate
* The pull-down must take over just as the pull-up lets go. Earlier costs crowbar current, and later
* lets the rising pg kick the output about 20 mV above vt just before the phase ends.
xgate early nd vdd vss inv wn=6u wp=6u

* finals, about 70 ohm each at slow and 85 C with the resistor
xpulldown drain nd vss vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
xpullup drain pg vt vt sg13_lv_pmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u

* 15 ohm damping: the finals alone come to about 27 ohm at fast, underdamped into the 31.6 ohm load
xdamp drain out vss rppd w=22u l=1u b=0
.ends driver
