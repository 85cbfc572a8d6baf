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
