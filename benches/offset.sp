shaflash offset: eight slices on their own inputs, each threshold found by a search on its vin, after calibration and again with cal_en low
.include harness.sp

* Device bypass moved thresholds by up to 0.13 mV and left decisions near threshold out of
* order at ss_hot, so every device is evaluated at each step here.
.option bypass=0
.include offset_top.sp

* The first wake calibrates. sel falls about 13.5 cycles after en, and the search then
* takes 17 cycles. The second wake, with cal_en low, keeps every trim at zero and
* reaches vin about 4 cycles sooner.
.param ten1=5n
.param toff={ten1+34*tclk}
.param ten2={toff+4*tclk}
.param tstop={ten2+30*tclk}
.csparam tstop={tstop}
.csparam tclk={tclk}
* vrefn and vdd are nodes as well, so the control block takes their values under other names
.csparam tap_zero={vrefn}
.csparam lsb={lsb}
.csparam half_vdd={vdd/2}

ven en_source 0 pwl(0 0 {ten1} 0 {ten1+100p} {vdd} {toff} {vdd} {toff+100p} 0 {ten2} 0 {ten2+100p} {vdd})
vcal_en cal_en_source 0 pwl(0 {vdd} {toff+tclk} {vdd} {toff+tclk+100p} 0)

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

* markers of the search for the measurement: a trial decision, and one of the last four checks
vtrial trial 0 dc 0
vcheck check 0 dc 0

xdut vin1 vin9 vin18 vin27 vin36 vin45 vin54 vin63 vrefp vrefn iref clk en cal_en code5 code4 code3 code2 code1 code0 valid vddl vdd vss offset_top

.control
set wr_singlescale
set wr_vecnames
save v(en) v(xdut.sel) v(xdut.clkl_1) v(trial) v(check) v(vin1_source) v(vin1) v(xdut.tap1)
+ v(xdut.xc1.outp) v(xdut.xc1.outn) v(xdut.dout0) v(vin9_source) v(vin9) v(xdut.tap9)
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
+ v(xdut.trim62_0)

* The search needs the full truncation control: with xtrtol = 7 the latches' decisions
* within a few mV of threshold are not repeatable (doc/notes/integration.md).
unset xtrtol

set stop_at = 6n
stop when time gt $stop_at
tran 100p $&tstop

* Search, one decision a cycle, MSB first in overlapping steps of 50 uV codes, so that a
* decision taken before the input had quite settled is corrected later. The transient stops
* 1 ns after each falling edge of the clock, when sel has moved and the latch's NOR stage holds
* the decision that the logic registered at the falling edge of its own clock, and the inputs then
* have 2 ns to settle before the next strobe. The measurement reads dout at the same instant. The codes
* of the highest 0 and the lowest 1 are tried twice more, 7 codes (0.35 mV) further out,
* beyond the 0.3 mV that the last decision may move a threshold, to check that the
* decisions near threshold repeat. Waiting one more cycle after sel falls gives
* the first trial a whole cycle on vin. en low clears the search.
let steps = vector(12)
let steps[0] = 460
let steps[1] = 250
let steps[2] = 136
let steps[3] = 74
let steps[4] = 40
let steps[5] = 22
let steps[6] = 12
let steps[7] = 7
let steps[8] = 4
let steps[9] = 2
let steps[10] = 1
let steps[11] = 1
let code = vector(8) * 0
let low = vector(8) * 0
let high = vector(8) * 0
let found_low = vector(8) * 0
let found_high = vector(8) * 0
let started = 0
let step = 0
let trial_on = 0
let check_on = 0
let sel_was_low = 0
let cycle = 1
let stop_at = cycle * tclk + 1n

while stop_at lt tstop - tclk
  delete all
  let en_now = v(en)
  let n = length(en_now)
  let sel_now = v(xdut.sel)
  let en_high = en_now[n-1] gt half_vdd
  let sel_low = sel_now[n-1] lt half_vdd
  if en_high eq 0
    let code = vector(8) * 0
    let low = vector(8) * 0
    let high = vector(8) * 0
    let found_low = vector(8) * 0
    let found_high = vector(8) * 0
    let started = 0
    let step = 0
    let trial_on = 0
    let check_on = 0
    let sel_was_low = 0
  else
    if started eq 0
      if sel_was_low
        let started = 1
        let trial_on = 1
      end
    else
      if trial_on
        let k = 0
        foreach index 0 8 17 26 35 44 53 62
          let dout = v(xdut.dout$index)
          let decided = dout[n-1] gt half_vdd
          let now = code[k]
          if step lt 12
            if decided
              if found_high[k] eq 0 or now lt high[k]
                let high[k] = now
              end
              let found_high[k] = 1
              let code[k] = now - steps[step]
            else
              if found_low[k] eq 0 or now gt low[k]
                let low[k] = now
              end
              let found_low[k] = 1
              let code[k] = now + steps[step]
            end
          end
          if step eq 11 or step eq 14
            let code[k] = low[k] - 7
          end
          if step eq 12 or step eq 13
            let code[k] = high[k] + 7
          end
          if step eq 15
            let code[k] = 0
          end
          let k = k + 1
        end
        let check_on = step ge 11 and step lt 15
        if step eq 15
          let trial_on = 0
        end
        let step = step + 1
      end
    end
    let sel_was_low = sel_low
  end
  let k = 0
  foreach number 1 9 18 27 36 45 54 63
    let level = tap_zero + $number * lsb + code[k] * 50u
    alter vvin$number dc = $&level
    let k = k + 1
  end
  alter vtrial dc = $&trial_on
  alter vcheck dc = $&check_on
  let cycle = cycle + 1
  let stop_at = cycle * tclk + 1n
  stop when time gt $&stop_at
  resume
end
delete all
resume
wrdata offset.txt v(en) v(xdut.sel) v(xdut.clkl_1) v(trial) v(check) v(vin1_source) v(vin1)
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
+ v(xdut.trim62_0)
.endc
.end
