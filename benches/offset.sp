shaflash offset: eight slices on their own inputs, each threshold found by a search on its vin, after calibration and again with cal_en low
.include harness.sp

* Device bypass moved thresholds by up to 0.13 mV and left decisions near threshold out of
* order at ss_hot, so every device is evaluated at each step here.
.option bypass=0
.include offset_top.sp

* The control block raises en, searches once sel falls, drops en with cal_en, and raises
* en again one cycle later for the search with every trim at zero. The run ends with the
* last decision, 38 to 39 cycles; tstop only bounds it.
.param tstop={44*tclk}
.csparam tstop={tstop}
.csparam tclk={tclk}
* vrefn and vdd are nodes as well, so the control block takes their values under other names
.csparam tap_zero={vrefn}
.csparam lsb={lsb}
.csparam half_vdd={vdd/2}
.csparam vdd_level={vdd}

* Trims found by calibration move the threshold by about a step each, from 0.6 to 4.4 mV
* over corners and slices, which centres and widens the search with cal_en low.
.csparam step_low=0.6m
.csparam step_high=4.4m

ven en_source 0 dc 0
vcal_en cal_en_source 0 dc {vdd}

* each input starts on its nominal tap; the search below moves it through 50 ohm
vvin1 vin1_source 0 dc {vrefn+1*lsb}
rvin1 vin1_source vin1 50
vvin9 vin9_source 0 dc {vrefn+9*lsb}
rvin9 vin9_source vin9 50
vvin18 vin18_source 0 dc {vrefn+18*lsb}
rvin18 vin18_source vin18 50
vvin27 vin27_source 0 dc {vrefn+27*lsb}
rvin27 vin27_source vin27 50
vvin36 vin36_source 0 dc {vrefn+36*lsb}
rvin36 vin36_source vin36 50
vvin45 vin45_source 0 dc {vrefn+45*lsb}
rvin45 vin45_source vin45 50
vvin54 vin54_source 0 dc {vrefn+54*lsb}
rvin54 vin54_source vin54 50
vvin63 vin63_source 0 dc {vrefn+63*lsb}
rvin63 vin63_source vin63 50

* markers of the search for the measurement: a trial decision, and one of the two checks
vtrial trial 0 dc 0
vcheck check 0 dc 0

xdut vin1 vin9 vin18 vin27 vin36 vin45 vin54 vin63 vrefp vrefn iref clk en cal_en code5 code4 code3 code2 code1 code0 valid vddl vdd vss offset_top

.control
set wr_singlescale
set wr_vecnames
set probes = ( v(en) v(cal_en) v(xdut.sel) v(xdut.clkl_1) v(trial) v(check) v(vin1_source) v(vin1)
+ v(xdut.tap1) v(xdut.xc1.outp) v(xdut.xc1.outn) v(xdut.dout0) v(vin9_source) v(vin9) v(xdut.tap9)
+ v(xdut.xc9.outp) v(xdut.xc9.outn) v(xdut.dout8) v(vin18_source) v(vin18) v(xdut.tap18)
+ v(xdut.xc18.outp) v(xdut.xc18.outn) v(xdut.dout17) v(vin27_source) v(vin27) v(xdut.tap27)
+ v(xdut.xc27.outp) v(xdut.xc27.outn) v(xdut.dout26) v(vin36_source) v(vin36) v(xdut.tap36)
+ v(xdut.xc36.outp) v(xdut.xc36.outn) v(xdut.dout35) v(vin45_source) v(vin45) v(xdut.tap45)
+ v(xdut.xc45.outp) v(xdut.xc45.outn) v(xdut.dout44) v(vin54_source) v(vin54) v(xdut.tap54)
+ v(xdut.xc54.outp) v(xdut.xc54.outn) v(xdut.dout53) v(vin63_source) v(vin63) v(xdut.tap63)
+ v(xdut.xc63.outp) v(xdut.xc63.outn) v(xdut.dout62) v(xdut.trim0_4) v(xdut.trim0_3) v(xdut.trim0_2)
+ v(xdut.trim0_1) v(xdut.trim0_0) v(xdut.trim8_4) v(xdut.trim8_3) v(xdut.trim8_2) v(xdut.trim8_1)
+ v(xdut.trim8_0) v(xdut.trim17_4) v(xdut.trim17_3) v(xdut.trim17_2) v(xdut.trim17_1)
+ v(xdut.trim17_0) v(xdut.trim26_4) v(xdut.trim26_3) v(xdut.trim26_2) v(xdut.trim26_1)
+ v(xdut.trim26_0) v(xdut.trim35_4) v(xdut.trim35_3) v(xdut.trim35_2) v(xdut.trim35_1)
+ v(xdut.trim35_0) v(xdut.trim44_4) v(xdut.trim44_3) v(xdut.trim44_2) v(xdut.trim44_1)
+ v(xdut.trim44_0) v(xdut.trim53_4) v(xdut.trim53_3) v(xdut.trim53_2) v(xdut.trim53_1)
+ v(xdut.trim53_0) v(xdut.trim62_4) v(xdut.trim62_3) v(xdut.trim62_2) v(xdut.trim62_1)
+ v(xdut.trim62_0) )
save $probes

* The search needs the full truncation control: with xtrtol = 7 the latches' decisions
* within a few mV of threshold are not repeatable (doc/notes/integration.md).
unset xtrtol

* Search moves in codes of 50 uV. After calibration the search starts on the tap and
* halves its move each cycle, which reaches 6.3 mV and brackets the threshold within
* 0.1 mV in 7 decisions. With cal_en low it starts where the trim predicts and takes 6
* decisions with moves scaled for each slice, so that it reaches the predicted spread.
* Each search ends with two checks 7 codes (0.35 mV) outside its bracket, beyond the
* 0.3 mV that the last decision may move a threshold, so that a decision that does not
* repeat fails the run instead of giving a number.
let moves_after = vector(6)
let moves_after[0] = 64
let moves_after[1] = 32
let moves_after[2] = 16
let moves_after[3] = 8
let moves_after[4] = 4
let moves_after[5] = 2
let moves_before = vector(5)
let moves_before[0] = 32
let moves_before[1] = 16
let moves_before[2] = 8
let moves_before[3] = 4
let moves_before[4] = 2
let reach_before = 62
let centre = vector(8) * 0
let scale = vector(8) * 0 + 1

* en rises 50 ps into the run, at the phase of a falling clock edge
stop when time gt 50p
tran 100p $&tstop
alter ven dc = $&vdd_level
delete all

let phase = 0
while phase lt 2
  if phase eq 0
    let searches = 7
  else
    let searches = 6
  end
  let decisions = searches + 2

  * The first trial takes the first strobe at least 0.5 ns after sel falls, and its marker
  * rises after the strobe before it. dout is read 1 ns after each falling edge of the bench
  * clock, when the NOR stage holds what the logic registered, and the next trial then has
  * 1.5 ns to settle before its strobe.
  stop when v(xdut.sel) lt $&half_vdd
  resume
  delete all
  let sel_at = time[length(time) - 1]
  let strobe = (ceil((sel_at + 0.5n - tclk / 2) / tclk) + 0.5) * tclk
  let stop_at = strobe + tclk / 2 + 1n
  let code = centre
  let low = centre * 0
  let high = centre * 0
  let found_low = centre * 0
  let found_high = centre * 0
  let trial_at = strobe - tclk / 2 + 1n
  if trial_at gt sel_at
    stop when time gt $&trial_at
    resume
    delete all
  end
  alter vtrial dc = 1

  let step = 0
  while step lt decisions
    stop when time gt $&stop_at
    resume
    delete all
    let k = 0
    foreach index 0 8 17 26 35 44 53 62
      let dout = v(xdut.dout$index)
      let decided = dout[length(dout) - 1] gt half_vdd
      let now = code[k]
      if decided
        if found_high[k] eq 0 or now lt high[k]
          let high[k] = now
        end
        let found_high[k] = 1
      else
        if found_low[k] eq 0 or now gt low[k]
          let low[k] = now
        end
        let found_low[k] = 1
      end
      if step lt searches - 1
        if phase eq 0
          let move = moves_after[step]
        else
          let move = moves_before[step] * scale[k]
        end
        if decided
          let code[k] = now - move
        else
          let code[k] = now + move
        end
      end
      if step eq searches - 1
        let code[k] = low[k] - 7
      end
      if step eq searches
        let code[k] = high[k] + 7
      end
      let k = k + 1
    end
    let step = step + 1
    let check_on = step ge searches and step lt decisions
    let trial_on = step lt decisions
    alter vtrial dc = $&trial_on
    alter vcheck dc = $&check_on
    if step lt decisions
      let k = 0
      foreach number 1 9 18 27 36 45 54 63
        let level = tap_zero + $number * lsb + code[k] * 50u
        alter vvin$number dc = $&level
        let k = k + 1
      end
      let stop_at = stop_at + tclk
    end
  end

  * The trims that calibration found centre the next search: a trim t moved the threshold
  * by t steps, so with every trim at zero it lies near the bracket's middle less t steps,
  * within t times the spread of the step and 1 mV.
  if phase eq 0
    let k = 0
    foreach index 0 8 17 26 35 44 53 62
      let trim = 0
      let weight = 16
      foreach bit 4 3 2 1 0
        set trim_bit = xdut.trim{$index}_$bit
        let line = v($trim_bit)
        let trim = trim + weight * (line[length(line) - 1] gt half_vdd)
        let weight = weight / 2
      end
      if trim ge 16
        let trim = trim - 32
      end
      let spread = (abs(trim) * (step_high - step_low) / 2 + 1m) / 50u
      let scale[k] = ceil(spread / reach_before)
      if scale[k] lt 1
        let scale[k] = 1
      end
      let centre[k] = (low[k] + high[k]) / 2 - trim * (step_high + step_low) / 2 / 50u
      let k = k + 1
    end
    let k = 0
    foreach number 1 9 18 27 36 45 54 63
      let level = tap_zero + $number * lsb + centre[k] * 50u
      alter vvin$number dc = $&level
      let k = k + 1
    end

    * one clock cycle powered down, then en rises again at the same phase of the clock
    alter ven dc = 0
    alter vcal_en dc = 0
    let stop_at = stop_at + tclk - 1n + 50p
    stop when time gt $&stop_at
    resume
    delete all
    alter ven dc = $&vdd_level
  end
  let phase = phase + 1
end
wrdata offset.txt $probes
.endc
.end
