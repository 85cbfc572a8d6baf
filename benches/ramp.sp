shaflash ramp: wake-up and calibration, then a ramp rising half an LSB per sample past both ends of the range
.include harness.sp
.include ../circuits/shaflash.sp

* the ramp starts near the first calibrated code, 2 LSB below vrefn, and ends 2 LSB above vrefp
.param ten=5n
.param tramp={ten+20*tclk}
.param rampstart={vrefn-2*lsb}
.param rampstop={vrefp+2*lsb}
.param tstop={tramp+(rampstop-rampstart)/(0.5*lsb)*tclk+5*tclk}
* ngspice 45 can fault at the start of the transient when a vector was made before the first
* analysis of a deck holding the d_cosim logic, and .csparam makes one, so the transient is a
* dot card that the control block runs.
.tran 100p {tstop}

ven en_source 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vcal_en cal_en_source 0 {vdd}
vvin vin_source 0 pwl(0 {rampstart} {tramp} {rampstart} {tramp+(rampstop-rampstart)/(0.5*lsb)*tclk} {rampstop})
rvin vin_source vin 50

xdut vin vrefp vrefn iref clk en cal_en code5 code4 code3 code2 code1 code0 valid vddl vdd vss shaflash

.control
set wr_singlescale
set wr_vecnames
save v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin) v(xdut.clkl_1)
* Wake-up and calibration run with ngspice's full truncation control, since with xtrtol=7 a
* latch's decision within a few mV of threshold can come out either way; conversion then runs
* with xtrtol=7 again once valid rises.
unset xtrtol
stop when v(valid) gt 0.7
run
set xtrtol=7
delete all
resume
wrdata ramp.txt v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin) v(xdut.clkl_1)
.endc
.end
