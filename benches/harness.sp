* Pins of the converter on the bench: supplies, references, iref, clock, enables, loads
.include ../circuits/comparator.sp
.include ../circuits/logic.sp

.param fs=200e6
.param tclk={1/fs}
.param lsb={(vrefp-vrefn)/64}

* supply and references, each with an ammeter of its own
vsupply vdd 0 {vdd}
vground vss 0 0
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}

* iref from a PMOS mirror on the bench's own rail: finite compliance, so an opened pin carries only leakage
vbench bench_vdd 0 {vdd}
ibench bench_gate 0 20u
xmbench1 bench_gate bench_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmbench2 iref_source bench_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
viref iref_source iref 0

* clock: 50 ohm source with 50 ps edges, rising at tclk/2 + k tclk
vclock clock_source 0 pulse(0 {vdd} {tclk/2} 50p 50p {tclk/2-50p} {tclk})
rclock clock_source clk 50

* en and cal_en come through pad resistances from the deck's own sources
ren en_source en 100
rcal_en cal_en_source cal_en 1k

* output pins loaded by the next stage
ccode5 code5 vss 50f
ccode4 code4 vss 50f
ccode3 code3 vss 50f
ccode2 code2 vss 50f
ccode1 code1 vss 50f
ccode0 code0 vss 50f
cvalid valid vss 50f

* logic rail: leakage of the logic's cells, and their rail capacitance
rlogic_leak vddl vss 130k
clogic_rail vddl vss 100p

* Switching power of the logic, which d_cosim does not draw: an inverter chain on vddl clocked
* by clk_logic, whose last stage charges logic_load every cycle.
* logic_load sets 7.4 mW at tt, the flow's figure from a timed gate-level simulation of the
* conversion (flow/activity_power.sh, doc/notes/power.md).
.param logic_load=11.8p
xstandin1 xdut.clk_logic standin1 vddl vss standin_inv wn=0.42 wp=0.84
xstandin2 standin1 standin2 vddl vss standin_inv wn=2 wp=4
xstandin3 standin2 standin3 vddl vss standin_inv wn=9 wp=18
xstandin4 standin3 standin4 vddl vss standin_inv wn=40 wp=80
cstandin standin4 vss {logic_load}

.subckt standin_inv a y supply vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a supply supply sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends standin_inv
