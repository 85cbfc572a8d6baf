shaflash standby: the whole converter held powered down with the clock running, pin currents
.include harness.sp
.include ../circuits/shaflash.sp

.param tstop=30n
.tran 100p {tstop}

* Gear integration and the full truncation control: with the trapezoidal rule the supply
* current rings from point to point, which scattered each cycle's average by 1.5 uA at ff_hot.
.option method=gear

* en low throughout, vin at mid-scale
.param vin_level={0.5*(vrefp+vrefn)}
ven en_source 0 0
vcal_en cal_en_source 0 {vdd}
vvin vin_source 0 {vin_level}
rvin vin_source vin 50

xdut vin vrefp vrefn iref clk en cal_en code5 code4 code3 code2 code1 code0 valid vddl vdd vss shaflash

.control
set wr_singlescale
set wr_vecnames

* The currents are read from the transient, never from the operating point, and every
* dout is recorded: an operating point that fails falls back to a transient one, which
* can leave an output latch half-way.
set probes = ( v(clk) v(en) v(iref) v(vddl) i(vsupply) i(vrp) i(vrn) i(viref)
+ v(xdut.dout0) v(xdut.dout1) v(xdut.dout2) v(xdut.dout3) v(xdut.dout4) v(xdut.dout5)
+ v(xdut.dout6) v(xdut.dout7) v(xdut.dout8) v(xdut.dout9) v(xdut.dout10) v(xdut.dout11)
+ v(xdut.dout12) v(xdut.dout13) v(xdut.dout14) v(xdut.dout15) v(xdut.dout16) v(xdut.dout17)
+ v(xdut.dout18) v(xdut.dout19) v(xdut.dout20) v(xdut.dout21) v(xdut.dout22) v(xdut.dout23)
+ v(xdut.dout24) v(xdut.dout25) v(xdut.dout26) v(xdut.dout27) v(xdut.dout28) v(xdut.dout29)
+ v(xdut.dout30) v(xdut.dout31) v(xdut.dout32) v(xdut.dout33) v(xdut.dout34) v(xdut.dout35)
+ v(xdut.dout36) v(xdut.dout37) v(xdut.dout38) v(xdut.dout39) v(xdut.dout40) v(xdut.dout41)
+ v(xdut.dout42) v(xdut.dout43) v(xdut.dout44) v(xdut.dout45) v(xdut.dout46) v(xdut.dout47)
+ v(xdut.dout48) v(xdut.dout49) v(xdut.dout50) v(xdut.dout51) v(xdut.dout52) v(xdut.dout53)
+ v(xdut.dout54) v(xdut.dout55) v(xdut.dout56) v(xdut.dout57) v(xdut.dout58) v(xdut.dout59)
+ v(xdut.dout60) v(xdut.dout61) v(xdut.dout62) )
save $probes
unset xtrtol
run
wrdata standby.txt $probes
.endc
.end
