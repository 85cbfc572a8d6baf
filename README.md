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
                     ^ sel, selb          ^ vbp         ^ trim k, cal, iso       thermo_decoder]
                     |                    |                                        |
               clock_driver     iref-->[bias]                            code[5:0], valid
```

The analog blocks are hand-written SPICE subcircuits in `circuits/`, one block a file. The logic is
synthesisable SystemVerilog in `rtl/`, built with Verilator into two libraries that ngspice runs as
two d_cosim instances. Python in `shaflash/` measures the benches' records.

## Results

The converter's figures come from the schematic, with the logic in d_cosim; the comparator slice is also
drawn, and its own row comes from the extracted slice. Every figure names its run. "sim of X" is
`signoff sim signoff/shaflash.toml BENCH --corner CORNER` on commit X, one bench at one corner, and
"CI X" is `bash .ci/run` on a clean clone of commit X with an empty HOME. "CI a954916" is that run on
the circuits, benches and logic of this revision; the commits after it change text and the pending
list only. Its wall time is in doc/cpu.rst. The converter's benches run with device bypass (except the offset and bias
benches), calibrate with ngspice's full truncation control, and the ramp converts with a tighter
control around each latch decision.

| Row | Limit | Figure | Run | State |
|---|---|---|---|---|
| sine_tt, SNDR of a -1 dBFS tone of 61 cycles in 128 samples, tt | at least 33 dB | 36.3 dB | sine, CI a954916 | met |
| tap_swing (project row), tap 32 while converting the tone, tt | at most 1.5 mV rms | 0.90 mV | sine, CI a954916 | met |
| ramp_codes, missing codes at 200 MS/s | 0 | 0 at every corner; the peak INL of the ramp is 0.53 LSB at tt, 0.45 at ss_cold, 0.57 at ss_hot and 0.59 at ff_hot (printed, no row) | ramp, CI a954916 | met |
| ramp_codes_250 (stretch), missing codes at 250 MS/s, tt | 0 | 0 | ramp, CI a954916 | met |
| wake_time, power-down release to first calibrated code | at most 150 ns | 92.0 ns at tt, 92.3 at ss_cold, 92.2 at ss_hot, 92.0 at ff_hot | wake, CI a954916 | met |
| convert, codes more than 1 LSB off after wake-up, on a -1 dBFS tone near 95 MHz | 0 | 0 at every corner, 20 codes each | wake, CI a954916 | met |
| active_power, supply and reference pins, tt, with the logic's stand-in | at most 16 mW | 21.5 mW: the analog 14.3 mW (15.1 before the preamp change), the logic's stand-in 7.2 mW of the flow's gate-level 7.4 mW (doc/notes/power.md) | wake, CI a954916; blocks, sim of c8969c7 | open |
| pd_current, power-down, ff_hot | at most 20 uA | 9.75 uA on the standby bench; 78.3 uA with the planted head-switch fault | standby, CI a954916; the fault, sim of 316ff8a with its patch | met |
| offset_after_cal, 8 slices, 8 mismatch samples | at most 3.5 mV | fails with the drawn slice in place at ss_cold and ss_hot, because its dout rises after the logic's falling-edge read during the search (slice_layout, `signoff/pending`); on the schematic slice 0.61 to 1.37 mV at tt, 0.51 to 1.80 at ss_cold, 0.66 to 1.12 at ss_hot, 1.29 to 1.63 at ff_hot in 30 of 32 runs, and sample 6 at ss_hot and sample 7 at ff_hot gave no value (the shortened bench) | offset, CI a954916 (schematic slice) | open |
| offset_before_cal (printed) | none | 5.0 to 13.3 mV at tt, 3.5 to 10.8 at ss_cold, 4.7 to 12.3 at ss_hot, 6.2 to 15.1 at ff_hot, same 30 runs | offset, CI a954916 | open |
| slice_offset_after_cal, extracted slice, 8 samples at two taps, tt | at most 3.5 mV | 0.10 to 0.72 mV in all 16 runs | slice, CI a954916 | met |
| preamp_delay_spread (project row), delay at 95 MHz, tap 1 to tap 63 | at most 30 ps | 12.5 ps at tt, 18.9 at ss_cold, 28.6 at ss_hot, 15.6 at ff_hot | preamp, sim of b8c6779 | met |
| preamp_gain (project row), smallest over the range | at least 2.4 | 3.09 at tt, 3.56 at ss_cold, 3.05 at ss_hot, 2.56 at ff_hot | preamp, sim of b8c6779 | met |
| bias_settle (project row), tail from 40 to 100 ns after en | within 0.5% | 0.02% at tt, 0.03 at ss_hot (0.21 before the preamp change), with the bench's own `.option bypass=0` | bias, sim of b8c6779; ss_cold and ff_hot in CI | met |
| bias_off (project row), tail 10 ns after en falls | at most 1% | under 0.01% at every corner | bias, CI 07f8bbd | met |
| reset_after_rail (project row), logic rail when its reset is released | at least 90% of vdd | 99.4% (ss_cold) to 99.98% (ff_hot) | reset, CI 07f8bbd | met |
| trim step at vin (offset bench's fit) | 1.2 to 2.2 mV at every corner (plan) | 1.79 to 2.27 mV at tt, 1.06 to 1.29 at ss_cold, 1.58 to 1.88 at ss_hot, 2.69 to 3.24 at ff_hot | offset, CI 07f8bbd | open (doc/notes/trim.md) |
| inl_p99, sndr, sndr_35, model_match | | not built | model | open |
| logic_bench, logic_reset | | not built | logic bench | open |
| flow_violations, routing, antenna and DRC markers of the routed logic | 0 | 0 | flow, sim of f6acdb6 | met |
| slack_slow, slack_fast, 5% derate | at least 0 ns | -7.38 ns at the slow corner (the ones-counter's second stage), -0.35 ns at the fast corner (trim, sel and cal behind the strip's clock tree) | flow, sim of f6acdb6 | open |

The slice is drawn by `layout/comparator.tcl` (54.9 x 157.5 um) and passes DRC in both decks and LVS.
`make extracted` writes its netlist with parallel devices merged, which matches the schematic
and holds all of Magic's capacitance. Its differential nets now run as mirrored pairs with vss shields,
which took its threshold from 5 mV off the tap to within 0.3 mV and its memory to under 0.05 mV, and
the two sides of its input are kept apart by a vss track. The
converter's benches do not run it yet, because its trim step is about 55% of the schematic's and, at
ss_cold and ss_hot, its dout rises after the logic's falling-edge read during the search. Each decision
of 1 is then read as the previous 0, so the search walks to wrong trims and offset_after_cal fails there
with the drawn slice in place (doc/notes/slice_bench.md). The preamp now has resistor loads, so its gain and delay hardly follow the input level; the first
cut's 24.9 dB came from a delay that grew by 125 ps from tap 1 to tap 63 and from taps that swung
2.9 mV rms. doc/notes/ has the design notes and every failure met on the way.

The analog now takes 14.2 mW at the pins at tt, within its 14.4 mW share, after the preamps' tails came
down from 54.5 to 46 uA with longer load resistors (doc/notes/power.md). The logic runs on a clock
gated off after calibration, so only the 103 rising-edge registers of the conversion toggle, but
placed as a 3.46 mm strip along the column it takes 7.4 mW at tt in a timed gate-level simulation of
the conversion, against its 1.2 mW budget, mostly in its clock tree and in the buffers of the strip's
long nets (doc/notes/flow.md). The benches' stand-in on vddl draws that figure, so active_power is open
in `signoff/pending` until the logic's counter and floorplan change.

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
| en | input | asynchronous, but rising only once vdd is within 1.62 to 1.98 V | 1 converts, 0 powers down and clears every trim; a wake-up on a supply that is still rising leaves wrong trims until the next wake-up |
| cal_en | input | static | 1 calibrates at each wake-up, 0 holds every trim at zero |
| code[5:0], valid | output | logic | code after each rising edge, valid from the first calibrated code |

## Wake-up

When en rises, the ladder, the bias and the logic's supply header turn on at once. A detector on the
logic rail and a two-stage synchroniser on the always-on supply release the logic's reset and its output
clamps on a clock edge once the rail is up, about 3.4 cycles after en at tt. The logic then holds the
comparators on their taps for six falling edges while the bias settles, runs the five-step search on all
63 trims with the calibration cell in (one trim unit, half a step), and switches the inputs back to vin.
The sequencer, the searches and their falling-edge registers then stop on a clock gated off by the kit's
sky130_fd_sc_hd__dlclkp, and conversion takes dout on the rising edge straight from the latches' NOR
stages into the two-stage ones-counter. The first calibrated code leaves it four edges later.

en must rise only once vdd is within 1.62 to 1.98 V. The rail detector compares the logic rail with vdd
itself, not with a fixed level, so with en tied high on a supply that is still rising it releases the
reset early and the search runs at a low vdd. The trims it finds are then wrong at the final supply and
are held until the next wake-up, so en must be taken low and high again once vdd has settled.

## Tools

The project needs these tools on the PATH:

| Tool | Used for |
|---|---|
| ngspice 45 (with KLU and d_cosim) | every simulation |
| Verilator | the logic's library, through `ngspice vlnggen` |
| OpenROAD and its stock flow (`$FLOW_HOME`) | the logic's synthesis, placement and routing on sky130hd (`flow/run.sh`) |
| Icarus Verilog | the gate-level simulation behind the logic's power (`flow/activity_power.sh`, outside CI) |
| Magic | the comparator slice's layout, drawn by `layout/comparator.tcl` |
| Yosys | synthesis checks of the logic |
| `signoff` | the project's sign-off: it runs the benches at every corner and judges each row |
| Python 3.11 with the packages in `requirements.txt` | measurement, tests and plots |

`signoff run signoff/NAME.toml` ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the pending list, which is the state of this design today.

## Use

| Command | What it does |
|---|---|
| `make sim` | the main job: the converter at tt wakes, calibrates and converts a -1 dBFS tone near 95 MHz, prints its SNDR and writes `build/sine.png` (about 45 minutes of one core) |
| `make test` | installs the Python packages, builds the logic and the slice's layout, checks the generated netlists, runs the unit tests and the preamplifier headroom check, then `signoff run` on both configurations in `signoff/` at once (see doc/cpu.rst for its time on 8 cores) |
| `make headroom` | the headroom table alone |
| `make layout` | draws the comparator slice into `build/layout/comparator.gds` |
| `make flow` | the logic through the stock OpenROAD flow, with its slack, violations and power (about 16 minutes on two cores) |
| `make crossed` | the block benches at the crossed corners of `benches/crossed.toml`, outside CI |
| `signoff sim signoff/shaflash.toml BENCH --corner CORNER` | one bench at one corner while designing |

Both `make sim` and `make test` install the Python packages of `requirements.txt` themselves. CI
(`.ci/run`) installs what else it uses and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | the blocks; `shaflash.sp` (top) is written by `tools/gen_top.py` and `logic.sp` (the d_cosim glue) by `tools/gen_logic_glue.py` |
| rtl/ | cal_controller, thermo_decoder, their top and the one-vector wrapper for d_cosim |
| benches/ | ngspice decks: wake, ramp, offset, sine, reset, preamp, bias, tap_lag and the preamplifier headroom sweep; the crossed-corner configuration |
| layout/ | the slice's Magic script and its make fragment |
| flow/ | the logic's flow script, its configuration, SDC, pin placement and reports, and the gate-level power run |
| shaflash/ | measurement code, the benches' post-processing, the headroom check and plots |
| signoff/ | the two sign-off configurations (the converter's, of kind models, and the drawn slice's, of kind analog), the locked limits and the pending list |
| doc/ | design review, design notes and failures, CPU table |
| tests/ | unit tests; inputs written here are in tests/cases/, planted faults in tests/faults/ |
