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

RESULTS_TABLE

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
