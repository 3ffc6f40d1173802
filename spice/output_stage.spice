* Anaphix output stage, four AC-coupled drivers, drawn
.include gates.spice
.include balance.spice
.include driver.spice

.subckt output_stage pt pd release pgfree park keepoff phit phitb phid phidb vdd vt vss
xbalancet pt truet compt vdd vss balance
xbalanced pd trued compd vdd vss balance

xdrivert truet release coret pgt phit vdd vt vss driver
xdrivertb compt release coretb pgtb phitb vdd vt vss driver
xdriverd trued release cored pgd phid vdd vt vss driver
xdriverdb compd release coredb pgdb phidb vdd vt vss driver

* coupling, 1.35 pF, top plate on pg; alpha is 0.87 to 0.91 against the pull-up's gate and the clamps
xcouplet pgt coret cap_cmim w=30u l=30u
xcoupletb pgtb coretb cap_cmim w=30u l=30u
xcoupled pgd cored cap_cmim w=30u l=30u
xcoupledb pgdb coredb cap_cmim w=30u l=30u

* cross-coupled clamps
* 8 um keeps the idle pg within 0.3 V of vt while vdd collapses in 1 ns, so its pull-up stays off
xclampt pgt pgtb vt vt sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xclamptb pgtb pgt vt vt sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xclampd pgd pgdb vt vt sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xclampdb pgdb pgd vt vt sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* park devices
* 8 um pg park: pg follows vt as vt ramps, and holds as the core nodes rise with vdd
xparkt pgt pgfree vt vt sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xparktb pgtb pgfree vt vt sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xparkd pgd pgfree vt vt sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xparkdb pgdb pgfree vt vt sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 4 um pull-downs hold PhiT and PhiD against leakage only
xlowt phit park vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlowd phid park vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* complement park pull-ups, 1 pF to 90 % of vt in about 3 ns at slow and vt 0.7 V
* Fingers of 6 um: a single 24 um finger was three times slower in transient.
xkeeptb phitb keepoff vt vt sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xkeepdb phidb keepoff vt vt sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
.ends output_stage
