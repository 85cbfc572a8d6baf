shaflash bias: start-up and power-down of the tail bias with the 63 preamps as its load
.include bias_tails.sp

* Device bypass leaves the tails' slow last drift unsolved, 0.3% low at ss_hot, which is
* most of this bench's 0.5% window, so every device is evaluated at each step here.
.option bypass=0

.param ten=20n
.param toff=420n
.param tstop={toff+30n}
.csparam tstop={tstop}
.csparam settled_from={toff-40n}
.csparam settled_to={toff-5n}
.csparam check_from={ten+40n}
.csparam check_to={ten+100n}
.csparam off_at={toff+10n}

vsupply vdd 0 {vdd}
vground vss 0 0
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}

* iref from a PMOS mirror on the bench's own rail, as in the converter's harness
vbench bench_vdd 0 {vdd}
ibench bench_gate 0 20u
xmbench1 bench_gate bench_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmbench2 iref bench_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* en and its complement as the clock driver's buffers give them, with their wire loads
ven en_source 0 pwl(0 0 {ten} 0 {ten+100p} {vdd} {toff} {vdd} {toff+100p} 0)
venb enb_source 0 pwl(0 {vdd} {ten} {vdd} {ten+100p} 0 {toff} 0 {toff+100p} {vdd})
ren en_source en 100
renb enb_source enb 100
cen en vss 1.5p
cenb enb vss 1.5p

xladder vrefp vrefn en vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25
+ tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39
+ tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53
+ tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 ladder
xbias iref en enb vbp vdd vss bias

.control
save v(vbp) @m.xpreamp1.xtail.msky130_fd_pr__pfet_01v8[id] @m.xpreamp63.xtail.msky130_fd_pr__pfet_01v8[id]
tran 100p $&tstop
let first = abs(@m.xpreamp1.xtail.msky130_fd_pr__pfet_01v8[id])
let last = abs(@m.xpreamp63.xtail.msky130_fd_pr__pfet_01v8[id])

* tail current of the bottom and top preamps from 40 ns after en on, against its settled value
meas tran first_final avg first from=$&settled_from to=$&settled_to
meas tran last_final avg last from=$&settled_from to=$&settled_to
meas tran first_high max first from=$&check_from to=$&check_to
meas tran first_low min first from=$&check_from to=$&check_to
meas tran last_high max last from=$&check_from to=$&check_to
meas tran last_low min last from=$&check_from to=$&check_to
let tail_ua = 1e6 * first_final
let settle_pct = 100 * max(max(first_high / first_final - 1, 1 - first_low / first_final), max(last_high / last_final - 1, 1 - last_low / last_final))

* off again 10 ns after en falls
meas tran first_off find first at=$&off_at
meas tran last_off find last at=$&off_at
let off_pct = 100 * max(first_off / first_final, last_off / last_final)
print tail_ua settle_pct off_pct
.endc
.end
