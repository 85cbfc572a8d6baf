# Logic

The logic wakes the converter up, finds the 63 comparator trims and turns the thermometer code into a binary code. It is synthesisable SystemVerilog in rtl/, with shaflash_logic on top of two blocks: cal_controller (falling-edge registers) and thermo_decoder (rising-edge registers). In the converter's decks it runs inside ngspice through d_cosim, as a library that Verilator builds from the same RTL.

## Ports

| Port | Direction | Width | Reset value | Function |
|---|---|---|---|---|
| clk_logic | in | 1 | | gated clock, same phase as clk |
| resetn | in | 1 | | asynchronous assertion, release synchronised to a rising edge outside the logic |
| cal_en | in | 1 | | static: 1 calibrates at every wake-up, 0 keeps every trim at zero |
| dout | in | 63 | | latch outputs, dout[k-1] belongs to tap k, 1 when the input is above the tap |
| trim | out | 63 x 5 | 0 | two's-complement trim t of each comparator, -16 to +15 |
| cal | out | 1 | 0 | half-unit cell on, during the search |
| sel | out | 1 | 1 | 1 ties every comparator to its own tap, 0 to vin |
| valid | out | 1 | 0 | code comes from a sample taken with sel = 0 |
| code | out | 6 | 0 | number of ones among the 63 douts |

## Operation

The latches evaluate while the clock is high and hold dout through the low phase. Every register in cal_controller is clocked on the falling edge, so a new trim is written while the latches are in reset and has half a period to settle before the next strobe.

After reset is released we count N_SETTLE falling edges (6 by default) with sel high. If cal_en is 1, cal goes high on the first of them so that the half-unit cell has settled before the first decision. The next five falling edges each make one decision on all 63 comparators in parallel, MSB first. The search works on the offset-binary code u = t + 16, which starts at 10000 (t = 0) as the first trial. At the decision for bit b, u[b] takes that comparator's dout straight from the input pin and, for b > 0, u[b-1] is set for the next trial. A decision of 1 keeps the bit, because with both inputs on the tap it means the threshold is too low and a larger u raises it. On the edge of the last decision cal goes low and sel goes low. With cal_en at 0 there is no search, and sel goes low on the last settling edge with every trim at zero.

For example, a comparator whose offset needs a trim of +0.9 step sees trials 0, 8, 4, 2 and 1 and decides 1, 0, 0, 0, 1, ending at t = 1. One that needs -0.9 step sees 0, -8, -4, -2, -1 and ends at -1. Both are left 0.1 step from zero.

The search rounds only if the half-unit cell lowers the comparator's threshold by half a step while cal is high, that is, if it acts as a trim of t - 0.5. With that polarity the final trim is the nearest step to the offset and the residual is within half a step. With the opposite polarity the residual grows to between half a step and one and a half steps.

The same falling edge that samples the trims also takes dout_fall, the copy of dout used for conversion, together with a flag that is 1 when sel was 0 during the high phase just ended and during the one before it. The first sample after the inputs return to vin is taken 2.5 ns after the switches move, which kick the pin, so it is dropped (on_vin_settled holds on_vin for one more falling edge). In thermo_decoder, dout_fall is registered again on the rising edge with no logic in between, so no path runs from a falling-edge register through logic into a rising-edge register. The ones are then counted in eight groups of up to eight bits on one rising edge and summed on the next. A popcount does not care where the ones are, so bubbles in the thermometer code do not upset it. The flag rides along and becomes valid.

| Register | Edge | Bits | Function |
|---|---|---|---|
| settled, settle_count | falling | 1 + 3 | settling count |
| decide | falling | 5 | one-hot, the bit under decision |
| cal, on_vin | falling | 2 | cal, and sel kept as its complement |
| trim | falling | 315 | trims, held as t |
| on_vin_settled | falling | 1 | on_vin one falling edge later |
| dout_fall, converting_fall | falling | 64 | conversion sample and its flag |
| dout_rise, converting_rise | rising | 64 | the same, on the rising edge |
| group_count, converting_counted | rising | 32 + 1 | group counts |
| code, valid | rising | 7 | outputs |

Every register resets to zero. That is why sel is held as its complement (on_vin) and the trims as t rather than u: a simulator that starts with all registers at zero and reset already low shows the reset outputs even though it never sees a reset edge (see Simulating the reset below).

## Wake-up timing

Counted from the rising edge R0 on which resetn is released:

| Event | Edge |
|---|---|
| cal high | F1, the first falling edge |
| decisions for bits 4 to 0 | F7 to F11, on the samples of R6 to R10 |
| cal low, sel low | F11 |
| first sample on vin, dropped | R11 |
| first sample counted | R12 |
| dout_fall, flag | F13 |
| dout_rise, group counts, code | R13, R14, R15 |
| valid high with the first calibrated code | R15 |

So the first calibrated code appears 15 cycles (75 ns) after reset is released, and the wake bench reads 92 ns from en at tt and ff_hot with the synchroniser and the clock driver. A code follows the sample of rising edge R three rising edges later. With cal_en at 0, sel goes low at F6 and valid rises at R10.

## d_cosim

The logic runs in d_cosim as two instances of the same RTL on the same inputs, each driving part of the outputs. One instance would need 390 ports, and ngspice-45's parser of XSPICE instance lines keeps every token of a line in a table of 512 entries, with no bound check, while it reads the line twice. A line of more than about 250 ports therefore writes past the table into the simulator's own statics: the flag that turns command completion off and the roots of the completion trees, and the XSPICE circuit pointer. That was the cause of the faults at start-up that some converter runs met (doc/notes/integration.md). Each instance now has 231 or 235 ports.

rtl/shaflash_logic_cosim_high.v and rtl/shaflash_logic_cosim_low.v wrap the logic for d_cosim, both through rtl/shaflash_logic_vectors.sv, which sees the logic as one 66-bit input vector and one 324-bit output vector. Each part passes on its own share of the outputs, highest bit first, as in a Verilog concatenation:

| Part | Vector | Width | Content |
|---|---|---|---|
| both | in_bits | 66 | {dout[62:0], cal_en, resetn, clk_logic} |
| high | out_bits | 164 | {trim[62][4:0], ..., trim[32][4:0], cal, sel, valid, code[5:0]} |
| low | out_bits | 160 | {trim[31][4:0], ..., trim[0][4:0]} |

The vectors leave the wrappers cut into slices: three of 22 bits (in_bits_2 to in_bits_0), one of 24 and five of 28 bits in the high part (out_bits_5 to out_bits_0), and five of 32 bits in the low part, highest slice first. The shim that vlnggen compiles in ngspice-45 handles ports of at most 32 bits. Verilator lists the ports of its model by width class first and declaration order second, so slices that all fall in the 17 to 32 bit class keep their declared order, and the d_cosim node lists read as the whole vectors. The build checks that order in the generated headers.

Each part is a library of its own, because the shim keeps its last outputs in statics. d_cosim loads its libraries with RTLD_GLOBAL and vlnggen names every model Vlng, so the second library's calls bind to the first library's model unless it is linked with -Bsymbolic. The build links each part again that way. With the split glue and libraries linked as vlnggen links them, 137 of the 324 outputs differed from the single instance's in a 250 ns run of the glue alone with 63 random dout patterns; linked with -Bsymbolic, every output matched the single instance's exactly (both runs in a scratch folder, not kept).

circuits/logic.sp is generated by tools/gen_logic_glue.py and holds the subcircuit

```
.subckt logic dout62 ... dout0 cal_en resetn clk_logic trim62_4 ... trim0_0 cal_l sel_l valid_l code_l5 ... code_l0
```

with one adc_bridge array for the 66 inputs, the two d_cosim instances, and one dac_bridge array a comparator for the trims plus one for cal, sel, valid and code. Every delay, edge and level is set in the file:

| Model | Setting | Value |
|---|---|---|
| adc_bridge | in_low, in_high | vdd/2 - 50 mV, vdd/2 + 50 mV |
| adc_bridge | rise_delay, fall_delay | 5 ps |
| d_cosim | delay | 300 ps, standing for the registers' clock-to-output time |
| d_cosim | queue_size | 256 |
| d_cosim | irreversible | 2 for the high part, 3 for the low part (two instances can't share a place) |
| dac_bridge | out_low, out_high, out_undef | 0, vdd, vdd/2 |
| dac_bridge | t_rise, t_fall | 50 ps |

The libraries are named as "$ROOT/build/logic/high/shaflash_logic_cosim_high.so" and its low twin, and the sign-off command replaces $ROOT by the project's root. The path must stay in double quotes. ngspice lowers the case of an unquoted or single-quoted string in a .model line, and then fails with an expression error on the path. In double quotes the case is kept, with and without ngbehavior=hsa. This was checked with the project copied to /tmp/CaseTest/ShaFlash, built there with rtl/logic.mk and simulated with the same deck.

Note that a library that is not found does not stop ngspice. d_cosim prints a message and the run goes on with every output at 0, so sel is low and valid never rises. The sign-off command treats the message as an error.

The glue's outputs are all 0 at the operating point, because d_cosim starts every output at 0. They take their reset values (sel high) 0.35 ns after the first input event.

## Build

rtl/logic.mk is included by the project's Makefile, which runs from the root.

| Target | Action |
|---|---|
| logic | build/logic/PART/shaflash_logic_cosim_PART.so for the parts high and low, with `ngspice vlnggen` in build/logic/PART and linked again with -Bsymbolic, remade when an RTL file changes |
| logic-lint | `verilator --lint-only -Wall` on the RTL and each wrapper |
| logic-glue-check | regenerates the glue into build/logic and compares it with circuits/logic.sp |

vlnggen names the library after the first .v argument, so the wrapper goes first, and each part builds in a folder of its own. It exits with 0 even when Verilator fails, so the rule removes the library before the build and checks for it afterwards. Verilator gets `--x-initial 0`. A part takes about 18 s to build.

## Results

`verilator --lint-only -Wall` is clean on the RTL and on both wrappers. `yosys -p "read_slang rtl/*.sv; synth -top shaflash_logic; stat"` gives 1,161 generic cells, of which 493 are flip-flops (390 on the falling edge, 103 on the rising edge). Mapped onto sky130_fd_sc_hd at tt with dfflibmap and abc, it gives 1,560 cells and 18,300 um2, two thirds of it in flip-flops, before buffering, clock tree and taps.

A scratch deck checked the glue with ideal comparators: `.param vdd=1.8`, a 200 MHz PULSE clock, resetn released 0.1 ns after a rising edge, cal_en at 1, and 63 B-source comparators whose threshold is tap + step x (t - offset - cal/2), latched on the rising edge by XSPICE flip-flops. The trims come back through the dac bridges. Offsets were spread over -16.4 to +15.4 steps, with comparator 0 at +0.9 and comparator 1 at -0.9. After calibration vin is held at the middle of a chosen code for each sample.

| Edge | sel | cal | trim0 | trim1 | valid | code | vin at this edge (code) |
|---|---|---|---|---|---|---|---|
| R0 | 1 | 0 | 0 | 0 | 0 | 0 | - |
| R1 to R6 | 1 | 1 | 0 | 0 | 0 | - | - |
| R7 | 1 | 1 | 8 | -8 | 0 | - | - |
| R8 | 1 | 1 | 4 | -4 | 0 | - | - |
| R9 | 1 | 1 | 2 | -2 | 0 | - | - |
| R10 | 1 | 1 | 1 | -1 | 0 | - | - |
| R11 | 0 | 0 | 1 | -1 | 0 | - | 0 |
| R12 | 0 | 0 | 1 | -1 | 0 | - | 63 |
| R13 | 0 | 0 | 1 | -1 | 0 | - | 31 |
| R14 | 0 | 0 | 1 | -1 | 1 | 0 | 32 |
| R15 | 0 | 0 | 1 | -1 | 1 | 63 | 1 |
| R16 | 0 | 0 | 1 | -1 | 1 | 31 | 62 |
| R17 | 0 | 0 | 1 | -1 | 1 | 32 | 17 |

sel, cal and the trims are read just before each rising edge, and valid and code 2 ns after it. The residual t - offset was within half a step on all 63 comparators (the worst was -0.50 on a comparator placed exactly on a half step, with the tie going down). The 13 codes with valid high all matched the sample three edges earlier. valid rose 70.2 ns after resetn. With cal_en at 0 the trims stayed at zero, sel fell at F6 and valid rose at R9.

The run of 30 cycles took 6.7 s of CPU (0.22 s a cycle) with the step held to 10 ps. The glue alone, with the douts driven by sources, took 3.4 s (0.11 s a cycle). Most of that is the bridges' work at every time point, so it scales with the number of time points rather than with the logic.

## Simulating the reset

The registers have an asynchronous reset, which a simulator runs on the falling edge of resetn. A testbench that holds resetn low from time zero, with no edge and no clock, leaves every output unknown in Icarus. The first Icarus run of the scratch testbench did exactly that. A reset test must therefore assert reset with an edge or run the clock while reset is held, as the converter does while its synchroniser is still counting. Under d_cosim, Verilator starts every register at zero, which equals the reset state, so the outputs are right from the first evaluation.

## Design failures

### Wide ports do not build under vlnggen

The first wrapper had one 66-bit input port and one 324-bit output port. vlnggen wrote `VL_DATA(W,in_bits,65,0,3)` into its headers and the shim failed to compile, because the ngspice-45 shim reads and writes each port as one integer with `1 << bit`. That works up to 32 bits only. The wrapper now cuts both vectors into slices of 22 and 27 bits, which keeps the node order of the whole vectors (run in build/work/logic/vl1).

### A wide dac_bridge fails

With all 324 outputs in one dac_bridge array, ngspice-45 crashed while reading the deck. Single bridges of growing width showed that 199 ports work, 200 ports stop the run with "realloc: can't allocate -2147483648 bytes", and 300 ports crash. The outputs are now bridged a comparator at a time. Narrow bridges are also faster: two arrays of 162 ports took 11.5 s for the glue-alone run against 3.4 s for 5-port arrays (runs in build/work/logic/tb).

### Icarus could not elaborate the search loop

The first cal_controller indexed the packed trim array with a loop variable on the left-hand side, and thermo_decoder filled one packed array from several always_comb loops. Verilator and Yosys took both, but Icarus refused the first and warned on the second. Both now use generate loops with constant indices, and the group counts are separate signals (run in build/work/logic/iv).
