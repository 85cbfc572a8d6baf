shaflash dout_timing: dout after the strobe, against clk_logic, on the line the floorplan gives it
.include ../circuits/comparator.sp

.param fs=200e6
.param tclk={1/fs}
.param ten=11.3n
.param tstop=95n
.param vtap={vrefn+32*(vrefp-vrefn)/64}
.param small=1m
.param large=200m
* vos, the slice's threshold off the tap, is given at each corner with --at vos=VALUE

vsupply vdd 0 {vdd}
vground vss 0 0

vclock clock_source 0 pulse(0 {vdd} {tclk/2} 50p 50p {tclk/2-50p} {tclk})
rclock clock_source clk 50
ven en_source 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren en_source en 100

* the logic's outputs as the converter leaves them after calibration, trims at zero
vlogic_low logic_low 0 0

xclock clk en vddl logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low
+ clkl clk_logic resetn iso en_analog enb_analog sel selb cal valid code5 code4 code3 code2 code1 code0 vdd vss
+ clock_driver

* loads of the clock driver, as in the reset bench but for the latch clock
cclk_logic clk_logic vss 20f
rlogic_leak vddl vss 130k
clogic_rail vddl vss 100p
cresetn resetn vss 20f
cen_analog en_analog vss 1.5p
cenb_analog enb_analog vss 1.5p

* bias from a PMOS mirror on the bench's own rail, as in the converter's harness
vbench bench_vdd 0 {vdd}
ibench bench_gate 0 20u
xmbench1 bench_gate bench_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmbench2 iref bench_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbias iref en_analog enb_analog vbp vdd vss bias
cw_vbp vbp vss 0.2p

* latch clock column, four sections as in the top
rclkl1 clkl clkl_1 5
cclkl1 clkl_1 vss 5e-14
rclkl2 clkl_1 clkl_2 5
cclkl2 clkl_2 vss 5e-14
rclkl3 clkl_2 clkl_3 5
cclkl3 clkl_3 vss 5e-14
rclkl4 clkl_3 clkl_4 5
cclkl4 clkl_4 vss 5e-14

* Every other latch loads the column with its local clock inverter only.
.subckt latch_clock_load clk vdd vss
xclk_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cclkb clkb vss 20f
.ends latch_clock_load

xload1_1 clkl_1 vdd vss latch_clock_load
xload1_2 clkl_1 vdd vss latch_clock_load
xload1_3 clkl_1 vdd vss latch_clock_load
xload1_4 clkl_1 vdd vss latch_clock_load
xload1_5 clkl_1 vdd vss latch_clock_load
xload1_6 clkl_1 vdd vss latch_clock_load
xload1_7 clkl_1 vdd vss latch_clock_load
xload1_8 clkl_1 vdd vss latch_clock_load
xload1_9 clkl_1 vdd vss latch_clock_load
xload1_10 clkl_1 vdd vss latch_clock_load
xload1_11 clkl_1 vdd vss latch_clock_load
xload1_12 clkl_1 vdd vss latch_clock_load
xload1_13 clkl_1 vdd vss latch_clock_load
xload1_14 clkl_1 vdd vss latch_clock_load
xload2_1 clkl_2 vdd vss latch_clock_load
xload2_2 clkl_2 vdd vss latch_clock_load
xload2_3 clkl_2 vdd vss latch_clock_load
xload3_1 clkl_3 vdd vss latch_clock_load
xload3_2 clkl_3 vdd vss latch_clock_load
xload3_3 clkl_3 vdd vss latch_clock_load
xload3_4 clkl_3 vdd vss latch_clock_load
xload3_5 clkl_3 vdd vss latch_clock_load
xload3_6 clkl_3 vdd vss latch_clock_load
xload3_7 clkl_3 vdd vss latch_clock_load
xload3_8 clkl_3 vdd vss latch_clock_load
xload3_9 clkl_3 vdd vss latch_clock_load
xload3_10 clkl_3 vdd vss latch_clock_load
xload3_11 clkl_3 vdd vss latch_clock_load
xload3_12 clkl_3 vdd vss latch_clock_load
xload3_13 clkl_3 vdd vss latch_clock_load
xload3_14 clkl_3 vdd vss latch_clock_load
xload3_15 clkl_3 vdd vss latch_clock_load
xload3_16 clkl_3 vdd vss latch_clock_load
xload4_1 clkl_4 vdd vss latch_clock_load
xload4_2 clkl_4 vdd vss latch_clock_load
xload4_3 clkl_4 vdd vss latch_clock_load
xload4_4 clkl_4 vdd vss latch_clock_load
xload4_5 clkl_4 vdd vss latch_clock_load
xload4_6 clkl_4 vdd vss latch_clock_load
xload4_7 clkl_4 vdd vss latch_clock_load
xload4_8 clkl_4 vdd vss latch_clock_load
xload4_9 clkl_4 vdd vss latch_clock_load
xload4_10 clkl_4 vdd vss latch_clock_load
xload4_11 clkl_4 vdd vss latch_clock_load
xload4_12 clkl_4 vdd vss latch_clock_load
xload4_13 clkl_4 vdd vss latch_clock_load

* dout line to the logic's pin: met2 at 0.89 ohm and 0.136 fF per um, pin 5 fF (long)
* or 2 fF (short). The long line runs the slice's full height of 150 um, the short one 20 um.
.subckt dout_line near far vss length=150 pin=5f
rline near far {0.89*length}
cnear near vss {0.068f*length}
cfar far vss {0.068f*length+pin}
.ends dout_line

* Four slices converting: earliest case (large input, short line, near end of the column)
* and latest case (1 mV, long line, far end), with the two other pairings. Each input
* changes sign at every falling edge, so dout toggles on every strobe.
vtap tap 0 {vtap}
vsel sel_bench 0 0
vselb selb_bench 0 {vdd}
vin_large_near vin_large_near_source 0 pulse({vtap-large} {vtap+large} {tclk} 50p 50p {tclk-50p} {2*tclk})
rin_large_near vin_large_near_source vin_large_near 50
xc_large_near vin_large_near tap sel_bench selb_bench clkl_1 vss vss vss vss vss vss vss vbp dout_large_near vdd vss comparator
xline_large_near dout_large_near pin_large_near vss dout_line length=20 pin=2f
vin_small_near vin_small_near_source 0 pulse({vtap+vos-small} {vtap+vos+small} {tclk} 50p 50p {tclk-50p} {2*tclk})
rin_small_near vin_small_near_source vin_small_near 50
xc_small_near vin_small_near tap sel_bench selb_bench clkl_1 vss vss vss vss vss vss vss vbp dout_small_near vdd vss comparator
xline_small_near dout_small_near pin_small_near vss dout_line length=20 pin=2f
vin_large_far vin_large_far_source 0 pulse({vtap-large} {vtap+large} {tclk} 50p 50p {tclk-50p} {2*tclk})
rin_large_far vin_large_far_source vin_large_far 50
xc_large_far vin_large_far tap sel_bench selb_bench clkl_4 vss vss vss vss vss vss vss vbp dout_large_far vdd vss comparator
xline_large_far dout_large_far pin_large_far vss dout_line length=150 pin=5f
vin_small_far vin_small_far_source 0 pulse({vtap+vos-small} {vtap+vos+small} {tclk} 50p 50p {tclk-50p} {2*tclk})
rin_small_far vin_small_far_source vin_small_far 50
xc_small_far vin_small_far tap sel_bench selb_bench clkl_4 vss vss vss vss vss vss vss vbp dout_small_far vdd vss comparator
xline_small_far dout_small_far pin_small_far vss dout_line length=150 pin=5f

* Threshold slices: steady inputs 0.5 mV apart from -3 to +3 mV about tap + vos. The slice's
* threshold lies a quarter of a millivolt below the lowest input that gives a 1.
vsel_th sel_th 0 0
vin_th_m6 vin_th_m6 0 {vtap+vos-3m}
xc_th_m6 vin_th_m6 tap sel_bench selb_bench clkl_2 vss vss vss vss vss vss vss vbp dout_th_m6 vdd vss comparator
cdout_th_m6 dout_th_m6 vss 10f
vin_th_m5 vin_th_m5 0 {vtap+vos-2.5m}
xc_th_m5 vin_th_m5 tap sel_bench selb_bench clkl_2 vss vss vss vss vss vss vss vbp dout_th_m5 vdd vss comparator
cdout_th_m5 dout_th_m5 vss 10f
vin_th_m4 vin_th_m4 0 {vtap+vos-2m}
xc_th_m4 vin_th_m4 tap sel_bench selb_bench clkl_2 vss vss vss vss vss vss vss vbp dout_th_m4 vdd vss comparator
cdout_th_m4 dout_th_m4 vss 10f
vin_th_m3 vin_th_m3 0 {vtap+vos-1.5m}
xc_th_m3 vin_th_m3 tap sel_bench selb_bench clkl_2 vss vss vss vss vss vss vss vbp dout_th_m3 vdd vss comparator
cdout_th_m3 dout_th_m3 vss 10f
vin_th_m2 vin_th_m2 0 {vtap+vos-1m}
xc_th_m2 vin_th_m2 tap sel_bench selb_bench clkl_2 vss vss vss vss vss vss vss vbp dout_th_m2 vdd vss comparator
cdout_th_m2 dout_th_m2 vss 10f
vin_th_m1 vin_th_m1 0 {vtap+vos-0.5m}
xc_th_m1 vin_th_m1 tap sel_bench selb_bench clkl_2 vss vss vss vss vss vss vss vbp dout_th_m1 vdd vss comparator
cdout_th_m1 dout_th_m1 vss 10f
vin_th_p0 vin_th_p0 0 {vtap+vos+0m}
xc_th_p0 vin_th_p0 tap sel_bench selb_bench clkl_2 vss vss vss vss vss vss vss vbp dout_th_p0 vdd vss comparator
cdout_th_p0 dout_th_p0 vss 10f
vin_th_p1 vin_th_p1 0 {vtap+vos+0.5m}
xc_th_p1 vin_th_p1 tap sel_bench selb_bench clkl_2 vss vss vss vss vss vss vss vbp dout_th_p1 vdd vss comparator
cdout_th_p1 dout_th_p1 vss 10f
vin_th_p2 vin_th_p2 0 {vtap+vos+1m}
xc_th_p2 vin_th_p2 tap sel_bench selb_bench clkl_2 vss vss vss vss vss vss vss vbp dout_th_p2 vdd vss comparator
cdout_th_p2 dout_th_p2 vss 10f
vin_th_p3 vin_th_p3 0 {vtap+vos+1.5m}
xc_th_p3 vin_th_p3 tap sel_bench selb_bench clkl_2 vss vss vss vss vss vss vss vbp dout_th_p3 vdd vss comparator
cdout_th_p3 dout_th_p3 vss 10f
vin_th_p4 vin_th_p4 0 {vtap+vos+2m}
xc_th_p4 vin_th_p4 tap sel_bench selb_bench clkl_2 vss vss vss vss vss vss vss vbp dout_th_p4 vdd vss comparator
cdout_th_p4 dout_th_p4 vss 10f
vin_th_p5 vin_th_p5 0 {vtap+vos+2.5m}
xc_th_p5 vin_th_p5 tap sel_bench selb_bench clkl_2 vss vss vss vss vss vss vss vbp dout_th_p5 vdd vss comparator
cdout_th_p5 dout_th_p5 vss 10f
vin_th_p6 vin_th_p6 0 {vtap+vos+3m}
xc_th_p6 vin_th_p6 tap sel_bench selb_bench clkl_2 vss vss vss vss vss vss vss vbp dout_th_p6 vdd vss comparator
cdout_th_p6 dout_th_p6 vss 10f

.tran 10p {tstop}
.save v(dout_th_m6) v(dout_th_m5) v(dout_th_m4) v(dout_th_m3) v(dout_th_m2) v(dout_th_m1) v(dout_th_p0) v(dout_th_p1) v(dout_th_p2) v(dout_th_p3) v(dout_th_p4) v(dout_th_p5) v(dout_th_p6)
.save v(clk_logic) v(clkl_1) v(clkl_4) v(resetn) v(pin_large_near) v(pin_small_near) v(pin_large_far) v(pin_small_far)

* Four strobes after the bias has settled, each timed from its own clk_logic edge.
* Source edges at 62.5, 67.5, 72.5 and 77.5 ns.
.meas tran logic0 when v(clk_logic)={vdd/2} rise=1 td=62.5n
.meas tran strobe_near0 when v(clkl_1)={vdd/2} rise=1 td=62.5n
.meas tran strobe_far0 when v(clkl_4)={vdd/2} rise=1 td=62.5n
.meas tran t_large_near0 when v(pin_large_near)={vdd/2} cross=1 td=62.5n
.meas tran t_small_near0 when v(pin_small_near)={vdd/2} cross=1 td=62.5n
.meas tran t_large_far0 when v(pin_large_far)={vdd/2} cross=1 td=62.5n
.meas tran t_small_far0 when v(pin_small_far)={vdd/2} cross=1 td=62.5n
.meas tran logic1 when v(clk_logic)={vdd/2} rise=1 td=67.5n
.meas tran strobe_near1 when v(clkl_1)={vdd/2} rise=1 td=67.5n
.meas tran strobe_far1 when v(clkl_4)={vdd/2} rise=1 td=67.5n
.meas tran t_large_near1 when v(pin_large_near)={vdd/2} cross=1 td=67.5n
.meas tran t_small_near1 when v(pin_small_near)={vdd/2} cross=1 td=67.5n
.meas tran t_large_far1 when v(pin_large_far)={vdd/2} cross=1 td=67.5n
.meas tran t_small_far1 when v(pin_small_far)={vdd/2} cross=1 td=67.5n
.meas tran logic2 when v(clk_logic)={vdd/2} rise=1 td=72.5n
.meas tran strobe_near2 when v(clkl_1)={vdd/2} rise=1 td=72.5n
.meas tran strobe_far2 when v(clkl_4)={vdd/2} rise=1 td=72.5n
.meas tran t_large_near2 when v(pin_large_near)={vdd/2} cross=1 td=72.5n
.meas tran t_small_near2 when v(pin_small_near)={vdd/2} cross=1 td=72.5n
.meas tran t_large_far2 when v(pin_large_far)={vdd/2} cross=1 td=72.5n
.meas tran t_small_far2 when v(pin_small_far)={vdd/2} cross=1 td=72.5n
.meas tran logic3 when v(clk_logic)={vdd/2} rise=1 td=77.5n
.meas tran strobe_near3 when v(clkl_1)={vdd/2} rise=1 td=77.5n
.meas tran strobe_far3 when v(clkl_4)={vdd/2} rise=1 td=77.5n
.meas tran t_large_near3 when v(pin_large_near)={vdd/2} cross=1 td=77.5n
.meas tran t_small_near3 when v(pin_small_near)={vdd/2} cross=1 td=77.5n
.meas tran t_large_far3 when v(pin_large_far)={vdd/2} cross=1 td=77.5n
.meas tran t_small_far3 when v(pin_small_far)={vdd/2} cross=1 td=77.5n

.meas tran large_near_min_ns param='1e9*min(min((t_large_near0-logic0),(t_large_near1-logic1)),min((t_large_near2-logic2),(t_large_near3-logic3)))'
.meas tran large_near_max_ns param='1e9*max(max((t_large_near0-logic0),(t_large_near1-logic1)),max((t_large_near2-logic2),(t_large_near3-logic3)))'
.meas tran small_near_min_ns param='1e9*min(min((t_small_near0-logic0),(t_small_near1-logic1)),min((t_small_near2-logic2),(t_small_near3-logic3)))'
.meas tran small_near_max_ns param='1e9*max(max((t_small_near0-logic0),(t_small_near1-logic1)),max((t_small_near2-logic2),(t_small_near3-logic3)))'
.meas tran large_far_min_ns param='1e9*min(min((t_large_far0-logic0),(t_large_far1-logic1)),min((t_large_far2-logic2),(t_large_far3-logic3)))'
.meas tran large_far_max_ns param='1e9*max(max((t_large_far0-logic0),(t_large_far1-logic1)),max((t_large_far2-logic2),(t_large_far3-logic3)))'
.meas tran small_far_min_ns param='1e9*min(min((t_small_far0-logic0),(t_small_far1-logic1)),min((t_small_far2-logic2),(t_small_far3-logic3)))'
.meas tran small_far_max_ns param='1e9*max(max((t_small_far0-logic0),(t_small_far1-logic1)),max((t_small_far2-logic2),(t_small_far3-logic3)))'
.meas tran earliest_ns param='min(min(large_near_min_ns,small_near_min_ns),min(large_far_min_ns,small_far_min_ns))'
.meas tran latest_ns param='max(max(large_near_max_ns,small_near_max_ns),max(large_far_max_ns,small_far_max_ns))'
.meas tran strobe_near_ps param='1e12*(strobe_near0-logic0)'
.meas tran strobe_far_ps param='1e12*(strobe_far0-logic0)'

* dout edges at the pin, 10 to 90%, on the latest case
.meas tran small_far_rise trig v(pin_small_far) val={0.1*vdd} rise=1 td=62.5n targ v(pin_small_far) val={0.9*vdd} rise=1 td=62.5n
.meas tran small_far_fall trig v(pin_small_far) val={0.9*vdd} fall=1 td=62.5n targ v(pin_small_far) val={0.1*vdd} fall=1 td=62.5n
.meas tran small_far_rise_ps param='1e12*small_far_rise'
.meas tran small_far_fall_ps param='1e12*small_far_fall'

* reset release after the rising clk_logic edge that the synchroniser takes it on
.meas tran release when v(resetn)={vdd/2} rise=1
.meas tran resetn_ns param='1e9*(release-logic0+floor((logic0-release)/tclk+1)*tclk)'

* threshold from the decisions of the steady slices
.meas tran decision_m6 find v(dout_th_m6) at={tstop-1n}
.meas tran decision_m5 find v(dout_th_m5) at={tstop-1n}
.meas tran decision_m4 find v(dout_th_m4) at={tstop-1n}
.meas tran decision_m3 find v(dout_th_m3) at={tstop-1n}
.meas tran decision_m2 find v(dout_th_m2) at={tstop-1n}
.meas tran decision_m1 find v(dout_th_m1) at={tstop-1n}
.meas tran decision_p0 find v(dout_th_p0) at={tstop-1n}
.meas tran decision_p1 find v(dout_th_p1) at={tstop-1n}
.meas tran decision_p2 find v(dout_th_p2) at={tstop-1n}
.meas tran decision_p3 find v(dout_th_p3) at={tstop-1n}
.meas tran decision_p4 find v(dout_th_p4) at={tstop-1n}
.meas tran decision_p5 find v(dout_th_p5) at={tstop-1n}
.meas tran decision_p6 find v(dout_th_p6) at={tstop-1n}
.meas tran threshold_mv param='1e3*vos+0.5*(6.5-(decision_m6+decision_m5+decision_m4+decision_m3+decision_m2+decision_m1+decision_p0+decision_p1+decision_p2+decision_p3+decision_p4+decision_p5+decision_p6)/vdd)'
.end
