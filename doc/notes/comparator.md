# Comparator slice

Each of the 63 slices holds an input switch, a preamplifier and a clocked latch with its offset trim. The switch puts vin (conversion) or the slice's own tap (calibration) on the preamp's positive input, and the tap on its negative input through a gate that is always on. The preamp is a pfet_01v8_lvt pair with its well at vdd, loaded by nfet_01v8_lvt diodes, with nfet_01v8 bleed sinks beside them that carry about 90% of each branch. The latch is a PMOS-input regenerative latch that evaluates while clk is high, and a NOR latch holds dout through the reset phase so that the logic can register it on the falling edge.

The trim sits on the latch's pair drains (dn, dp). Every unit is a PMOS capacitor with its source and drain on a trim line, so it loads its node only while the line is high. Bit i puts 2^i units on dp when u_i = 1 and the same number on dn when u_i = 0, where u = t + 16, so 31 units are always in and only their split moves with the code. Local inverters make the complements. A half-unit on dn, switched by cal, lowers the threshold by half a step during calibration, and a half-unit dummy on dp keeps the two nodes equal.

## Ports

| Block | Ports |
|---|---|
| input_switch | vin tap sel selb inp inn vdd vss |
| preamp | inp inn outp outn vbp vbn vdd vss |
| latch | inp inn clk trim4 trim3 trim2 trim1 trim0 cal iso dout vdd vss |
| comparator | vin tap sel selb clk trim4 trim3 trim2 trim1 trim0 cal iso vbp vbn dout vdd vss |

The comparator instantiates x_switch, x_preamp and x_latch and adds 1 fF of wiring on each preamp output.

## Bias

The preamp's sizes assume these two diodes in the bias block.

| Net | Device | Current | Copy in the preamp |
|---|---|---|---|
| vbp | pfet_01v8 W=66 L=0.5 diode | 80 uA | tail W=56 L=0.5 (67.9 uA nominal) |
| vbn | nfet_01v8 W=4 L=1 diode | 20 uA | each bleed W=5.9 L=1 (29.5 uA) |

## Sizes and load

| Block | MOSFETs | Notes |
|---|---|---|
| input_switch | 6 | NMOS 4/0.15, PMOS 2/0.15 in each gate |
| preamp | 7 | pair 16/0.6 in eight fingers, diodes 8/0.15, bleeds 5.9/1, tail 56/0.5 |
| latch | 48 | 9 in the core, 4 resets, 8 in the NOR latch, 12 trim units, 10 in the line inverters, 5 clamps |
| comparator | 61 | |

A clk edge moves 6.8 fC into one latch at tt (3.8 fF, 4.1 fF at ff_hot), so the 63 latches load the clock net with about 240 fF. In reset the latch draws only leakage (12 nA at tt, 0.85 uA at ff_hot). One slice runs 40 clock cycles in 1.9 s of transient time at tt with KLU, gear and `.tran 50p`, which is about 47 ms a cycle, or 3 s a cycle for 63 slices.

## Results at tt

Schematic figures at tt (1.80 V, 27 C), from the scratch decks in build/work/slice/. The preamp figures are taken in the slice, with the latch as its load, at taps 0.100, 0.356 and 0.612 V.

| Figure | 0.100 V | 0.356 V | 0.612 V |
|---|---|---|---|
| preamp gain | 3.07 | 3.74 | 4.72 |
| -3 dB bandwidth, latch in reset | 0.79 GHz | 0.62 GHz | 0.47 GHz |
| -3 dB bandwidth, latch evaluating | 0.64 GHz | 0.51 GHz | 0.38 GHz |
| tail current | 66.8 uA | 65.4 uA | 63.7 uA |
| output common level | 0.517 V | 0.508 V | 0.494 V |
| input-referred noise (estimate from .noise) | 0.63 mV rms | 0.57 mV rms | 0.52 mV rms |

The noise is the output noise of the preamp and switch from .noise, integrated from 1 kHz to 30 GHz and divided by the gain. The latch's own noise is not in it.

| Figure | Value |
|---|---|
| decision for 1 mV at the comparator input, ss_hot | latch nodes split 0.61 to 0.68 ns, dout edge 0.73 to 0.89 ns after clk |
| trim range referred to vin (t = -16 to +15) | -26.4 to +25.5 mV |
| trim step referred to vin | 0.96 to 3.75 mV, mean 1.68 mV, monotonic |
| trim step at the latch input, latch alone | 8.6 mV |
| half-unit cell | -1.0 mV near t = 0, -0.2 mV near t = +-15 |
| threshold with the input rising and falling in 0.25 mV steps | equal (tt and ss_hot), no memory |
| offset before calibration, tt_mm seeds 1 to 12 | 7.2 mV rms (mean 1.8 mV, largest 14.1 mV) |
| switch on-resistance, largest over 0.100 to 0.612 V | 400 ohm (917 ohm at ss_hot) |

## Corners

| Corner | Gain at 0.100 / 0.356 / 0.612 V | Bandwidth, latch in reset | Tail |
|---|---|---|---|
| ss_cold | 4.94 / 7.65 / 24.5 | 0.54 / 0.33 / 0.10 GHz | 63.9 / 62.1 / 59.0 uA |
| ss_hot | 3.17 / 4.20 / 5.47 | 0.57 / 0.43 / 0.31 GHz | 67.0 / 65.6 / 63.8 uA |
| ff_hot | 2.08 / 2.58 / 2.88 | 0.98 / 0.78 / 0.67 GHz | 69.9 / 68.7 / 67.4 uA |

## Headroom

`python3 -m shaflash.headroom` (run by `make test` through tests/test_headroom.py) sweeps the preamp's common input level over 0.100 to 0.612 V with 0 and +-10 mV between the inputs, and prints the smallest V_DS - V_DSAT of every device. It fails below 50 mV, which keeps every device clear of the knee where its output conductance rises and the gain folds, with room for mismatch and layout.

| Device | ss_cold | ss_hot | ff_hot |
|---|---|---|---|
| xtail | 57 mV (0.612 V) | 209 mV (0.612 V) | 660 mV (0.612 V) |
| xinp, xinn | 272 mV (0.100 V) | 103 mV (0.100 V) | 69 mV (0.100 V) |
| xloadp, xloadn | 251 mV (0.612 V) | 348 mV (0.612 V) | 303 mV (0.612 V) |
| xbleedp, xbleedn | 143 mV (0.612 V) | 185 mV (0.612 V) | 150 mV (0.612 V) |

## Design failures

### Tail out of saturation at ss_cold

The first tail (W=6.5, L=0.5) needed about 0.3 V of V_DSAT at ss_cold, and with the input at 0.612 V the pair's source sits at 1.31 V, which left under 10 mV of margin and let the tail current fall to 57.7 uA. The tail is now W=56 (diode W=66), and its margin is 57 mV. The sweep in s_ss_cold.sp showed it.

### Input pair in triode at low input levels

With small diode loads (nfet_01v8 or nfet_01v8_lvt, W=1) the outputs sat at 0.57 to 0.74 V, while at ff_hot the pair saturates only if the outputs stay below about 0.40 V for an input of 0.100 V, since its source is then one |Vth| above 0.1 V. The pair had -110 to -130 mV of margin at ss_hot and ff_hot. The loads are now nfet_01v8_lvt W=8 L=0.15 near weak inversion, and the pair's L went from 0.35 to 0.6 um, which raises its |Vth| by about 0.1 V. The margin is now 69 mV at ff_hot (charp_ff_hot.sp, try8.py).

### Gain set by a small difference current (open)

For a gain near 4.5 the diodes must carry only about 3 uA of the 32.7 uA branch, so the diode current is the small difference of the tail copy and the bleed copy, and any ratio error is multiplied by about ten. The tail's channel-length modulation alone moves it by 4% across the input range, and the PMOS and NMOS copies drift in opposite directions over the corners. The gain spans 3.07 to 4.72 over the range at tt and 2.08 to 24.5 over the corners, where the window is 4 to 5 with A_max/A_min at most 1.25. Bleed mismatch also spreads the gain from slice to slice. No sizing of this topology meets the window, because the outputs must stay near 0.40 V at ff_hot, which forces the diodes into weak inversion where their gm follows their current. A fix changes the architecture, for instance a load whose differential conductance is set by a device ratio, or a lower gain with a smaller latch step (slice_ac.py at each corner).

### Bandwidth below 1.2 GHz (open)

The gain-bandwidth product is gm of the pair over the output capacitance, about 400 uS over 25 fF, or 2.5 GHz, while gain 4.5 at 1.2 GHz needs 5.4 GHz. The bleeds, the diodes, the pair's drains and the latch's input pair each add 3 to 6 fF. The bandwidth is 0.38 to 0.79 GHz at tt (slice_ac.py, cap2.sp).

### Narrow linear range of the preamp (open)

The diodes' low current also limits the preamp's linear input range to about I_diode / gm_pair, or 8 mV. As one diode starves the incremental gain rises, so the trim's steps referred to vin are 3.75 mV near t = 0 and 1 mV at the ends of the range, although the latch alone steps evenly by 8.6 mV. Only the mean step (1.68 mV) is near the 1.7 mV limit (allcodes.py, runs v5 and v6).

### Offset and noise above budget (open)

Twelve tt_mm seeds give 7.2 mV rms of offset against 5 mV, so the trim range (about 25 mV each way) covers 3.5 sigma instead of 4. The estimate from .noise is 0.52 to 0.63 mV rms against 0.4 mV. The bleeds carry most of the current and put their own noise straight onto the outputs. Both follow from the same topology as the gain (offs.py, noise.py).

### Trim bank on the regenerating nodes

On lp and ln the trim bank's 16 fF per node slowed regeneration to 1.08 ns at ss_hot for 4 mV at the latch, and one 1 fF unit moved the threshold by 14 mV. On the pair drains the units act only early in the integration, so the step is several times smaller and lp and ln stay light. The decision now takes 0.64 ns at ss_hot (lt4.py).

### NMOS capacitor units

NMOS units with source and drain on the line are in only above their threshold, which is where lp and ln regenerate. The bank then loaded regeneration so much that the latch did not resolve 4 mV within 2.5 ns at ss_hot. PMOS units replaced them (lt1.py, ss_hot).

### Step size that moved with the code

With units on one side only (no complements), the number of units in went from 0 to 31 across the code, and since that common load sets the step, the steps ran from 0.6 to 3 mV (run v0). A fixed reference of 15.5 units on dn made the step a quarter as large and reversed the code at bit 4 (run v1). Each bit now switches its units from one node to the other, so 31 units are always in.

### Trim lines that bounced

With minimum local inverters, a complement line carrying 16 units followed the node during the integration, so its units counted less than those on a stiff line, and the step from t = -1 to t = 0 was -1.7 mV. The line inverters are now W=2 and W=1, and the code is monotonic (runs v3 and v5, with reset switches on dn and dp in both). A smaller asymmetry remains on bit 4, whose true side is driven from outside the latch: the latch alone steps 4.7 mV there instead of 8.6 mV. Local buffers on the true lines as well would remove it at the cost of ten devices.

### Unbalanced units in the out state

The first bank had 16.5 units on one node and 15 on the other. Units that are out still load the node through their overlap and depletion capacitance, and the difference gave an offset above 4 mV at the latch. The half-unit dummy on dp now balances the gate area of the two nodes.

### Simulator stop in the latch bench

With KLU the latch bench stopped with "timestep too small" at clkb, under both trapezoidal and gear integration. Without KLU it ran, and an apparent 60 mV hysteresis seen before that turned out to be the truncated run. The latch benches use gear without KLU, and the slice transient runs with KLU and gear.
