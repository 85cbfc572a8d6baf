* latch: PMOS-input clocked regenerative latch with trim bank and SR output
* Evaluates while clk is high, and lp rises when inp > inn. Every internal node is
* held at vss while clk is low, and the NOR latch keeps dout through that phase.

.subckt latch inp inn clk trim4 trim3 trim2 trim1 trim0 cal iso dout vdd vss

* local clock inverter, so that clk sees only this gate
xclk_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* head switch, off in reset so that no current flows; hvt because a plain
* pfet_01v8 here leaks 0.9 uA per slice in reset at ff_hot, W=10 for its weaker drive
xtail head clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, gates near 0.3 V. The trim step at the latch follows the pair's overdrive,
* which falls from ff_hot to ss_cold. The lvt device at L=0.35 keeps more overdrive at
* ss_cold and narrows that spread (ff_hot over ss_cold 2.8 against 4.5 for pfet_01v8).
xinp dn inp head vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinn dp inn head vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled pairs
xcross_pn ln lp dn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_pp lp ln dp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_nn ln lp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_np lp ln vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset of all four nodes; dn and dp carry the trim bank and must start every
* evaluation from the same level whatever the last decision was
xreset_n ln clkb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xreset_p lp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xreset_dn dn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xreset_dp dp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* NOR latch: dout = nor(ln, qb), qb = nor(lp, dout)
xsr_dp1 sd ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_dp2 dout qb sd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_dn1 dout ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr_dn2 dout qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr_bp1 sb lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_bp2 qb dout sb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr_bn1 qb lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr_bn2 qb dout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim bank on the pair drains. Each unit is an NMOS capacitor with its gate on the node
* and source and drain on a trim line, in (inverted once the node passes Vth_n) while the
* line is low. Bit i puts 2^i units on dp for u_i = 1 and the same on dn for u_i = 0, with
* u = t + 16, so 31 units are always in and one code step moves one unit between the nodes.
* A PMOS unit (in while the node is below vdd - |Vth_p|) dropped out above 0.8 V at ss_cold,
* where the nodes rise to 1.6 V before the decision, but stayed in over the whole rise at
* ff_hot; the NMOS unit is in over a similar share of the rise at every corner.

* local complements of the trim lines. A line that holds units in sits low, and the
* NMOS here is wide so that a line of 16 units does not bounce with the node during the
* integration; at W=1 the step at the bit 4 carry fell to -0.8 mV at ff_hot.
xinv0_p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv0_n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv1_p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1_n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv2_p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv3_p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv3_n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv4_p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv4_n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* units on dp (raise the threshold) and dn (lower it)
xtrim0_p trimb0 dp trimb0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim0_n trim0 dn trim0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim1_p trimb1 dp trimb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
xtrim1_n trim1 dn trim1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
xtrim2_p trimb2 dp trimb2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
xtrim2_n trim2 dn trim2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
xtrim3_p trimb3 dp trimb3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8
xtrim3_n trim3 dn trim3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8
xtrim4_p trim4 dp trim4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
xtrim4_n trimb4 dn trimb4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16

* calibration cell, one whole unit on dn while cal = 1 (half a code step), through a local
* complement since the unit is in while its line is low
xcalinv_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcalinv_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcal calb dn calb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fixed unit on dn, always in, so that t = 0 puts 16 units on each node
xfixed vss dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Two units on dp, always out (lines at vdd). Out units still load a node through overlap
* and depletion, and these match the cal cell and the fixed unit on dn.
xdummy vdd dp vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2

* Base load on each node: an hvt PMOS capacitor with its gate on the node and the rest at
* vdd, inverted while the node is below vdd - |Vth_p|. That is the whole rise before the
* decision at ff_hot but only its lower part at ss_cold, so it cuts the step most where it
* is largest. A 4x1 one narrows the spread further but takes ss_cold to 0.9 mV at vin.
xpc_n vdd dn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc_p vdd dp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim lines held at 0 while the logic's rail is off
xiso0 trim0 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiso1 trim1 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiso2 trim2 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiso3 trim3 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiso4 trim4 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Kickback cancellation. The head node jumps from near the inputs to vdd as clk rises and,
* through the pair's Cgs, lifted both preamp outputs by 0.3 V at ff_hot; there the diode
* loads turned on and, at tap 0.108, the preamp pair went into triode, so the difference at
* the outputs fell to a third during the evaluation (a -10 mV offset and steps of up to
* 25 mV). These lvt PMOS capacitors, gate on the input and channel on clkb, are inverted
* while clkb is high and pull the inputs down as clkb falls. W=4 cancels more (ff_hot step
* 3.0 mV at both taps against 3.3 and 3.7 here) but, as a load on the preamp outputs
* while tracking, takes the preamp delay spread at ss_hot to 30.7 ps.
xneu_n clkb inp clkb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xneu_p clkb inn clkb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends latch
