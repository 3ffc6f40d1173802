* Anaphix output stage, four AC-coupled drivers and their park logic
.include gates.spice
.include balance.spice
.include driver.spice

* vt-level in, vdd-level out; the vt-level inputs reach NMOS gates only
* 8 um against 1 um still flips at vt 0.7 V, slow and cold
.subckt output_stage_shifter in inb out vdd vss
xloadb outb out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload out outb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpullb outb in vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpull out inb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends output_stage_shifter

* y = not (a and b or c), a 24 um pull-up on a and c for the 32 um of park gates at vt 0.7 V
.subckt output_stage_aoi21 a b c y vdd vss
xna y a stack vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb stack b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc y c vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc top c vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xpa y a top vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xpb y b top vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends output_stage_aoi21

.subckt output_stage pt pd en phit phitb phid phidb vdd vt vss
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
xwpgt pgt vss cparasitic c=5f
xwpgtb pgtb vss cparasitic c=5f
xwpgd pgd vss cparasitic c=5f
xwpgdb pgdb vss cparasitic c=5f

* cross-coupled clamps
* 8 um keeps the idle pg within 0.3 V of vt while vdd collapses in 1 ns, so its pull-up stays off
xclampt pgt pgtb vt vt sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xclamptb pgtb pgt vt vt sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xclampd pgd pgdb vt vt sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xclampdb pgdb pgd vt vt sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* park control on vt, small gates since only the pg park path below is timed
* vddlow is high while vdd is absent
xsense vdd vddlow vt vss inv wn=0.5u wp=1u
xsenseb vddlow vddok vt vss inv wn=0.5u wp=1u
xpark en vddok park vt vss nand2 wn=1u wp=1u
* delay for the late pg park, long channels
xdelay1 park delay1 vt vss inv wn=0.5u wp=1u l=0.3u
xdelay2 delay1 delay2 vt vss inv wn=0.5u wp=1u l=0.3u
xdelay3 delay2 delay3 vt vss inv wn=0.5u wp=1u l=0.3u
xdelay4 delay3 parkdelayed vt vss inv wn=0.5u wp=1u l=0.3u

* pg park: let go at once on en, engage late so the core nodes are up first
* vddlow acts directly, so the park holds while the rest of this logic is still powering up
xenable en enb vdd vss inv wn=2u wp=4u
xfree enb parkdelayed vddlow pgfree vt vss output_stage_aoi21
xwfree pgfree vss cparasitic c=5f
xhold pgfree pghold vt vss inv wn=2u wp=2u

* core nodes follow only once the pg park has let go
* sized for release 0.5 ns after en at fast and 1.1 ns at slow, vt 0.7 V
xshift pgfree pghold freed vdd vss output_stage_shifter
xrelease en freed releaseb vdd vss nand2 wn=3u wp=3u
xreleasebuf releaseb release vdd vss inv wn=6u wp=12u
xwrelease release vss cparasitic c=10f

* keepers let go after the core nodes, three inverters behind release
xlate1 release late1 vdd vss inv wn=0.5u wp=1u
xlate2 late1 late2 vdd vss inv wn=0.5u wp=1u
xlate3 late2 releaselate vdd vss inv wn=0.5u wp=1u
xkeep park releaselate keepoff vt vss nor2 wn=0.5u wp=2u

* park devices
* 8 um pg park: pg follows vt as vt ramps, and holds as the core nodes rise with vdd
xparkt pgt pgfree vt vt sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xparktb pgtb pgfree vt vt sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xparkd pgd pgfree vt vt sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xparkdb pgdb pgfree vt vt sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 4 um pull-downs and 1 um keepers hold the outputs against leakage only
xlowt phit park vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlowd phid park vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xkeeptb phitb keepoff vt vt sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkeepdb phidb keepoff vt vt sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends output_stage
