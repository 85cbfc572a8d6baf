* Tail bias from the iref pin, with wake-up boost and power-down clamps

* Sizes (L = 0.5 um in the mirrors)
* bias_wn  unit of the iref diode (2 units, 20 uA) and of the x4 mirror (8 units)
* bias_wp  vbp diode at 80 uA; a preamp tail of W = 38 um copies 46 uA
.param bias_wn = 1.0
.param bias_wp = 66

.subckt bias iref en enb vbp vdd vss

* iref diode
* The switches sit in the sources, each unit with its own, so the mirror keeps
* its ratio. A drain switch at the pin would need more gate drive than 1.62 V
* leaves above a 1 V diode at ss_cold. At power-down the pin floats up to the
* source's compliance and carries only leakage.
xdiode1 iref iref sd1 vss sky130_fd_pr__nfet_01v8 w={bias_wn} l=0.5
+ as={bias_wn*0.29} ad={bias_wn*0.29} ps={2*(bias_wn+0.29)} pd={2*(bias_wn+0.29)}
xdiodesw1 sd1 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdiode2 iref iref sd2 vss sky130_fd_pr__nfet_01v8 w={bias_wn} l=0.5
+ as={bias_wn*0.29} ad={bias_wn*0.29} ps={2*(bias_wn+0.29)} pd={2*(bias_wn+0.29)}
xdiodesw2 sd2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* x4 mirror
xmirror1 vbp iref sm1 vss sky130_fd_pr__nfet_01v8 w={bias_wn} l=0.5
+ as={bias_wn*0.29} ad={bias_wn*0.29} ps={2*(bias_wn+0.29)} pd={2*(bias_wn+0.29)}
xmirrorsw1 sm1 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmirror2 vbp iref sm2 vss sky130_fd_pr__nfet_01v8 w={bias_wn} l=0.5
+ as={bias_wn*0.29} ad={bias_wn*0.29} ps={2*(bias_wn+0.29)} pd={2*(bias_wn+0.29)}
xmirrorsw2 sm2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmirror3 vbp iref sm3 vss sky130_fd_pr__nfet_01v8 w={bias_wn} l=0.5
+ as={bias_wn*0.29} ad={bias_wn*0.29} ps={2*(bias_wn+0.29)} pd={2*(bias_wn+0.29)}
xmirrorsw3 sm3 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmirror4 vbp iref sm4 vss sky130_fd_pr__nfet_01v8 w={bias_wn} l=0.5
+ as={bias_wn*0.29} ad={bias_wn*0.29} ps={2*(bias_wn+0.29)} pd={2*(bias_wn+0.29)}
xmirrorsw4 sm4 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmirror5 vbp iref sm5 vss sky130_fd_pr__nfet_01v8 w={bias_wn} l=0.5
+ as={bias_wn*0.29} ad={bias_wn*0.29} ps={2*(bias_wn+0.29)} pd={2*(bias_wn+0.29)}
xmirrorsw5 sm5 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmirror6 vbp iref sm6 vss sky130_fd_pr__nfet_01v8 w={bias_wn} l=0.5
+ as={bias_wn*0.29} ad={bias_wn*0.29} ps={2*(bias_wn+0.29)} pd={2*(bias_wn+0.29)}
xmirrorsw6 sm6 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmirror7 vbp iref sm7 vss sky130_fd_pr__nfet_01v8 w={bias_wn} l=0.5
+ as={bias_wn*0.29} ad={bias_wn*0.29} ps={2*(bias_wn+0.29)} pd={2*(bias_wn+0.29)}
xmirrorsw7 sm7 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmirror8 vbp iref sm8 vss sky130_fd_pr__nfet_01v8 w={bias_wn} l=0.5
+ as={bias_wn*0.29} ad={bias_wn*0.29} ps={2*(bias_wn+0.29)} pd={2*(bias_wn+0.29)}
xmirrorsw8 sm8 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* vbp diode
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={bias_wp} l=0.5
+ as={bias_wp*0.29} ad={bias_wp*0.29} ps={2*(bias_wp+0.29)} pd={2*(bias_wp+0.29)}

* Boost
* While boost is high, a copy of the vbp diode and mirror eight times their size
* is switched onto vbp. It runs at the final current density, so vbp heads for
* its final value with a ninth of the time constant and the boost has nothing to
* undo when it lets go. The boost's drain switch is wide (about 150 ohm) because
* vbp carries some 12 pF of tail gates: at W = 2 um its resistance alone gave an
* 18 ns time constant and the tails were still 1.4% off 40 ns after en.
* The release is ordered: the drain switches open first (boost), while the boost
* devices carry equal currents, and the gates are cut from vbp and iref four gate
* delays later (done). A boost device that turns off while still tied to
* vbp leaves several mV there, which the diode alone takes tens of ns to remove.
* The gates stay tied through power-down, so at wake-up the sink's gate starts
* high with iref instead of pulling iref down by charge sharing.
* Switches on iref (about 0.9 V) are lvt, since at ss_cold neither plain
* device conducts there with 1.62 V of gate drive. The half-size dummies take
* back the channel charge that the switches leave on vbp and iref.
xpboost xb pgb vdd vdd sky130_fd_pr__pfet_01v8 w={bias_wp} l=0.5 mult=8 m=8
+ as={bias_wp*0.29} ad={bias_wp*0.29} ps={2*(bias_wp+0.29)} pd={2*(bias_wp+0.29)}
xnboost xb ngb sb vss sky130_fd_pr__nfet_01v8 w={bias_wn} l=0.5 mult=64 m=64
+ as={bias_wn*0.29} ad={bias_wn*0.29} ps={2*(bias_wn+0.29)} pd={2*(bias_wn+0.29)}
xnboostsw sb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=64 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbsw xb boost vbp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xbswdummy vbp boostb vbp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

xpgbn vbp doneb pgb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpgbp vbp done pgb vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpgboff pgb doneb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xngbn iref doneb ngb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xngbp iref done ngb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.6 pd=16.6
xngboff ngb done vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xngbdn iref done iref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xngbdp iref doneb iref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Boost pulse
* boost = en and not (en delayed by R C): 12.5 ns at tt, 13.5 to 17 ns at the
* other corners. enb clears the RC node, so a short power-down still gives a full
* pulse. done waits for the delayed en as well as for the end of the boost: taken
* from en itself, it pulsed high for a gate delay at wake-up, grounded the boost
* mirror's gates, and their charge then pulled iref down to 0.45 V at ss_cold.
* Logic pfets here and in the clamps are hvt: a plain pfet_01v8 at L = 0.15 um
* leaks about 0.2 uA per um at ff_hot.
xrdelay en rcn vss sky130_fd_pr__res_high_po w=0.35 l=75
xcdelay vss rcn vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 as=2.32 ad=2.32 ps=16.6 pd=16.6
xrcclr rcn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

xdlyp dlyb rcn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdlyn dlyb rcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdly2p dly dlyb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdly2n dly dlyb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnandp1 boostb en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnandp2 boostb dlyb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnandn1 boostb en nandx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnandn2 nandx dlyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboostp boost boostb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xboostn boost boostb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbdbp boostdb boost vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbdbn boostdb boost vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbdp boostd boostdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbdn boostd boostdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdonep1 doneb dly vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdonep2 doneb boostdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdonen1 doneb dly donex vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdonen2 donex boostdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdonep done doneb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdonen done doneb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Power-down clamps
xvbpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends bias
