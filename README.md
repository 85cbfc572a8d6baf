# shaflash

shaflash is a 6-bit, 200 MS/s flash analog-to-digital converter for SKY130 at 1.8 V. Its 63 comparators
compare the input with the taps of a resistor string, and a ones-counter turns their thermometer code into
a binary code. Every comparator carries a signed 5-bit MOS-capacitor trim on its latch, and at every
wake-up the logic finds all 63 trims at once by a successive-approximation search with the comparators
tied to their own taps. Between echo windows the converter is powered down and keeps no state.

```
 vrefp --+                                       en  cal_en       clk
         |                                        |     |           |
      [ladder]--tap k-----------+                 |     |    [clock_driver]--clkl------> 63 latches
         |                      |                 |     |     |  header, reset  +--clk_logic--> logic
 vrefn --+                      v                 v     v     |  synchroniser, clamps
 vin (50 ohm) -->[input_switch k]-->[preamp k]-->[latch k, trim k]--dout k-->[logic: cal_controller,
                     ^ sel, selb          ^ vbp, vbn    ^ trim k, cal, iso       thermo_decoder]
                     |                    |                                        |
               clock_driver     iref-->[bias]                            code[5:0], valid
```

The analog blocks are hand-written SPICE subcircuits in `circuits/`, one block a file. The logic is
synthesisable SystemVerilog in `rtl/`, built with Verilator into a library that ngspice runs through
d_cosim. Python in `shaflash/` measures the benches' records.

## Results

Every figure below comes from the schematic (no layout is drawn yet), at the typical corner
(tt, 1.80 V, 27 C) unless the row says otherwise. The run that made each figure is named beside it;
`signoff sim signoff/shaflash.toml BENCH --corner tt` repeats it.

| Row | Limit | Figure | Run | State |
|---|---|---|---|---|
| wake_time, power-down release to first calibrated code | at most 150 ns | 87.1 ns at tt; 87.3 ss_cold, 87.3 ss_hot, 87.0 ff_hot | wake | met |
| convert, codes more than 1 LSB off after wake-up | 0 | 0 at tt, ss_hot and ff_hot; 12 of 32 at ss_cold | wake | open at ss_cold |
| active_power, supply and reference pins at tt | at most 16 mW | 13.3 mW (the logic's own power is not at the pins in simulation) | wake at tt | met |
| pd_current, power-down at ff_hot | at most 20 uA | 9.4 uA | wake at ff_hot | met |
| ramp_codes, missing codes at 200 MS/s | 0 | 0 at tt, ss_cold and ss_hot; 2 at ff_hot | ramp | open at ff_hot |
| ramp_codes_250 (stretch), missing codes at 250 MS/s, tt | 0 | 0 | ramp at tt | met |
| offset_after_cal, 8 slices, 8 mismatch samples | at most 3.5 mV | 5.0 mV at tt, 1.3 mV at ss_hot; no value in 5 of 8 samples at ff_hot and 3 of 8 at ss_cold | offset | open |
| offset_before_cal (printed) | none | 13.6 mV at tt, 13.2 mV at ss_hot | offset | printed |
| sine_tt, SNDR of a -1 dBFS tone of 61 cycles in 128 samples | at least 33 dB | 24.9 dB | sine at tt | open |
| reset_after_rail (project row), logic rail when its reset is released | at least 90% of vdd | 99.4% (ss_cold) to 99.98% (ff_hot) | reset | met |
| inl_p99, sndr, sndr_35, model_match | | not built | model | open |
| logic_bench, logic_reset, flow_violations, slack_slow, slack_fast | | not built | logic bench and flow | open |

The SNDR of the first cut is held down by second harmonic at -34 dB, because the preamp's bandwidth
falls from 0.8 to 0.5 GHz as its common level rises, so the comparators at the top of the range see the
tone later than those at the bottom. The taps also swing by 2.9 mV rms at mid-scale, coupled from vin
through the input pairs. doc/notes/integration.md has the analysis.

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`,
which CI prints.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog blocks, clock tree and, through a header, the logic |
| vin | input | 0.100 to 0.612 V | signal, from 50 ohm |
| vrefp, vrefn | input | 0.612 V, 0.100 V | ends of the string |
| iref | input | 20 uA into the pin | bias reference, sunk by an NMOS diode, opened at power-down |
| clk | input | 200 MHz | sample clock; the latches strobe on the rising edge |
| en | input | asynchronous | 1 converts, 0 powers down and clears every trim |
| cal_en | input | static | 1 calibrates at each wake-up, 0 holds every trim at zero |
| code[5:0], valid | output | logic | code after each rising edge, valid from the first calibrated code |

## Wake-up

When en rises, the ladder, the bias and the logic's supply header turn on at once. A detector on the
logic rail and a two-stage synchroniser on the always-on supply release the logic's reset and its output
clamps on a clock edge once the rail is up, about 3.4 cycles after en at tt. The logic then holds the
comparators on their taps for six falling edges while the bias settles, runs the five-step search on all
63 trims with the half-unit cell in, and switches the inputs back to vin. The first calibrated code
leaves the two-stage ones-counter four edges later.

## Tools

The project needs these tools on the PATH:

| Tool | Used for |
|---|---|
| ngspice 45 (with KLU and d_cosim) | every simulation |
| Verilator | the logic's library, through `ngspice vlnggen` |
| Yosys | synthesis checks of the logic |
| `signoff` | the project's sign-off: it runs the benches at every corner and judges each row |
| Python 3.11 with the packages in `requirements.txt` | measurement, tests and plots |

`signoff run signoff/shaflash.toml` ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the pending list, which is the state of this design today.

## Use

| Command | What it does |
|---|---|
| `make sim` | the main job: the converter at tt wakes, calibrates and converts a -1 dBFS tone near 95 MHz, prints its SNDR and writes `build/sine.png` |
| `make test` | builds the logic, checks the generated netlists, runs the unit tests and the preamplifier headroom check, then `signoff run` on each configuration in `signoff/` |
| `make headroom` | the headroom table alone |
| `signoff sim signoff/shaflash.toml BENCH --corner CORNER` | one bench at one corner while designing |

CI (`.ci/run`) installs what it uses and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | the blocks; `shaflash.sp` (top) is written by `tools/gen_top.py` and `logic.sp` (the d_cosim glue) by `tools/gen_logic_glue.py` |
| rtl/ | cal_controller, thermo_decoder, their top and the one-vector wrapper for d_cosim |
| benches/ | ngspice decks: wake, ramp, offset, sine, reset and the preamplifier headroom sweep |
| shaflash/ | measurement code, the benches' post-processing, the headroom check and plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and failures, CPU table |
| tests/ | unit tests; inputs written here are in tests/cases/ |
