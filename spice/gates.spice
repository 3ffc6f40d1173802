* Anaphix shared gates, sg13_lv, sized per instance
* Diffusions follow the kit's cells: 0.34 um drain and source, perimeter 2 (w + 0.34 um).

.subckt inv a y vdd vss wn=0.72u wp=1.12u l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends inv

* a on the output side of the stack, b at ground
.subckt nand2 a b y vdd vss wn=1.44u wp=2.24u l=0.13u
xma y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xmb y b vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xna y a mid vss sg13_lv_nmos w={wn} l={l} as={wn*0.19e-6} ad={wn*0.34e-6} ps={wn+0.38e-6} pd={2*(wn+0.34e-6)}
xnb mid b vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.19e-6} ps={2*(wn+0.34e-6)} pd={wn+0.38e-6}
.ends nand2

* a on the output side of the stack, b at the supply
.subckt nor2 a b y vdd vss wn=0.72u wp=2.24u l=0.13u
xpa y a mid vdd sg13_lv_pmos w={wp} l={l} as={wp*0.19e-6} ad={wp*0.34e-6} ps={wp+0.38e-6} pd={2*(wp+0.34e-6)}
xpb mid b vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.19e-6} ps={2*(wp+0.34e-6)} pd={wp+0.38e-6}
xna y a vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb y b vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends nor2

* transmission gate, n gate on c, p gate on cb
.subckt tgate a y c cb vdd vss wn=0.72u wp=1.12u l=0.13u
xmn a c y vss sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xmp a cb y vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends tgate

* single devices with the kit's cell diffusions
.subckt nfet d g s b w=0.5u l=0.13u
xm d g s b sg13_lv_nmos w={w} l={l} as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)}
.ends nfet

.subckt pfet d g s b w=0.5u l=0.13u
xm d g s b sg13_lv_pmos w={w} l={l} as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)}
.ends pfet

* a on the output side of the stack
.subckt nand3 a b c y vdd vss wn=0.72u wp=0.72u
xpa y a vdd vdd pfet w={wp}
xpb y b vdd vdd pfet w={wp}
xpc y c vdd vdd pfet w={wp}
xna y a m1 vss nfet w={wn}
xnb m1 b m2 vss nfet w={wn}
xnc m2 c vss vss nfet w={wn}
.ends nand3

* a on the output side of the stack
.subckt nand4 a b c d y vdd vss wn=0.72u wp=0.72u
xpa y a vdd vdd pfet w={wp}
xpb y b vdd vdd pfet w={wp}
xpc y c vdd vdd pfet w={wp}
xpd y d vdd vdd pfet w={wp}
xna y a m1 vss nfet w={wn}
xnb m1 b m2 vss nfet w={wn}
xnc m2 c m3 vss nfet w={wn}
xnd m3 d vss vss nfet w={wn}
.ends nand4

.subckt nor3 a b c y vdd vss wn=0.5u wp=1.5u
xpc m2 c vdd vdd pfet w={wp}
xpb m1 b m2 vdd pfet w={wp}
xpa y a m1 vdd pfet w={wp}
xna y a vss vss nfet w={wn}
xnb y b vss vss nfet w={wn}
xnc y c vss vss nfet w={wn}
.ends nor3

* static latch, transparent while e is high; wno and wpo size the output inverter
* The feedback devices are minimum, they only hold the level.
.subckt latch d e eb q qb vdd vss wn=0.72u wp=1u wno=0.5u wpo=1u
xpi1 a d vdd vdd pfet w={wp}
xpi2 qb eb a vdd pfet w={wp}
xni2 qb e b vss nfet w={wn}
xni1 b d vss vss nfet w={wn}
xout qb q vdd vss inv wn={wno} wp={wpo}
xpf1 c q vdd vdd pfet w=0.3u
xpf2 qb e c vdd pfet w=0.3u
xnf2 qb eb f vss nfet w=0.3u
xnf1 f q vss vss nfet w=0.3u
.ends latch
