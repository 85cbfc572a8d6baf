shaflash wake: wake-up at an arbitrary clock phase and calibration, then 20 cycles converting a fast tone
.include harness.sp
.include ../circuits/shaflash.sp

* en rises 1.3 ns after a falling clock edge, with one clock pulse of power-down before it.
* The control block stops convert_cycles after valid rises; tstop only bounds the run.
.param ten=6.3n
.param convert_cycles=20
.param tstop={45*tclk}
.tran 100p {tstop}
.csparam convert_time={convert_cycles*tclk}

ven en_source 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vcal_en cal_en_source 0 {vdd}

* vin: the -1 dBFS tone of the sine bench through 50 ohm, so that the first codes after
* calibration are judged on an input that moves by up to 17 LSB a nanosecond
.param fin={61/128*fs}
.param amplitude={0.5*(vrefp-vrefn)*pwr(10,-1/20)}
vvin vin_source 0 sin({0.5*(vrefp+vrefn)} {amplitude} {fin})
rvin vin_source vin 50

xdut vin vrefp vrefn iref clk en cal_en code5 code4 code3 code2 code1 code0 valid vddl vdd vss shaflash

.control
set wr_singlescale
set wr_vecnames
set probes = ( v(en) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin)
+ v(xdut.clkl_1) v(iref) v(vddl) i(vsupply) i(vrp) i(vrn) i(viref) )
save $probes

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

* conversion, counted from valid so that a change of latency moves the stop with it
let valid_at = time[length(time) - 1]
let stop_at = valid_at + convert_time
stop when time gt $&stop_at
resume
wrdata wake.txt $probes
.endc
.end
