shaflash ramp: wake-up and calibration, then a ramp rising half an LSB per sample past both ends of the range
.include harness.sp
.include ../circuits/shaflash.sp

* the ramp starts near the first calibrated code, 2 LSB below vrefn, and ends 2 LSB above vrefp
.param ten=5n
.param tramp={ten+20*tclk}
.param rampstart={vrefn-2*lsb}
.param rampstop={vrefp+2*lsb}
.param tstop={tramp+(rampstop-rampstart)/(0.5*lsb)*tclk+5*tclk}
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
* latch's decision within a few mV of threshold can come out either way.
unset xtrtol
* A failed operating point can leave valid high at the first time point, so the stop on valid
* waits for 1 ns. It must not stop at the first point: a delete before the output vectors exist
* empties the save list, and ngspice then keeps every node (0.7 GB more, and growing).
stop when v(valid) gt 0.7 when time gt 1n
run
delete all

* conversion
* The latches decide within about a ns of each rising clock edge, and at xtrtol=7 those decisions
* near threshold come out wrong (code 44 missing at tt). The transient is stopped around every edge
* so that the decision runs at xtrtol=4 and the rest of the cycle at 7, which costs 15% more
* timepoints in conversion against 22% for xtrtol=4 throughout.
let clock = @vclock[pulse]
let period = clock[6]
let ramp = @vvin[pwl]
let finish = ramp[4] + 5*period
let edge = clock[2] + period*ceil((time[length(time)-1] - clock[2])/period)
while edge + period lt finish
  let window_start = edge - 250p
  let window_end = edge + 1.25n
  set xtrtol=7
  stop when time gt $&window_start
  resume
  delete all
  set xtrtol=4
  stop when time gt $&window_end
  resume
  delete all
  let edge = edge + period
end
set xtrtol=7
resume
wrdata ramp.txt v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin) v(xdut.clkl_1)
.endc
.end
