shaflash tap_lag: vin's feedthrough onto the taps at 95.3 MHz, .ac at nine input levels
.include ../circuits/comparator.sp

.param fin=95.3125e6
.param vmid={0.5*(vrefp+vrefn)}
.param amplitude={0.5*(vrefp-vrefn)*pwr(10,-1/20)}
.csparam fin={fin}
.csparam vmid={vmid}
.csparam amplitude={amplitude}
.csparam vrefn={vrefn}
.csparam span={vrefp-vrefn}

vsupply vdd 0 {vdd}
vground vss 0 0
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
ven en 0 {vdd}
venb enb 0 0

* iref from a PMOS mirror on the bench's own rail, as in the converter's harness
vbench bench_vdd 0 {vdd}
ibench bench_gate 0 20u
xmbench1 bench_gate bench_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmbench2 iref bench_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbias iref en enb vbp vdd vss bias
cw_vbp vbp vss 0.2p

* string
xladder vrefp vrefn en vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61
+ tap62 tap63 ladder

* vin through 50 ohm and down the column in four RC sections, as in the top
vvin vin_source 0 dc {vmid} ac 1
rvin vin_source vin 50
rvin1 vin vin_1 5
cvin1 vin_1 vss 50f
rvin2 vin_1 vin_2 5
cvin2 vin_2 vss 50f
rvin3 vin_2 vin_3 5
cvin3 vin_3 vss 50f
rvin4 vin_3 vin_4 5
cvin4 vin_4 vss 50f

* slices converting, latches in reset, trims at zero
vsel sel 0 0
vselb selb 0 {vdd}
vclk clk 0 0
xc1 vin_1 slice_tap1 sel selb clk vss vss vss vss vss vss vss vbp dout1 vdd vss comparator
xc2 vin_1 slice_tap2 sel selb clk vss vss vss vss vss vss vss vbp dout2 vdd vss comparator
xc3 vin_1 slice_tap3 sel selb clk vss vss vss vss vss vss vss vbp dout3 vdd vss comparator
xc4 vin_1 slice_tap4 sel selb clk vss vss vss vss vss vss vss vbp dout4 vdd vss comparator
xc5 vin_1 slice_tap5 sel selb clk vss vss vss vss vss vss vss vbp dout5 vdd vss comparator
xc6 vin_1 slice_tap6 sel selb clk vss vss vss vss vss vss vss vbp dout6 vdd vss comparator
xc7 vin_1 slice_tap7 sel selb clk vss vss vss vss vss vss vss vbp dout7 vdd vss comparator
xc8 vin_1 slice_tap8 sel selb clk vss vss vss vss vss vss vss vbp dout8 vdd vss comparator
xc9 vin_1 slice_tap9 sel selb clk vss vss vss vss vss vss vss vbp dout9 vdd vss comparator
xc10 vin_1 slice_tap10 sel selb clk vss vss vss vss vss vss vss vbp dout10 vdd vss comparator
xc11 vin_1 slice_tap11 sel selb clk vss vss vss vss vss vss vss vbp dout11 vdd vss comparator
xc12 vin_1 slice_tap12 sel selb clk vss vss vss vss vss vss vss vbp dout12 vdd vss comparator
xc13 vin_1 slice_tap13 sel selb clk vss vss vss vss vss vss vss vbp dout13 vdd vss comparator
xc14 vin_1 slice_tap14 sel selb clk vss vss vss vss vss vss vss vbp dout14 vdd vss comparator
xc15 vin_1 slice_tap15 sel selb clk vss vss vss vss vss vss vss vbp dout15 vdd vss comparator
xc16 vin_1 slice_tap16 sel selb clk vss vss vss vss vss vss vss vbp dout16 vdd vss comparator
xc17 vin_2 slice_tap17 sel selb clk vss vss vss vss vss vss vss vbp dout17 vdd vss comparator
xc18 vin_2 slice_tap18 sel selb clk vss vss vss vss vss vss vss vbp dout18 vdd vss comparator
xc19 vin_2 slice_tap19 sel selb clk vss vss vss vss vss vss vss vbp dout19 vdd vss comparator
xc20 vin_2 slice_tap20 sel selb clk vss vss vss vss vss vss vss vbp dout20 vdd vss comparator
xc21 vin_2 slice_tap21 sel selb clk vss vss vss vss vss vss vss vbp dout21 vdd vss comparator
xc22 vin_2 slice_tap22 sel selb clk vss vss vss vss vss vss vss vbp dout22 vdd vss comparator
xc23 vin_2 slice_tap23 sel selb clk vss vss vss vss vss vss vss vbp dout23 vdd vss comparator
xc24 vin_2 slice_tap24 sel selb clk vss vss vss vss vss vss vss vbp dout24 vdd vss comparator
xc25 vin_2 slice_tap25 sel selb clk vss vss vss vss vss vss vss vbp dout25 vdd vss comparator
xc26 vin_2 slice_tap26 sel selb clk vss vss vss vss vss vss vss vbp dout26 vdd vss comparator
xc27 vin_2 slice_tap27 sel selb clk vss vss vss vss vss vss vss vbp dout27 vdd vss comparator
xc28 vin_2 slice_tap28 sel selb clk vss vss vss vss vss vss vss vbp dout28 vdd vss comparator
xc29 vin_2 slice_tap29 sel selb clk vss vss vss vss vss vss vss vbp dout29 vdd vss comparator
xc30 vin_2 slice_tap30 sel selb clk vss vss vss vss vss vss vss vbp dout30 vdd vss comparator
xc31 vin_2 slice_tap31 sel selb clk vss vss vss vss vss vss vss vbp dout31 vdd vss comparator
xc32 vin_2 slice_tap32 sel selb clk vss vss vss vss vss vss vss vbp dout32 vdd vss comparator
xc33 vin_3 slice_tap33 sel selb clk vss vss vss vss vss vss vss vbp dout33 vdd vss comparator
xc34 vin_3 slice_tap34 sel selb clk vss vss vss vss vss vss vss vbp dout34 vdd vss comparator
xc35 vin_3 slice_tap35 sel selb clk vss vss vss vss vss vss vss vbp dout35 vdd vss comparator
xc36 vin_3 slice_tap36 sel selb clk vss vss vss vss vss vss vss vbp dout36 vdd vss comparator
xc37 vin_3 slice_tap37 sel selb clk vss vss vss vss vss vss vss vbp dout37 vdd vss comparator
xc38 vin_3 slice_tap38 sel selb clk vss vss vss vss vss vss vss vbp dout38 vdd vss comparator
xc39 vin_3 slice_tap39 sel selb clk vss vss vss vss vss vss vss vbp dout39 vdd vss comparator
xc40 vin_3 slice_tap40 sel selb clk vss vss vss vss vss vss vss vbp dout40 vdd vss comparator
xc41 vin_3 slice_tap41 sel selb clk vss vss vss vss vss vss vss vbp dout41 vdd vss comparator
xc42 vin_3 slice_tap42 sel selb clk vss vss vss vss vss vss vss vbp dout42 vdd vss comparator
xc43 vin_3 slice_tap43 sel selb clk vss vss vss vss vss vss vss vbp dout43 vdd vss comparator
xc44 vin_3 slice_tap44 sel selb clk vss vss vss vss vss vss vss vbp dout44 vdd vss comparator
xc45 vin_3 slice_tap45 sel selb clk vss vss vss vss vss vss vss vbp dout45 vdd vss comparator
xc46 vin_3 slice_tap46 sel selb clk vss vss vss vss vss vss vss vbp dout46 vdd vss comparator
xc47 vin_3 slice_tap47 sel selb clk vss vss vss vss vss vss vss vbp dout47 vdd vss comparator
xc48 vin_3 slice_tap48 sel selb clk vss vss vss vss vss vss vss vbp dout48 vdd vss comparator
xc49 vin_4 slice_tap49 sel selb clk vss vss vss vss vss vss vss vbp dout49 vdd vss comparator
xc50 vin_4 slice_tap50 sel selb clk vss vss vss vss vss vss vss vbp dout50 vdd vss comparator
xc51 vin_4 slice_tap51 sel selb clk vss vss vss vss vss vss vss vbp dout51 vdd vss comparator
xc52 vin_4 slice_tap52 sel selb clk vss vss vss vss vss vss vss vbp dout52 vdd vss comparator
xc53 vin_4 slice_tap53 sel selb clk vss vss vss vss vss vss vss vbp dout53 vdd vss comparator
xc54 vin_4 slice_tap54 sel selb clk vss vss vss vss vss vss vss vbp dout54 vdd vss comparator
xc55 vin_4 slice_tap55 sel selb clk vss vss vss vss vss vss vss vbp dout55 vdd vss comparator
xc56 vin_4 slice_tap56 sel selb clk vss vss vss vss vss vss vss vbp dout56 vdd vss comparator
xc57 vin_4 slice_tap57 sel selb clk vss vss vss vss vss vss vss vbp dout57 vdd vss comparator
xc58 vin_4 slice_tap58 sel selb clk vss vss vss vss vss vss vss vbp dout58 vdd vss comparator
xc59 vin_4 slice_tap59 sel selb clk vss vss vss vss vss vss vss vbp dout59 vdd vss comparator
xc60 vin_4 slice_tap60 sel selb clk vss vss vss vss vss vss vss vbp dout60 vdd vss comparator
xc61 vin_4 slice_tap61 sel selb clk vss vss vss vss vss vss vss vbp dout61 vdd vss comparator
xc62 vin_4 slice_tap62 sel selb clk vss vss vss vss vss vss vss vbp dout62 vdd vss comparator
xc63 vin_4 slice_tap63 sel selb clk vss vss vss vss vss vss vss vbp dout63 vdd vss comparator

* each slice's current into its tap, and the strap loads
vcouple1 tap1 slice_tap1 0
cw_tap1 tap1 vss 5f
vcouple2 tap2 slice_tap2 0
cw_tap2 tap2 vss 5f
vcouple3 tap3 slice_tap3 0
cw_tap3 tap3 vss 5f
vcouple4 tap4 slice_tap4 0
cw_tap4 tap4 vss 5f
vcouple5 tap5 slice_tap5 0
cw_tap5 tap5 vss 5f
vcouple6 tap6 slice_tap6 0
cw_tap6 tap6 vss 5f
vcouple7 tap7 slice_tap7 0
cw_tap7 tap7 vss 5f
vcouple8 tap8 slice_tap8 0
cw_tap8 tap8 vss 5f
vcouple9 tap9 slice_tap9 0
cw_tap9 tap9 vss 5f
vcouple10 tap10 slice_tap10 0
cw_tap10 tap10 vss 5f
vcouple11 tap11 slice_tap11 0
cw_tap11 tap11 vss 5f
vcouple12 tap12 slice_tap12 0
cw_tap12 tap12 vss 5f
vcouple13 tap13 slice_tap13 0
cw_tap13 tap13 vss 5f
vcouple14 tap14 slice_tap14 0
cw_tap14 tap14 vss 5f
vcouple15 tap15 slice_tap15 0
cw_tap15 tap15 vss 5f
vcouple16 tap16 slice_tap16 0
cw_tap16 tap16 vss 5f
vcouple17 tap17 slice_tap17 0
cw_tap17 tap17 vss 5f
vcouple18 tap18 slice_tap18 0
cw_tap18 tap18 vss 5f
vcouple19 tap19 slice_tap19 0
cw_tap19 tap19 vss 5f
vcouple20 tap20 slice_tap20 0
cw_tap20 tap20 vss 5f
vcouple21 tap21 slice_tap21 0
cw_tap21 tap21 vss 5f
vcouple22 tap22 slice_tap22 0
cw_tap22 tap22 vss 5f
vcouple23 tap23 slice_tap23 0
cw_tap23 tap23 vss 5f
vcouple24 tap24 slice_tap24 0
cw_tap24 tap24 vss 5f
vcouple25 tap25 slice_tap25 0
cw_tap25 tap25 vss 5f
vcouple26 tap26 slice_tap26 0
cw_tap26 tap26 vss 5f
vcouple27 tap27 slice_tap27 0
cw_tap27 tap27 vss 5f
vcouple28 tap28 slice_tap28 0
cw_tap28 tap28 vss 5f
vcouple29 tap29 slice_tap29 0
cw_tap29 tap29 vss 5f
vcouple30 tap30 slice_tap30 0
cw_tap30 tap30 vss 5f
vcouple31 tap31 slice_tap31 0
cw_tap31 tap31 vss 5f
vcouple32 tap32 slice_tap32 0
cw_tap32 tap32 vss 5f
vcouple33 tap33 slice_tap33 0
cw_tap33 tap33 vss 5f
vcouple34 tap34 slice_tap34 0
cw_tap34 tap34 vss 5f
vcouple35 tap35 slice_tap35 0
cw_tap35 tap35 vss 5f
vcouple36 tap36 slice_tap36 0
cw_tap36 tap36 vss 5f
vcouple37 tap37 slice_tap37 0
cw_tap37 tap37 vss 5f
vcouple38 tap38 slice_tap38 0
cw_tap38 tap38 vss 5f
vcouple39 tap39 slice_tap39 0
cw_tap39 tap39 vss 5f
vcouple40 tap40 slice_tap40 0
cw_tap40 tap40 vss 5f
vcouple41 tap41 slice_tap41 0
cw_tap41 tap41 vss 5f
vcouple42 tap42 slice_tap42 0
cw_tap42 tap42 vss 5f
vcouple43 tap43 slice_tap43 0
cw_tap43 tap43 vss 5f
vcouple44 tap44 slice_tap44 0
cw_tap44 tap44 vss 5f
vcouple45 tap45 slice_tap45 0
cw_tap45 tap45 vss 5f
vcouple46 tap46 slice_tap46 0
cw_tap46 tap46 vss 5f
vcouple47 tap47 slice_tap47 0
cw_tap47 tap47 vss 5f
vcouple48 tap48 slice_tap48 0
cw_tap48 tap48 vss 5f
vcouple49 tap49 slice_tap49 0
cw_tap49 tap49 vss 5f
vcouple50 tap50 slice_tap50 0
cw_tap50 tap50 vss 5f
vcouple51 tap51 slice_tap51 0
cw_tap51 tap51 vss 5f
vcouple52 tap52 slice_tap52 0
cw_tap52 tap52 vss 5f
vcouple53 tap53 slice_tap53 0
cw_tap53 tap53 vss 5f
vcouple54 tap54 slice_tap54 0
cw_tap54 tap54 vss 5f
vcouple55 tap55 slice_tap55 0
cw_tap55 tap55 vss 5f
vcouple56 tap56 slice_tap56 0
cw_tap56 tap56 vss 5f
vcouple57 tap57 slice_tap57 0
cw_tap57 tap57 vss 5f
vcouple58 tap58 slice_tap58 0
cw_tap58 tap58 vss 5f
vcouple59 tap59 slice_tap59 0
cw_tap59 tap59 vss 5f
vcouple60 tap60 slice_tap60 0
cw_tap60 tap60 vss 5f
vcouple61 tap61 slice_tap61 0
cw_tap61 tap61 vss 5f
vcouple62 tap62 slice_tap62 0
cw_tap62 tap62 vss 5f
vcouple63 tap63 slice_tap63 0
cw_tap63 tap63 vss 5f

.control
op
let string_current = -i(vrp)
let string_ohm = span / string_current
let string_mw = span * string_current * 1e3
print string_ohm string_mw
destroy all

* The slice compares vin with its tap, so a tap that follows vin by H acts as a
* delay of -phase(1 - H) / w.
let w = 2 * pi * fin
let levels = vrefn + vector(9) * span / 8
let per_volt16 = vector(9)
let per_volt32 = vector(9)
let per_volt48 = vector(9)
let coupling = vector(9)
let tap32_lag_max_ps = 0
let i = 0
while i < 9
  let level = levels[i]
  let level_mv = floor(level * 1000 + 0.5)
  alter vvin dc = $&level
  ac lin 1 $&fin $&fin
  let h = v(tap16) / v(vin)
  let per_volt16[i] = mag(h)
  let lag = -ph(1 - h) / w * 1e12
  let value = per_volt16[i]
  echo "tap16_per_volt_$&level_mv = $&value"
  echo "tap16_lag_ps_$&level_mv = $&lag"
  let h = v(tap32) / v(vin)
  let per_volt32[i] = mag(h)
  let lag = -ph(1 - h) / w * 1e12
  let value = per_volt32[i]
  echo "tap32_per_volt_$&level_mv = $&value"
  echo "tap32_lag_ps_$&level_mv = $&lag"
  if lag > tap32_lag_max_ps
    let tap32_lag_max_ps[0] = lag
  end
  let h = v(tap48) / v(vin)
  let per_volt48[i] = mag(h)
  let lag = -ph(1 - h) / w * 1e12
  let value = per_volt48[i]
  echo "tap48_per_volt_$&level_mv = $&value"
  echo "tap48_lag_ps_$&level_mv = $&lag"
  let current = 0
  let current = current + mag(vcouple1#branch) + mag(vcouple2#branch) + mag(vcouple3#branch) + mag(vcouple4#branch) + mag(vcouple5#branch) + mag(vcouple6#branch) + mag(vcouple7#branch) + mag(vcouple8#branch) + mag(vcouple9#branch)
  let current = current + mag(vcouple10#branch) + mag(vcouple11#branch) + mag(vcouple12#branch) + mag(vcouple13#branch) + mag(vcouple14#branch) + mag(vcouple15#branch) + mag(vcouple16#branch) + mag(vcouple17#branch) + mag(vcouple18#branch)
  let current = current + mag(vcouple19#branch) + mag(vcouple20#branch) + mag(vcouple21#branch) + mag(vcouple22#branch) + mag(vcouple23#branch) + mag(vcouple24#branch) + mag(vcouple25#branch) + mag(vcouple26#branch) + mag(vcouple27#branch)
  let current = current + mag(vcouple28#branch) + mag(vcouple29#branch) + mag(vcouple30#branch) + mag(vcouple31#branch) + mag(vcouple32#branch) + mag(vcouple33#branch) + mag(vcouple34#branch) + mag(vcouple35#branch) + mag(vcouple36#branch)
  let current = current + mag(vcouple37#branch) + mag(vcouple38#branch) + mag(vcouple39#branch) + mag(vcouple40#branch) + mag(vcouple41#branch) + mag(vcouple42#branch) + mag(vcouple43#branch) + mag(vcouple44#branch) + mag(vcouple45#branch)
  let current = current + mag(vcouple46#branch) + mag(vcouple47#branch) + mag(vcouple48#branch) + mag(vcouple49#branch) + mag(vcouple50#branch) + mag(vcouple51#branch) + mag(vcouple52#branch) + mag(vcouple53#branch) + mag(vcouple54#branch)
  let current = current + mag(vcouple55#branch) + mag(vcouple56#branch) + mag(vcouple57#branch) + mag(vcouple58#branch) + mag(vcouple59#branch) + mag(vcouple60#branch) + mag(vcouple61#branch) + mag(vcouple62#branch) + mag(vcouple63#branch)
  let coupling[i] = current / 63 / (w * mag(v(vin))) * 1e15
  let own = mag(vcouple32#branch) / (w * mag(v(vin) - v(tap32))) * 1e15
  let value = coupling[i]
  echo "coupling_ff_$&level_mv = $&value"
  echo "slice32_coupling_ff_$&level_mv = $&own"
  destroy all
  let i = i + 1
end

* tap swing over one period of the -1 dBFS tone: |H(level)| times the slope
let points = 256
let sum16 = 0
let sum32 = 0
let sum48 = 0
let j = 0
while j < points
  let phase = 2 * pi * (j + 0.5) / points
  let x = (vmid + amplitude * sin(phase) - vrefn) / (span / 8)
  let k = floor(x)
  let fraction = x - k
  let slope = amplitude * cos(phase)
  let swing = (per_volt16[k] * (1 - fraction) + per_volt16[k + 1] * fraction) * slope
  let sum16 = sum16 + swing * swing
  let swing = (per_volt32[k] * (1 - fraction) + per_volt32[k + 1] * fraction) * slope
  let sum32 = sum32 + swing * swing
  let swing = (per_volt48[k] * (1 - fraction) + per_volt48[k + 1] * fraction) * slope
  let sum48 = sum48 + swing * swing
  let j = j + 1
end
let tap16_rms_mv = sqrt(sum16 / points) * 1e3
let tap32_rms_mv = sqrt(sum32 / points) * 1e3
let tap48_rms_mv = sqrt(sum48 / points) * 1e3
let coupling_ff = mean(coupling)
print tap16_rms_mv tap32_rms_mv tap48_rms_mv tap32_lag_max_ps coupling_ff
.endc
.end
