* preamp: lvt PMOS pair, res_high_po loads with NMOS diodes beside them
* vbp is the gate of the bias block's pfet_01v8 diode W=66 L=0.5 at 80 uA, so the
* tail is a 38/66 copy (46 uA nominal, at most 51 uA over the range and corners).

.subckt preamp inp inn outp outn vbp vdd vss

* tail, W for at least 100 mV above V_DSAT at ss_cold with the input at 0.612 V. 46 uA
* rather than 54.5 saves 0.96 mW over 63 slices; the loads grew by the same ratio, so
* the outputs sit where they did and the gain rose a little (doc/notes/power.md).
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.5 ad=11.02 as=11.02 pd=76.58 ps=76.58

* input pair, 16 um2 a device for about 3.9 mV rms of pair offset; well at vdd.
* Eight 4 um fingers with shared drains.
xinp outn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=4.64 as=4.64 pd=34.32 ps=34.32
xinn outp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=4.64 as=4.64 pd=34.32 ps=34.32

* Loads. The resistors (about 12.2 kohm) carry nearly all of each branch and set the
* gain, so the output pole does not move with the input level; a diode load's
* conductance would follow its current. The outputs sit near 0.28 V, where the
* diodes carry under 0.1 uA; they clamp the outputs near 0.5 V when the tail
* overshoots at wake-up.
xresp outp vss vss sky130_fd_pr__res_high_po w=0.69 l=25
xresn outn vss vss sky130_fd_pr__res_high_po w=0.69 l=25
xloadp outp outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn outn outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends preamp
