# Logic

The logic wakes the converter up, finds the 63 comparator trims and turns the thermometer code into a binary code. It is synthesisable SystemVerilog in rtl/, with shaflash_logic on top of two blocks: cal_controller (falling-edge registers on a gated clock, rtl/clock_gate.sv) and thermo_decoder (rising-edge registers on clk_logic itself). In the converter's decks it runs inside ngspice through d_cosim, as a library that Verilator builds from the same RTL.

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

The latches evaluate while the clock is high and reset while it is low, and each NOR output latch holds its decision until the next evaluation overturns it. Every register in cal_controller is clocked on the falling edge, so a new trim is written while the latches are in reset and has half a period to settle before the next strobe.

After reset is released we count N_SETTLE falling edges (6 by default) with sel high. If cal_en is 1, cal goes high on the first of them so that the half-unit cell has settled before the first decision. The next five falling edges each make one decision on all 63 comparators in parallel, MSB first. The search works on the offset-binary code u = t + 16, which starts at 10000 (t = 0) as the first trial. At the decision for bit b, u[b] takes that comparator's dout straight from the input pin and, for b > 0, u[b-1] is set for the next trial. A decision of 1 keeps the bit, because with both inputs on the tap it means the threshold is too low and a larger u raises it. On the edge of the last decision cal goes low and sel goes low. With cal_en at 0 there is no search, and sel goes low on the last settling edge with every trim at zero.

For example, a comparator whose offset needs a trim of +0.9 step sees trials 0, 8, 4, 2 and 1 and decides 1, 0, 0, 0, 1, ending at t = 1. One that needs -0.9 step sees 0, -8, -4, -2, -1 and ends at -1. Both are left 0.1 step from zero.

The search rounds only if the half-unit cell lowers the comparator's threshold by half a step while cal is high, that is, if it acts as a trim of t - 0.5. With that polarity the final trim is the nearest step to the offset and the residual is within half a step. With the opposite polarity the residual grows to between half a step and one and a half steps.

### Conversion

Conversion runs on the rising edge alone. Since the NOR latch still holds the decision of strobe k when strobe k+1 comes, the rising edge k+1 registers dout straight from the comparators into dout_rise. That leaves the decision almost a whole period to reach the logic, instead of the half period a falling-edge register would give, and no path runs from a falling-edge register through logic into a rising-edge one. The ones are then counted in eight groups of up to eight bits on the next rising edge and summed on the one after. A popcount does not care where the ones are, so bubbles in the thermometer code do not upset it.

The capture has a hold requirement as well: the new decision of strobe k+1 must reach dout after the logic's clock edge k+1 has taken the old one. Both clocks come from the gate in the clock driver, clk_logic through two small inverters and the latches' clock through the large tree and the column wire, and a latch takes hundreds of ps to decide, so the margin is wide in the converter's decks (the wake bench at tt converts with no code error, see Results). The flow must check it with the logic's clock tree in place and the slice's earliest decision as the input delay on dout.

The flag converting marks the samples that count. It is set two falling edges after sel goes low, because the first strobe after the inputs return to vin comes 2.5 ns after the switches move and the switches kick the pin, so that sample is dropped. converting is a falling-edge register and goes straight into the rising-edge register converting_rise, with no logic in between, and it no longer changes once conversion has started. It then rides along with the samples and becomes valid.

### Clock gating

Once converting is set, no register of cal_controller changes until the next reset, so their clock is gated off. clock_gate holds the PDK's clock-gating cell sky130_fd_sc_hd__dlclkp_1 when SHAFLASH_SKY130_CELLS is defined (the flow defines it), and otherwise a model of it for Verilator and Icarus: a latch that is open while clk is low, and gated_clk = clk AND the latched enable. The enable is ~converting.

Note that the gated registers are falling-edge ones, so the gated clock parks low, and a register sees a falling edge only if the enable was latched high at the rising edge before it. The edge that sets converting still passes, because the latch takes the new enable only in the low phase after that edge, and the high phase that follows is then blocked. Every falling edge from the first after reset up to the one that sets converting reaches the registers (13 with cal_en at 1, 8 with cal_en at 0), and none after it. The enable is launched by a falling edge and latched at the next rising edge, a half-cycle path through one inverter.

The gate has no reset of its own. When en falls, resetn clears converting at once, and the clock driver stops clk_logic low, so the latch is open and follows the enable back to 1. The next wake-up therefore starts with the gate open whatever phase en rises in.

| Register | Clock | Bits | Function |
|---|---|---|---|
| settled, settle_count | gated, falling | 1 + 3 | settling count |
| decide | gated, falling | 5 | one-hot, the bit under decision |
| cal, on_vin | gated, falling | 2 | cal, and sel kept as its complement |
| trim | gated, falling | 315 | trims, held as t |
| on_vin_settled, converting | gated, falling | 2 | on_vin one and two falling edges later |
| dout_rise, converting_rise | rising | 64 | conversion sample and its flag |
| group_count, converting_counted | rising | 32 + 1 | group counts |
| code, valid | rising | 7 | outputs |

That makes 432 flip-flops, of which 104 are clocked while converting, plus the clock-gating cell. Synthesis finds one group_count bit constant (the last group has seven bits), so the netlist holds 431 and 103 (see Results). The clock pins of the 103 are most of the logic's power while converting, and the flow's power report gives the figure.

Every register resets to zero. That is why sel is held as its complement (on_vin) and the trims as t rather than u: a simulator that starts with all registers at zero and reset already low shows the reset outputs even though it never sees a reset edge (see Simulating the reset below).

## Wake-up timing

Counted from the rising edge R0 on which resetn is released, with falling edge Fn between Rn-1 and Rn:

| Event | Edge |
|---|---|
| cal high | F1, the first falling edge |
| decisions for bits 4 to 0 | F7 to F11, on the samples of R6 to R10 |
| cal low, sel low | F11 |
| first sample on vin, dropped | R11 |
| first sample counted | R12 |
| converting, the last edge of the gated clock | F13 |
| dout_rise and converting_rise, group counts, code | R13, R14, R15 |
| valid high with the first calibrated code | R15 |

With cal_en at 0, sel goes low at F6, converting is set at F8 (the last gated edge) and valid rises at R10.

The latency did not change. The earlier revision took the sample into a falling-edge register and then into a rising-edge one, and the single rising-edge register now takes it on the same rising edge as that second register did:

| Latency | Earlier revision | This revision |
|---|---|---|
| strobe Rn to code | Fn+1, Rn+1, Rn+2, code at Rn+3 | Rn+1, Rn+2, code at Rn+3 |
| reset release to valid, cal_en at 1 | R15 | R15 |
| reset release to valid, cal_en at 0 | R10 | R10 |

So the first calibrated code appears 15 cycles (75 ns) after reset is released, and the wake bench reads 92 ns from en at tt with the synchroniser and the clock driver (see Results).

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

`make logic logic-lint logic-glue-check` passes on this revision, and `verilator --lint-only -Wall` is clean on the RTL and on both wrappers. The glue did not change, since the ports did not.

Yosys (`read_slang` of the four RTL files, `synth -top shaflash_logic`, `stat`) gives 1,102 generic cells with 431 flip-flops, 328 on the falling edge behind the gate and 103 on the rising edge, and one latch, the gate's model. With SHAFLASH_SKY130_CELLS defined and the PDK's tt Liberty read as a library, the latch becomes one sky130_fd_sc_hd__dlclkp_1, and dfflibmap and abc then map the logic onto 1,498 cells and 16,790 um2 (328 dfrtn_1, 103 dfrtp_1), before buffering, clock tree and taps. The revision before had 493 flip-flops, 390 of them on the falling edge and all of them clocked in every cycle.

A self-checking testbench (in a scratch folder, not kept) ran the logic with 63 ideal comparators, whose threshold is tap + step x (t - offset - cal/2) with a step of a quarter LSB and offsets from -16.4 to +15.4 steps. Their decisions land on dout 0.6 ns after the strobe on the taps and 4 ns after it on vin, so a conversion sample reaches the logic after the falling edge, and the testbench drives a new input code at every strobe. It checks every output for unknowns, every code against the sample three rising edges earlier, the edge of valid, each residual t - offset and the number of falling edges of the gated clock. It ran the same cases in Icarus and in Verilator with --timing, with no error in either:

| Case | Trims | First valid | Gated falling edges |
|---|---|---|---|
| wake-up, reset released 0.1 ns after R0 | all within half a step (+0.9 gives 1, -0.9 gives -1, +15.4 gives 15, -16.4 gives -16) | R15 | 13 |
| en falls in the high phase after R9, in the search, and wakes again, released 1.9 ns after R0 | all within half a step | R15 | 13 |
| en falls in a low phase of conversion, wakes with cal_en at 0 and zero offsets | all zero | R10 | 8 |
| en falls in a low phase of the settling count, wakes, released 2.3 ns after R0 | all within half a step | R15 | 13 |
| decisions on vin 150 ps after the strobe | all within half a step | R15 | 13 |

At each power-down the outputs took their reset values at once (sel 1, cal 0, valid 0, trims zero), and no gated edge came after converting in 27 to 47 cycles of conversion per case. The testbench fails when the enable is tied high (40 gated edges in the last case) and when the capture is delayed by one edge (161 code errors).

The d_cosim glue was run alone in ngspice with the libraries built from commit 44e705b (a scratch deck, not kept): a 200 MHz clock, resetn released 0.1 ns after a rising edge, cal_en at 1, and the 63 douts driven as a random thermometer code that changes 0.8 ns after every rising edge. sel and cal were right at every edge, trim0 and trim40 ended at the values that the douts at F7 to F11 give (15 and 0), valid rose at R15, and all 25 codes with valid high equalled the thermometer count of the sample three rising edges earlier. The run of 40 cycles took 3.9 s.

The wake bench at tt (`signoff sim signoff/shaflash.toml wake --corner tt`, with the libraries built from commit 44e705b, whose logic differs from this revision's in comments only) gave:

| Figure | Logic of 44e705b | CI run of 07f8bbd |
|---|---|---|
| wake.wake_ns | 92.0 | 92.0 |
| wake.code_errors, of 31 codes checked | 0 | 0 |
| wake.active_mw | 15.14 | 15.14 |

The run took 11.4 minutes of wall time. d_cosim draws no power for the logic, so active_mw can't show the gating. The wake bench was not run at the other corners, and neither were the ramp and the sine.

## Simulating the reset

The registers have an asynchronous reset, which a simulator runs on the falling edge of resetn. A testbench that holds resetn low from time zero, with no edge and no clock, leaves every output unknown in Icarus. The first Icarus run of the scratch testbench did exactly that. A reset test must therefore assert reset with an edge or run the clock while reset is held, as the converter does while its synchroniser is still counting. Under d_cosim, Verilator starts every register at zero, which equals the reset state, so the outputs are right from the first evaluation.

The gate's latch has no reset and starts unknown in Icarus. It takes the enable, which reset holds at 1, in the first low phase of the clock, so a reset test that runs the clock sees no unknown on the gated clock after that. While the clock is high with the latch unknown, the gated clock is unknown too, but the falling-edge registers are held by the reset. An Icarus run that asserts reset with an edge while the clock is high shows exactly that: the outputs are known at once, the gated clock from the first low phase on, and nothing is unknown after the release (scratch testbench, not kept).

## Design failures

### Wide ports do not build under vlnggen

The first wrapper had one 66-bit input port and one 324-bit output port. vlnggen wrote `VL_DATA(W,in_bits,65,0,3)` into its headers and the shim failed to compile, because the ngspice-45 shim reads and writes each port as one integer with `1 << bit`. That works up to 32 bits only. The wrapper now cuts both vectors into slices of 22 and 27 bits, which keeps the node order of the whole vectors (run in build/work/logic/vl1).

### A wide dac_bridge fails

With all 324 outputs in one dac_bridge array, ngspice-45 crashed while reading the deck. Single bridges of growing width showed that 199 ports work, 200 ports stop the run with "realloc: can't allocate -2147483648 bytes", and 300 ports crash. The outputs are now bridged a comparator at a time. Narrow bridges are also faster: two arrays of 162 ports took 11.5 s for the glue-alone run against 3.4 s for 5-port arrays (runs in build/work/logic/tb).

### Icarus could not elaborate the search loop

The first cal_controller indexed the packed trim array with a loop variable on the left-hand side, and thermo_decoder filled one packed array from several always_comb loops. Verilator and Yosys took both, but Icarus refused the first and warned on the second. Both now use generate loops with constant indices, and the group counts are separate signals (run in build/work/logic/iv).

### An instance named cell does not parse

The first clock_gate named its dlclkp instance `cell`, which Verilator and Icarus took, since the instance sits in the branch that they do not read. With SHAFLASH_SKY130_CELLS defined, read_slang in Yosys stopped on it, because cell is a keyword of SystemVerilog configurations. The instance is now gating_cell (run in build/work/gate).
