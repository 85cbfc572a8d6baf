# Logic through the OpenROAD flow

The logic (shaflash_logic in rtl/) goes through the kit's stock OpenROAD flow on sky130hd by one script,
`bash flow/run.sh`, which the command bench flow runs and `python3 -m shaflash.flow` reads. Yosys reads
the SystemVerilog with read_slang and the macro SHAFLASH_SKY130_CELLS, so the calibration registers'
clock gate is the kit's sky130_fd_sc_hd__dlclkp_1. The flow places and routes the logic as a strip
beside the comparator column, times it at a slow and a fast corner with a 5% derate, and the script then
reports slack, violations and power from the routed database. `make flow` (flow/flow.mk) runs the same
two commands.

| File | Content |
|---|---|
| flow/config.mk | the flow's variables: sources, corners, floorplan, repair margins |
| flow/shaflash_logic.sdc | clock, dout window, reset and output budgets, derate |
| flow/pins.tcl | pin placement along the strip |
| flow/post_cts.tcl | timing repair after the clock tree, with the SDC read again |
| flow/signoff_reports.tcl | slack per corner, antenna check and power from 6_final.odb and 6_final.spef |
| flow/activity_power.sh | power at tt from gate-level simulations of the conversion (Power) |
| flow/activity_tb.v | their testbench: reset, calibration and a -1 dBFS tone on ideal comparators |
| benches/dout_timing.sp | development deck for dout's timing window (bench dout_timing, no row) |

## Corners

The flow times the strip at two corners, and its repair works at both (CORNERS = slow fast).

| Flow corner | Liberty | Converter corner |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss_cold (1.62 V, -40 C, less the header's drop) |
| fast | sky130_fd_sc_hd__ff_100C_1v95 | ff_hot (1.98 V, 125 C) |
| typical, power only | sky130_fd_sc_hd__tt_025C_1v80 | tt |

The kit's cells are slower cold than hot at 1.6 V, and faster hot than cold at 1.95 V: an inv_2 rises
in 27 ps at ss_100C_1v60 and 34 ps at ss_n40C_1v60 with the smallest load, and in 12 ps at ff_100C_1v95
against 13 ps at ff_n40C_1v95. We therefore take the cold ss view and the hot ff view, which are also
the converter's ss_cold and ff_hot. The derate is set_timing_derate 0.95 early and 1.05 late on every
cell and net. HOLD_SLACK_MARGIN is 0.1 ns and SETUP_SLACK_MARGIN 0.05 ns.

## Floorplan

The strip is 3458.7 um long, 63 slices of 54.9 um, and 43.52 um wide, with twelve rows of cells. Twelve
rows are the fewest that the stock power grid takes, because its met5 straps (1.6 um on a 27.2 um pitch
from 13.6 um) need 28.8 um of core. The strip runs along the column's side, and slice k's lines leave
it on the lower edge over that slice, so no dout or trim line runs farther than its own slice.

| Pins | Edge | Layer | Position |
|---|---|---|---|
| dout[k] | lower (column side) | met2 | 54.9 k + 20.0 um |
| trim[k][4:0] | lower (column side) | met2 | 54.9 k + 24.6 um, then one every 2.76 um, bit 4 first |
| clk_logic, resetn, cal_en, sel, cal, valid, code[5:0] | near end (x = 0) | met3 | from 6.1 um up, 1.36 um apart |

The near end is the end of the column that the clock driver feeds. Synthesis flattens the packed trim
port, so trim[k][b] is the strip's pin trim[5 k + b].

## Constraints

clk_logic has a period of 5 ns. Every input and output delay is given against its rising edge, with the
clock tree propagated once it is built.

| Port | Constraint | Value | From |
|---|---|---|---|
| dout[62:0] | input delay, min and max | 0.35 ns, 1.70 ns | dout_timing bench, below |
| dout[62:0] | input transition | 1.30 ns | slowest dout rise, 10 to 90%, ss_cold |
| resetn | input delay, min and max | 0.38 ns, 0.82 ns | dout_timing bench, release after a clk_logic edge |
| cal_en | false path | | a pin that holds through every wake-up |
| trim, cal, sel | output delay, max | 1.0 ns | budget for the trim lines and the clock driver's sel and cal buffers to settle before the strobe |
| code, valid | output delay, max | 1.0 ns | budget for the output clamps |
| every output | load | 20 fF | a trim line's local inverter (5 um of gate) and a short wire |
| clk_logic | driving cell | clkbuf_16 | see Design failures |

A decision leaves the NOR latch after its strobe and stays on dout through the reset phase, so the
rising edge after the strobe takes it a whole period later with no exception in the SDC. The
falling-edge registers of the calibration take dout half a period after the strobe, which the same
input delays also time.

## dout timing

The flow needs dout's earliest and latest time after the strobe, as the logic's pin sees it. The deck
benches/dout_timing.sp holds the clock driver with the latch clock column of the top (four sections of
5 ohm and 50 fF), the bias, and 17 comparator slices on their schematics. The other 46 latches load the
column with their local clock inverter only. Four slices convert, each with its input changing sign at
every falling edge, so dout toggles on every strobe:

| Slice | Input about the threshold | Column section | dout line |
|---|---|---|---|
| large_near | +-200 mV | 1 (nearest the driver) | 20 um of met2 and a 2 fF pin |
| small_near | +-1 mV | 1 | 20 um and 2 fF |
| large_far | +-200 mV | 4 (farthest) | 150 um and 5 fF |
| small_far | +-1 mV | 4 | 150 um and 5 fF |

The line is 0.89 ohm and 0.136 fF per um of met2 (the platform's wire model), as a pi section. 150 um
is the slice's full height, the longest run that a dout line can have with the floorplan above. Each
time is taken at vdd/2 on the logic's pin and counted from vdd/2 on the rising clk_logic edge of the
same strobe, over four strobes from 62.5 ns on (en rises at 11.3 ns, the bias has settled).

The schematic slice has a threshold of its own (no mismatch), which at ff_hot lies 1.75 mV above the tap,
so a plain +-1 mV about the tap never flipped there. Thirteen further slices with steady inputs 0.5 mV
apart about tap + vos find the threshold to 0.25 mV, and the small inputs sit at tap + vos +- 1 mV.
vos is set per run with `--at vos=VALUE`. With 1 mV steps at vos = 0 the threshold came out at 0.5 mV
at tt, ss_cold and ss_hot and 1.5 mV at ff_hot, which set the vos of the runs below.

| Corner | Run | Threshold | Earliest | Latest | Slowest dout rise (10 to 90%) | Strobe after clk_logic | resetn after clk_logic |
|---|---|---|---|---|---|---|---|
| tt | --at vos=0.0005 | 0.75 mV | 0.42 ns | 0.98 ns | 0.81 ns | -25 to -21 ps | 0.49 ns |
| ss_cold | --at vos=0.00025 | 0.00 mV | 0.57 ns | 1.63 ns | 1.30 ns | -69 to -66 ps | 0.82 ns |
| ss_cold | 1 mV steps, vos = 0 | 0.5 mV | 0.57 ns | 1.70 ns | 1.30 ns | -69 to -66 ps | 0.82 ns |
| ss_hot | --at vos=0.0005 | 0.77 mV | 0.62 ns | 1.34 ns | 1.02 ns | -39 to -36 ps | 0.71 ns |
| ff_hot | --at vos=0.0015 | 1.75 mV | 0.35 ns | 0.71 ns | 0.60 ns | -20 to -16 ps | 0.38 ns |

All runs are `signoff sim signoff/shaflash.toml dout_timing --corner CORNER` of this revision, with the
schematics of clock_driver, bias, input_switch, preamp and latch. The earliest time is always the large
input on the short line at the near end, and the latest the 1 mV input on the long line at the far end,
on a rising dout: the NOR stage pulls up through two 0.84 um PMOS in series, and falls in 0.24 to
0.47 ns. The SDC takes 0.35 ns (ff_hot) and 1.70 ns (ss_cold, the larger of its two runs). The
thresholds are known to 0.25 mV, so a "1 mV" input lies 0.75 to 1.25 mV from the threshold.

The clock driver makes the latch clock (clkl, three inverters of 20 to 340 um from gclk) and clk_logic
(two small inverters from gclk) from the same gated clock, so the strobe is the clk_logic edge shifted
by a fixed amount. The strobe at the slices leads clk_logic at the driver's output by 16 to 69 ps, and
the near and far ends of the column differ by 3 ps. This holds for the clock driver's present
clk_logic stage with the reset bench's 20 fF on it, and must be measured again once that stage drives
the strip's trunk (Design failures). Because both come from gclk, dout and resetn are
launched by the same edge that reaches the logic as clk_logic, and their input delays are counted from
it. The strip's own clock tree then delays the registers' clock, which the flow propagates.

## Results

The figures below come from `FLOW_CORES=1 bash flow/run.sh` and `python3 -m shaflash.flow` on this
revision, whose rtl/ is that of commit c3e9ba4 (the clock-gated logic with its rising-edge capture). The
run took 29 minutes of wall time on one core, 24 of them in global and detailed routing with its
antenna repair. The bench's own run on two cores is recorded at the end of this section.

| Figure | Value |
|---|---|
| cells after synthesis | 1,404, 18,368 um2 (328 dfrtn_1, 103 dfrtp_1, one dlclkp_1) |
| flow.violations (detailed router's DRC markers and antenna nets) | 0 |
| flow.slack_slow_ns, worst setup or hold | -7.38 ns (setup) |
| flow.slack_fast_ns | -0.35 ns (setup) |
| hold at slow and fast | +0.56 ns, +0.19 ns |

The rows slack_slow and slack_fast are therefore missed. The worst paths at each corner:

| Corner | Path | Slack |
|---|---|---|
| slow | decoder.group_count to decoder.code[5], the sum of the eight group counts | -7.38 ns |
| slow | controller.on_vin (falling edge, gated clock) to sel | -3.33 ns |
| slow | resetn to the calibration registers, recovery | +0.01 ns |
| slow | dout to the calibration registers, hold | +0.56 ns |
| fast | controller.trim (falling edge, gated clock) to trim, and likewise sel and cal | -0.35 to -0.25 ns |
| fast | hold, converting to its rising-edge copy | +0.19 ns |

The sum of the group counts runs through a chain of about nine adder cells, and at ss_n40C_1v60 a full
adder takes 0.9 to 1.3 ns, so the second counter stage needs 12 ns against 5. The ones-counter needs more
stages, or a carry-save tree with a short final adder. The falling-edge outputs leave half a period
before the strobe, but the strip's clock tree delays the gated clock by 1.1 ns at the fast corner and
about 3 ns at the slow one, so a trim written on a falling edge reaches its pin after the 1 ns that the
SDC leaves for the line to settle. Either the logic's clock comes from the clock driver ahead of the
latch clock by about the tree's delay, or the trims, sel and cal move to a register whose launch is not
behind the tree.

The bench itself, `signoff sim signoff/shaflash.toml flow` from an empty build/flow on two cores, gave
the same figures and took 16 minutes of wall time (29 minutes of CPU): 2.5 minutes of global routing and
12.3 minutes of detailed routing, most of it in six rounds of antenna repair on the strip's long nets.
That is over the 10 minutes aimed at for CI. The flow reuses its results when nothing has changed, so
`make flow-clean` must come before a run that should start from scratch.

## Power

The logic's power at tt sizes its stand-in on vddl in the converter's benches, so it is taken from
the activity of a real conversion as well as from OpenSTA's vectorless estimate. Both use the routed
6_final.odb with 6_final.spef and sky130_fd_sc_hd__tt_025C_1v80, with the SDC as the flow reads it.

### Vectorless estimate

flow/signoff_reports.tcl sets dout toggling on half the strobes, cal_en and resetn high, and the gated
clock and every register behind it idle, then lets OpenSTA propagate the activity through the logic.
From `FLOW_CORES=1 bash flow/run.sh` of this revision:

| Group | Internal | Switching | Leakage | Total |
|---|---|---|---|---|
| sequential | 1.23 mW | 0.22 mW | 5.8 nW | 1.45 mW |
| combinational | 4.52 mW | 7.50 mW | 10.9 nW | 12.0 mW |
| clock | 0.76 mW | 1.34 mW | 0.5 nW | 2.09 mW |
| total (flow.power_mw) | 6.51 mW | 9.05 mW | 17.2 nW | 15.6 mW |

Leakage at the fast corner (ff_100C_1v95) is 39.6 uW, 22.7 uA at 1.95 V (flow.leakage_fast_ua). This
is the strip powered; in power-down the header cuts it.

By instance, the ones-counter's adders (49 half and 45 full adders and 170 inverters) take 6.8 mW, the
buffers that placement put on the long nets 3.0 mW, the clock tree 1.8 mW, the 63 rising-edge dout
registers 0.78 mW and the hold buffers 0.77 mW. The 315 trim registers and the sequencer take nothing,
so the gate works as intended.

### Activity of a simulated conversion

`bash flow/activity_power.sh` simulates the routed netlist 6_final.v in Icarus with the kit's
sky130_fd_sc_hd Verilog models, dumps a VCD of the conversion, and reads it into OpenSTA with
`read_vcd -scope activity_tb/dut` before report_power at tt. It works in build/activity and takes
about ten seconds. It runs the conversion twice:

| Run | Cell models | Delays |
|---|---|---|
| zero delay | functional (FUNCTIONAL) | none, except 50 ps from clock to output in every flop and latch (UNIT_DELAY) |
| timed | with specify blocks | SDF of the routed strip at tt from OpenSTA and 6_final.spef, no derate, max values |

The 50 ps of the zero-delay run keep the registers from racing their own clock, because the clock
tree has no delay there. For the timed run, Icarus cannot find SDF instances whose escaped names hold
dots (450 instances, most of them registers named after the RTL), so the script renames them in copies of the netlist and
the SDF and gives their VCD scopes their names back. The 100 antenna diodes have no Verilog model in
the netlist and are the only SDF entries left out, and Icarus does not run the timing checks.

The testbench flow/activity_tb.v holds cal_en high and releases resetn 0.5 ns after the third rising
edge, so the calibration runs as at a wake-up. The comparators are ideal: dout[k-1] is high when vin
is above tap k = 0.100 + 0.008 k V (k = 1 to 63), changes 0.5 ns after each rising edge and holds
through the cycle. While sel is high a comparator sits on its own tap, its input less its tap is zero
and dout is low, so every trim ends at 10000. The input is a -1 dBFS tone of 61 cycles in 128 samples
at 200 MS/s (0.356 V +- 0.228 V). The VCD opens 1 ns before the fifth rising edge after valid rises
and spans 128 cycles (640 ns), with the conversion running throughout, so the calibration is not in
it. The testbench compares every code with the ideal count of the sample put on dout three rising
edges before, 0.5 ns ahead of the next edge. Both runs calibrated and gave 132 codes with none wrong.

From `bash flow/activity_power.sh` on the flow results above:

| Run | Internal | Switching | Leakage | Total |
|---|---|---|---|---|
| vectorless (above) | 6.51 mW | 9.05 mW | 17.2 nW | 15.6 mW |
| zero delay | 3.35 mW | 3.15 mW | 17.2 nW | 6.50 mW |
| timed | 3.61 mW | 3.76 mW | 17.2 nW | 7.37 mW |

In both runs the VCD annotated 7,371 of the 7,471 signal pins and 2,459 of the 2,481 nets. The 100
pins are the antenna diodes' inputs. The 22 nets are VDD, VSS and the 20 nets of the free-running
clock tree, which OpenSTA takes from the SDC clock (two transitions every 5 ns, as in the VCD).

| Role | Cells | Zero delay | Timed |
|---|---|---|---|
| clock tree (clkbuf, clkload, delaybuf) | 54 | 2.09 mW | 2.09 mW |
| registers and clock gate | 432 | 1.23 mW | 1.24 mW |
| repair buffers (place, rebuffer, clone) | 290 | 0.85 mW | 1.12 mW |
| hold buffers | 303 | 0.88 mW | 0.88 mW |
| port buffers (input, output) | 377 | 0.76 mW | 0.76 mW |
| adders (fa, ha) | 94 | 0.39 mW | 0.66 mW |
| other logic | 786 | 0.30 mW | 0.62 mW |

The largest single cells are the clkbuf_16 of the register clock tree (0.08 to 0.16 mW each) and the
clkbuf_16 output buffers of code[5:3] (0.10 to 0.12 mW). The 328 falling-edge calibration registers
take nothing in either run, because the gated clock stays low.

The simulated figures are well under the vectorless one although the tone toggles dout more than the
estimate assumes, 0.575 transitions per bit and cycle on average against 0.5 (dout[30], next to
mid-scale, changes on 122 of the 128 cycles), because 61 cycles in 128 samples puts successive samples
nearly half a period of the tone apart. The difference is in the ones-counter and the buffers on its
nets. dout is a thermometer code, so at any sample all groups of eight but one hold all ones or all
zeros, and a group count moves between 0 and 8 with little change inside its adders. The vectorless
estimate treats the 63 bits as independent and adds the input densities at every exclusive-or, so its
adder chain gets more than one transition a cycle. The clock tree and the cells on dout follow the
clock's or dout's own activity, so they change little (the hold buffers on dout go from 0.77 to
0.88 mW with dout's higher rate).

The zero-delay run has no glitches, so its combinational part is a lower bound. The timed run adds
0.87 mW of them, in the adders, the other logic and the repair buffers. Icarus treats path delays as
inertial and drops a pulse shorter than a cell's delay, which real cells only partly do, so some
glitch energy can still be missing. We take the timed 7.4 mW as the logic's power while converting at
tt, and 6.5 mW as its floor. Neither covers the calibration after a wake-up or another corner.

The tt setup slack without the derate is -0.95 ns, on the falling-edge outputs trim, sel and cal
against their 1 ns budget (Results). The testbench does not time those pins, and the codes of the
timed run, which go through every register path of the decoder, were all right.

## Design failures

### The stock power grid does not fit eight rows

The first floorplan had eight rows (21.76 um of core). pdngen stopped with PDN-0185, because the
platform's met5 straps need 28.8 um. The strip now has twelve rows, which leaves the cells at about a
fifth of the core, since a narrower strip would need a power grid of our own.

### A packed port under its SystemVerilog name

The first SDC named trim[*][*]. Synthesis flattens trim into trim[314:0], and OpenSTA stopped on the
second subscript (stoi). The SDC and the pin placement now use the flat names.

### A 1 mV input about the tap at ff_hot

In the first dout_timing runs the two 1 mV slices never toggled at ff_hot, because the slice's own
threshold lies 1.75 mV above the tap there. The threshold slices and vos were added, and the 1 mV
inputs are now placed about the threshold.

### The clock driver's last stage cannot drive the strip

With clk_logic driven by an inv_2, which stands for the clock driver's last stage (1 um NMOS, 2 um
PMOS), the first flow run (rtl/ of commit ecad830, before the clock gate) put 2.6 ns between the clock
pin and the root buffer at the slow corner, because the trunk to the root buffer is about 0.37 pF. The
registers' clock then arrived about 4.5 ns after the edge that launches dout and resetn. The flow put
hold buffers on every dout and on resetn, and resetn still missed removal at the rising-edge registers
by 4.5 ns and, behind those buffers, recovery at the falling-edge ones by 1.1 ns. The SDC now drives
clk_logic with clkbuf_16, so the clock driver must get an output stage of that strength for clk_logic
(xgl1 and xgl2 in circuits/clock_driver.sp), and the reset, wake and dout_timing benches must be rerun
with it. This is open.

### The ones-counter is too deep for the slow corner

Both flow runs miss setup at the slow corner by 7.2 to 7.4 ns on the sum of the eight group counts
(Results). This is open in the RTL.

### Falling-edge outputs behind the strip's clock tree

The trims, sel and cal miss their 1 ns settling budget by 0.25 to 0.35 ns at the fast corner, and sel
misses it by 3.3 ns at the slow one (Results). The trims are not among the five worst paths that the
report lists at the slow corner, so their slack there was not read. This is open, in the clock driver or the RTL.

### The logic's power

While converting at tt the logic takes 7.4 mW in the timed simulation (6.5 mW without delays, 15.6 mW
in the vectorless estimate) against the plan's 1.2 mW. The clock tree alone takes 2.1 mW, and the
buffers that the flow adds for the long strip, for hold and for the ports take another 2.8 mW. This is
open, and the stand-in on vddl is not sized from it yet.
