shaflash preamp: gain and delay at 95.3 MHz into the latch at nine input levels

.param fin=95.3125e6

vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0

* iref from a PMOS mirror on the bench's own rail, as in the converter's harness
vbench bench_vdd 0 {vdd}
ibench bench_gate 0 20u
xmbench1 bench_gate bench_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmbench2 iref bench_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbias iref en enb vbp vdd vss bias

* one slice on its tap, converting, latch in reset with t = 0
vtap tap 0 0.1
vvin vin 0 dc 0.1 ac 1
vsel sel 0 0
vselb selb 0 {vdd}
xswitch vin tap sel selb inp inn vdd vss input_switch
xpreamp inp inn outp outn vbp vdd vss preamp
xlatch outp outn vss vss vss vss vss vss vss vss dout vdd vss latch
c_outp outp vss 1f
c_outn outn vss 1f

.control
let pi2 = 2 * 3.14159265358979
let gain_min = 1e9
let gain_max = 0
let delay_min = 1
let delay_max = -1
foreach level 0.100 0.164 0.228 0.292 0.356 0.420 0.484 0.548 0.612
  alter vtap dc = $level
  alter vvin dc = $level
  ac lin 1 95.3125e6 95.3125e6
  let response = v(outp) - v(outn)
  let gain = mag(response)
  let delay = -ph(response) / (pi2 * 95.3125e6)
  echo "level $level: gain $&gain delay $&delay"
  if gain < gain_min
    let gain_min = gain
  end
  if gain > gain_max
    let gain_max = gain
  end
  if delay < delay_min
    let delay_min = delay
  end
  if delay > delay_max
    let delay_max = delay
  end
  destroy all
end
let delay_spread_ps = (delay_max - delay_min) * 1e12
let delay_ps = delay_max * 1e12
let gain_ratio = gain_max / gain_min
print gain_min gain_max gain_ratio delay_ps delay_spread_ps
.endc
.end
