shaflash sine: wake-up and calibration, then 128 samples of a coherent -1 dBFS tone of 61 cycles
.include harness.sp
.include ../circuits/shaflash.sp

.param ten=5n
.param fin={61/128*fs}
.param amplitude={0.5*(vrefp-vrefn)*pwr(10,-1/20)}
.param tstop={ten+120n+130*tclk}
.tran 100p {tstop}

ven en_source 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vcal_en cal_en_source 0 {vdd}
vvin vin_source 0 sin({0.5*(vrefp+vrefn)} {amplitude} {fin})
rvin vin_source vin 50

xdut vin vrefp vrefn iref clk en cal_en code5 code4 code3 code2 code1 code0 valid vddl vdd vss shaflash

.control
set wr_singlescale
set wr_vecnames
save v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin) v(xdut.clkl_1) v(xdut.tap32)
* Wake-up and calibration run with ngspice's full truncation control, since with xtrtol=7 a
* latch's decision within a few mV of threshold can come out either way; conversion then runs
* with xtrtol=7 again once valid rises.
unset xtrtol
* A failed operating point can leave valid high at the first time point, so the stop on valid
* waits for 1 ns. It must not stop at the first point: a delete before the output vectors exist
* empties the save list, and ngspice then keeps every node (0.7 GB more, and growing).
stop when v(valid) gt 0.7 when time gt 1n
run
set xtrtol=7
delete all
resume
wrdata sine.txt v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin) v(xdut.clkl_1) v(xdut.tap32)
.endc
.end
