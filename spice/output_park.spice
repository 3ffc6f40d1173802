* Anaphix output stage park control, on vt
.include gates.spice

* vt-level in, vdd-level out; the vt-level inputs reach NMOS gates only
* 8 um against 1 um still flips at vt 0.7 V, slow and cold
.subckt output_park_shifter in inb out vdd vss
xloadb outb out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload out outb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpullb outb in vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpull out inb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends output_park_shifter

* y = not (a and b or c), a 24 um pull-up on a and c for the 32 um of park gates at vt 0.7 V
.subckt output_park_aoi21 a b c y vdd vss
xna y a stack vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb stack b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc y c vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc top c vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xpa y a top vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xpb y b top vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends output_park_aoi21

.subckt output_park en run release pgfree park keepoff vdd vt vss
* hold: once released, the stage stays released until the non-overlap generator has
* stopped (run low) and the last edges have settled, so a falling en never cuts a phase.
* At power-up release starts low, so a run that comes up high alone releases nothing.
xrunb run runb vdd vss inv wn=0.5u wp=1u
xrun1 run rund1 vdd vss inv wn=0.5u wp=1u l=0.3u
xrun2 rund1 rund2 vdd vss inv wn=0.5u wp=1u l=0.3u
xrun3 rund2 rundb vdd vss inv wn=0.5u wp=1u l=0.3u
xrunany runb rundb runany vdd vss nand2 wn=1u wp=1u
xholdb runany release holdb vdd vss nand2 wn=1u wp=1u
xenb en enbraw vdd vss inv wn=1u wp=2u
xenhold enbraw holdb enhold vdd vss nand2 wn=2u wp=2u

* vddlow is high while vdd is absent
xsense vdd vddlow vt vss inv wn=0.5u wp=1u
xsenseb vddlow vddok vt vss inv wn=0.5u wp=1u
xpark enhold vddok park vt vss nand2 wn=1u wp=1u
xwpark park vss cparasitic c=5f
* delay for the late pg park, long channels
xdelay1 park delay1 vt vss inv wn=0.5u wp=1u l=0.3u
xdelay2 delay1 delay2 vt vss inv wn=0.5u wp=1u l=0.3u
xdelay3 delay2 delay3 vt vss inv wn=0.5u wp=1u l=0.3u
xdelay4 delay3 parkdelayed vt vss inv wn=0.5u wp=1u l=0.3u

* pg park: let go at once on en, engage late so the core nodes are up first
* vddlow acts directly, so the park holds while the rest of this logic is still powering up
xenable enhold enb vdd vss inv wn=2u wp=4u
xfree enb parkdelayed vddlow pgfree vt vss output_park_aoi21
xwfree pgfree vss cparasitic c=5f
xhold pgfree pghold vt vss inv wn=2u wp=2u

* core nodes follow only once the pg park has let go
* sized for release 0.5 ns after en at fast and 1.1 ns at slow, vt 0.7 V
xshift pgfree pghold freed vdd vss output_park_shifter
xrelease enhold freed releaseb vdd vss nand2 wn=3u wp=3u
xreleasebuf releaseb release vdd vss inv wn=6u wp=12u
xwrelease release vss cparasitic c=10f

* complement park pull-ups let go after the core nodes, three inverters behind release
xlate1 release late1 vdd vss inv wn=0.5u wp=1u
xlate2 late1 late2 vdd vss inv wn=0.5u wp=1u
xlate3 late2 releaselate vdd vss inv wn=0.5u wp=1u
* drives 48 um of pull-up gate
xkeep park releaselate keepoff vt vss nor2 wn=2u wp=8u
xwkeep keepoff vss cparasitic c=5f
.ends output_park
