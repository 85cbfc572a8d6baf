shaflash reset: clock driver alone, two wake-ups; the logic's reset must wait for its rail
.param fs=200e6
.param tclk={1/fs}
.param ten1=11.3n
.param toff=80n
.param ten2=83.7n
.param tstop=160n

vsupply vdd 0 {vdd}
vground vss 0 0

vclock clock_source 0 pulse(0 {vdd} {tclk/2} 50p 50p {tclk/2-50p} {tclk})
rclock clock_source clk 50

* a short second power-down leaves vddl half up, as a quick re-enable would
ven en_source 0 pwl(0 0 {ten1} 0 {ten1+100p} {vdd} {toff} {vdd} {toff+100p} 0 {ten2} 0 {ten2+100p} {vdd})
ren en_source en 100

* the logic's outputs sit at their reset values, as d_cosim gives them
vlogic_low logic_low 0 0
vlogic_sel sel_l 0 {vdd}

xdut clk en vddl sel_l logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low
+ clkl clk_logic resetn iso en_analog enb_analog sel selb cal valid code5 code4 code3 code2 code1 code0 vdd vss
+ clock_driver

* loads: 63 latches and the column wire, the logic's rail, 63 slices on sel, cal and iso, the ladder's switches, pins
cclkl clkl vss 0.6p
cclk_logic clk_logic vss 20f
rlogic_leak vddl vss 130k
clogic_rail vddl vss 100p
csel sel vss 0.45p
cselb selb vss 0.45p
ccal cal vss 0.35p
ciso iso vss 0.4p
cresetn resetn vss 20f
cen_analog en_analog vss 1.5p
cenb_analog enb_analog vss 1.5p
cvalid valid vss 50f
ccode5 code5 vss 50f
ccode4 code4 vss 50f
ccode3 code3 vss 50f
ccode2 code2 vss 50f
ccode1 code1 vss 50f
ccode0 code0 vss 50f

.tran 100p {tstop}
.save v(en) v(vddl) v(resetn) v(iso) v(clkl)

* release after each wake-up: rail level, and the clock edges it took
.meas tran en_rise1 when v(en)={vdd/2} rise=1
.meas tran release1 when v(resetn)={vdd/2} rise=1
.meas tran rail_release1 find v(vddl) when v(resetn)={vdd/2} rise=1
.meas tran en_rise2 when v(en)={vdd/2} rise=2
.meas tran release2 when v(resetn)={vdd/2} rise=2
.meas tran rail_release2 find v(vddl) when v(resetn)={vdd/2} rise=2
.meas tran en_fall when v(en)={vdd/2} fall=1
.meas tran reset_fall when v(resetn)={vdd/2} fall=1
.meas tran rail_at_release_pct param='100*min(rail_release1, rail_release2)/vdd'
.meas tran release_ns param='max(release1-en_rise1, release2-en_rise2)*1e9'
.meas tran assert_ns param='(reset_fall-en_fall)*1e9'
.meas tran iso_pd_min find v(iso) at={ten1}
.meas tran iso_pd_pct param='100*iso_pd_min/vdd'
.end
