* preamp: lvt PMOS pair, NMOS diode loads with bleed sinks
* Bias: vbp is the gate of a pfet_01v8 diode W=66 L=0.5 carrying 80 uA, so the
* tail is a 56/66 copy (67.9 uA nominal, 63 to 67 uA over the input range at tt).
* vbn is the gate of an nfet_01v8 diode W=4 L=1 carrying 20 uA, so each bleed
* is a 5.9/4 copy (29.5 uA).

.subckt preamp inp inn outp outn vbp vbn vdd vss

* tail, W for V_DSAT of about 0.15 V at 1.62 V and -40 C with the input at 0.612 V
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58

* input pair, well at vdd so that body effect raises |Vth| at low input levels;
* L=0.6 for headroom at ff_hot and low output conductance. Eight 2 um fingers with
* shared drains, so the junction areas are those of the drawn device.
xinp outn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.6 ad=2.32 as=2.32 pd=18.32 ps=18.32
xinn outp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.6 ad=2.32 as=2.32 pd=18.32 ps=18.32

* diode loads near weak inversion keep the outputs about 0.4 V at ff_hot
xloadp outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadn outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bleed sinks take about 90% of each branch; L=1 keeps the copy ratio within 3%
* over corners and output levels
xbleedp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=5.9 l=1 ad=1.711 as=1.711 pd=12.38 ps=12.38
xbleedn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=5.9 l=1 ad=1.711 as=1.711 pd=12.38 ps=12.38

.ends preamp
