shaflash offset: eight slices on their own inputs, calibrated then ramped across their taps, then woken with cal_en low and ramped again
.include harness.sp
.include offset_top.sp

* first wake calibrates; the second, with cal_en low, keeps every trim at zero
.param ten1=5n
.param tramp1={ten1+18*tclk}
.param span1=8m
.param cycles1=32
.param toff={tramp1+(cycles1+2)*tclk}
.param ten2={toff+4*tclk}
.param tramp2={ten2+18*tclk}
.param span2=30m
.param cycles2=40
.param tstop={tramp2+(cycles2+2)*tclk}
.csparam tstop={tstop}

ven en_source 0 pwl(0 0 {ten1} 0 {ten1+100p} {vdd} {toff} {vdd} {toff+100p} 0 {ten2} 0 {ten2+100p} {vdd})
vcal_en cal_en_source 0 pwl(0 {vdd} {toff+tclk} {vdd} {toff+tclk+100p} 0)

* marks the two ramps for the measurement
vwindow window 0 pwl(0 0 {tramp1} 0 {tramp1+10p} 1 {tramp1+cycles1*tclk} 1 {tramp1+cycles1*tclk+10p} 0
+ {tramp2} 0 {tramp2+10p} 1 {tramp2+cycles2*tclk} 1 {tramp2+cycles2*tclk+10p} 0)

* each input ramps across its own nominal tap, through 50 ohm
vvin1 vin1_source 0 pwl(0 {vrefn+1*lsb-span1} {tramp1} {vrefn+1*lsb-span1} {tramp1+cycles1*tclk} {vrefn+1*lsb+span1} {ten2} {vrefn+1*lsb-span2} {tramp2} {vrefn+1*lsb-span2} {tramp2+cycles2*tclk} {vrefn+1*lsb+span2})
rvin1 vin1_source vin1 50
vvin9 vin9_source 0 pwl(0 {vrefn+9*lsb-span1} {tramp1} {vrefn+9*lsb-span1} {tramp1+cycles1*tclk} {vrefn+9*lsb+span1} {ten2} {vrefn+9*lsb-span2} {tramp2} {vrefn+9*lsb-span2} {tramp2+cycles2*tclk} {vrefn+9*lsb+span2})
rvin9 vin9_source vin9 50
vvin18 vin18_source 0 pwl(0 {vrefn+18*lsb-span1} {tramp1} {vrefn+18*lsb-span1} {tramp1+cycles1*tclk} {vrefn+18*lsb+span1} {ten2} {vrefn+18*lsb-span2} {tramp2} {vrefn+18*lsb-span2} {tramp2+cycles2*tclk} {vrefn+18*lsb+span2})
rvin18 vin18_source vin18 50
vvin27 vin27_source 0 pwl(0 {vrefn+27*lsb-span1} {tramp1} {vrefn+27*lsb-span1} {tramp1+cycles1*tclk} {vrefn+27*lsb+span1} {ten2} {vrefn+27*lsb-span2} {tramp2} {vrefn+27*lsb-span2} {tramp2+cycles2*tclk} {vrefn+27*lsb+span2})
rvin27 vin27_source vin27 50
vvin36 vin36_source 0 pwl(0 {vrefn+36*lsb-span1} {tramp1} {vrefn+36*lsb-span1} {tramp1+cycles1*tclk} {vrefn+36*lsb+span1} {ten2} {vrefn+36*lsb-span2} {tramp2} {vrefn+36*lsb-span2} {tramp2+cycles2*tclk} {vrefn+36*lsb+span2})
rvin36 vin36_source vin36 50
vvin45 vin45_source 0 pwl(0 {vrefn+45*lsb-span1} {tramp1} {vrefn+45*lsb-span1} {tramp1+cycles1*tclk} {vrefn+45*lsb+span1} {ten2} {vrefn+45*lsb-span2} {tramp2} {vrefn+45*lsb-span2} {tramp2+cycles2*tclk} {vrefn+45*lsb+span2})
rvin45 vin45_source vin45 50
vvin54 vin54_source 0 pwl(0 {vrefn+54*lsb-span1} {tramp1} {vrefn+54*lsb-span1} {tramp1+cycles1*tclk} {vrefn+54*lsb+span1} {ten2} {vrefn+54*lsb-span2} {tramp2} {vrefn+54*lsb-span2} {tramp2+cycles2*tclk} {vrefn+54*lsb+span2})
rvin54 vin54_source vin54 50
vvin63 vin63_source 0 pwl(0 {vrefn+63*lsb-span1} {tramp1} {vrefn+63*lsb-span1} {tramp1+cycles1*tclk} {vrefn+63*lsb+span1} {ten2} {vrefn+63*lsb-span2} {tramp2} {vrefn+63*lsb-span2} {tramp2+cycles2*tclk} {vrefn+63*lsb+span2})
rvin63 vin63_source vin63 50

xdut vin1 vin9 vin18 vin27 vin36 vin45 vin54 vin63 vrefp vrefn iref clk en cal_en code5 code4 code3 code2 code1 code0 valid vddl vdd vss offset_top

.control
set wr_singlescale
set wr_vecnames
save v(en) v(valid) v(window) v(xdut.clkl_1) v(vin1) v(xdut.tap1) v(xdut.dout0)
+ v(vin9) v(xdut.tap9) v(xdut.dout8) v(vin18) v(xdut.tap18) v(xdut.dout17)
+ v(vin27) v(xdut.tap27) v(xdut.dout26) v(vin36) v(xdut.tap36) v(xdut.dout35)
+ v(vin45) v(xdut.tap45) v(xdut.dout44) v(vin54) v(xdut.tap54) v(xdut.dout53)
+ v(vin63) v(xdut.tap63) v(xdut.dout62) v(xdut.trim0_4) v(xdut.trim0_3) v(xdut.trim0_2)
+ v(xdut.trim0_1) v(xdut.trim0_0) v(xdut.trim8_4) v(xdut.trim8_3) v(xdut.trim8_2) v(xdut.trim8_1)
+ v(xdut.trim8_0) v(xdut.trim17_4) v(xdut.trim17_3) v(xdut.trim17_2) v(xdut.trim17_1)
+ v(xdut.trim17_0) v(xdut.trim26_4) v(xdut.trim26_3) v(xdut.trim26_2) v(xdut.trim26_1)
+ v(xdut.trim26_0) v(xdut.trim35_4) v(xdut.trim35_3) v(xdut.trim35_2) v(xdut.trim35_1)
+ v(xdut.trim35_0) v(xdut.trim44_4) v(xdut.trim44_3) v(xdut.trim44_2) v(xdut.trim44_1)
+ v(xdut.trim44_0) v(xdut.trim53_4) v(xdut.trim53_3) v(xdut.trim53_2) v(xdut.trim53_1)
+ v(xdut.trim53_0) v(xdut.trim62_4) v(xdut.trim62_3) v(xdut.trim62_2) v(xdut.trim62_1)
+ v(xdut.trim62_0)
tran 100p $&tstop
wrdata offset.txt v(en) v(valid) v(window) v(xdut.clkl_1) v(vin1) v(xdut.tap1) v(xdut.dout0)
+ v(vin9) v(xdut.tap9) v(xdut.dout8) v(vin18) v(xdut.tap18) v(xdut.dout17)
+ v(vin27) v(xdut.tap27) v(xdut.dout26) v(vin36) v(xdut.tap36) v(xdut.dout35)
+ v(vin45) v(xdut.tap45) v(xdut.dout44) v(vin54) v(xdut.tap54) v(xdut.dout53)
+ v(vin63) v(xdut.tap63) v(xdut.dout62) v(xdut.trim0_4) v(xdut.trim0_3) v(xdut.trim0_2)
+ v(xdut.trim0_1) v(xdut.trim0_0) v(xdut.trim8_4) v(xdut.trim8_3) v(xdut.trim8_2) v(xdut.trim8_1)
+ v(xdut.trim8_0) v(xdut.trim17_4) v(xdut.trim17_3) v(xdut.trim17_2) v(xdut.trim17_1)
+ v(xdut.trim17_0) v(xdut.trim26_4) v(xdut.trim26_3) v(xdut.trim26_2) v(xdut.trim26_1)
+ v(xdut.trim26_0) v(xdut.trim35_4) v(xdut.trim35_3) v(xdut.trim35_2) v(xdut.trim35_1)
+ v(xdut.trim35_0) v(xdut.trim44_4) v(xdut.trim44_3) v(xdut.trim44_2) v(xdut.trim44_1)
+ v(xdut.trim44_0) v(xdut.trim53_4) v(xdut.trim53_3) v(xdut.trim53_2) v(xdut.trim53_1)
+ v(xdut.trim53_0) v(xdut.trim62_4) v(xdut.trim62_3) v(xdut.trim62_2) v(xdut.trim62_1)
+ v(xdut.trim62_0)
.endc
.end
