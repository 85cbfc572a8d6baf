shaflash wake: power-down leakage, wake-up and calibration, then 20 cycles of conversion
.include harness.sp
.include ../circuits/shaflash.sp

.param ten=41.3n
.param tstop={ten+150n+20*tclk}
.csparam tstop={tstop}

* en rises at an arbitrary clock phase after a power-down long enough to read the leakage
ven en_source 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vcal_en cal_en_source 0 {vdd}

* vin: a staircase of code centres that steps at the falling edges, through 50 ohm
vvin vin_source 0 pwl(0 {vrefn+0.5*lsb}
+ {1*tclk-30p} {vrefn+0.5*lsb} {1*tclk} {vrefn+63.5*lsb} {2*tclk-30p} {vrefn+63.5*lsb} {2*tclk} {vrefn+31.5*lsb}
+ {3*tclk-30p} {vrefn+31.5*lsb} {3*tclk} {vrefn+32.5*lsb} {4*tclk-30p} {vrefn+32.5*lsb} {4*tclk} {vrefn+1.5*lsb}
+ {5*tclk-30p} {vrefn+1.5*lsb} {5*tclk} {vrefn+62.5*lsb} {6*tclk-30p} {vrefn+62.5*lsb} {6*tclk} {vrefn+15.5*lsb}
+ {7*tclk-30p} {vrefn+15.5*lsb} {7*tclk} {vrefn+47.5*lsb} {8*tclk-30p} {vrefn+47.5*lsb} {8*tclk} {vrefn+8.5*lsb}
+ {9*tclk-30p} {vrefn+8.5*lsb} {9*tclk} {vrefn+55.5*lsb} {10*tclk-30p} {vrefn+55.5*lsb} {10*tclk} {vrefn+23.5*lsb}
+ {11*tclk-30p} {vrefn+23.5*lsb} {11*tclk} {vrefn+40.5*lsb} {12*tclk-30p} {vrefn+40.5*lsb} {12*tclk} {vrefn+4.5*lsb}
+ {13*tclk-30p} {vrefn+4.5*lsb} {13*tclk} {vrefn+58.5*lsb} {14*tclk-30p} {vrefn+58.5*lsb} {14*tclk} {vrefn+27.5*lsb}
+ {15*tclk-30p} {vrefn+27.5*lsb} {15*tclk} {vrefn+36.5*lsb} {16*tclk-30p} {vrefn+36.5*lsb} {16*tclk} {vrefn+0.5*lsb}) r=0
rvin vin_source vin 50

xdut vin vrefp vrefn iref clk en cal_en code5 code4 code3 code2 code1 code0 valid vddl vdd vss shaflash

.control
set wr_singlescale
set wr_vecnames
save v(en) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin) v(xdut.clkl_1) v(iref) v(vddl)
+ i(vsupply) i(vrp) i(vrn) i(viref)
tran 100p $&tstop
wrdata wake.txt v(en) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin) v(xdut.clkl_1) v(iref) v(vddl)
+ i(vsupply) i(vrp) i(vrn) i(viref)
.endc
.end
