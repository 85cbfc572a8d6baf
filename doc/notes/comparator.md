# Comparator slice

Each of the 63 slices holds an input switch, a preamplifier and a clocked latch with its offset trim. The switch puts vin (conversion) or the slice's own tap (calibration) on the preamp's positive input, and the tap on its negative input through a gate that is always on. The preamp is a pfet_01v8_lvt pair with its well at vdd. Each output is loaded by a res_high_po resistor to vss with an nfet_01v8 diode beside it. The latch is a PMOS-input regenerative latch that evaluates while clk is high, and a NOR latch holds dout through the reset phase so that the logic can register it on the falling edge.

The resistors carry nearly all of each branch and set the gain, so the output pole does not move with the input level. In the first cut the diodes carried only the small difference between the tail's and the bleed sinks' currents, and the delay at 95 MHz grew by 125 ps from tap 1 to tap 63 at tt and by 956 ps at ss_cold. The outputs now sit near 0.28 V, where the diodes carry under 0.1 uA. They stay as the clamp that limits the outputs near 0.5 V when the tail overshoots at wake-up.

The trim sits on the latch's pair drains (dn, dp). Every unit is an NMOS capacitor (nfet_01v8 0.84/0.15) with its gate on the node and its source and drain on a trim line, so it loads its node once the node has risen past Vth_n while the line is low. Bit i puts 2^i units on dp when u_i = 1 and the same number on dn when u_i = 0, where u = t + 16, so 31 units are always in and one code step moves one unit between the nodes. Local inverters make the complements. One whole unit on dn, switched by cal through a local inverter, moves the threshold by half a step during calibration so that the search rounds instead of truncating. A fixed unit on dn centres t = 0, and two always-out units on dp balance the load of the calibration and fixed units. An hvt PMOS base load on each node and a small lvt PMOS capacitor from each latch input to clkb complete the latch; doc/notes/trim.md gives their reasons.

## Ports

| Block | Ports |
|---|---|
| input_switch | vin tap sel selb inp inn vdd vss |
| preamp | inp inn outp outn vbp vdd vss |
| latch | inp inn clk trim4 trim3 trim2 trim1 trim0 cal iso dout vdd vss |
| comparator | vin tap sel selb clk trim4 trim3 trim2 trim1 trim0 cal iso vbp dout vdd vss |

The comparator instantiates x_switch, x_preamp and x_latch. It is drawn (doc/notes/layout.md), so its estimated wire loads are gone; the extracted netlist carries the real ones.

## Sizes

| Block | Devices | Notes |
|---|---|---|
| input_switch | 6 | nfet_01v8_lvt 8/0.15 and pfet_01v8 2/0.15 in each gate |
| preamp | 5 MOSFETs, 2 resistors | pair 32/0.5 (16 um2 a device), tail 45/0.5 on vbp (54.5 uA), res_high_po 0.69 x 21 um (about 10 kohm), diodes 1/0.5 |
| latch | see circuits/latch.sp | lvt input pair 6/0.35, cross-coupled pairs, four resets, NOR latch, NMOS trim units with the calibration, fixed and dummy units, line inverters, an hvt PMOS base load 2/1 on dn and on dp, lvt kickback cancellation 2/0.35 on each input |

The pair's 16 um2 gives about 3.9 mV rms of pair offset from the kit's coefficient for pfet_01v8_lvt (10.89 mV um a device). The switch's NMOS halves are lvt and 8 um wide because the NMOS carries the signal near 0.612 V, where the PMOS is off: with nfet_01v8 at 4 um the switch alone added 36 ps more delay at tap 63 than at tap 1 at ss_cold.

## Preamp gain and delay

The preamp bench (`benches/preamp.sp`) runs one slice's switch, preamp and latch (in reset, t = 0) with vbp from the bias block, and an .ac at 95.3125 MHz at nine input levels from 0.100 to 0.612 V. It prints the gain and the delay from vin to the preamp outputs, and the project rows preamp_delay_spread (at most 30 ps) and preamp_gain (at least 2.4) judge them. A delay that grows linearly with the level by D from tap 1 to tap 63 costs A w D / (4 sqrt 2) of error at twice the tone's frequency, about 0.024 mV rms per ps for the -1 dBFS tone. Figures from `signoff sim signoff/shaflash.toml preamp --corner CORNER` with the latch as it stood before its kickback cancellation (the CI run of c351264 gives the smallest gains 3.00, 3.48, 2.96 and 2.48 and delay spreads 10.8, 16.9, 26.1 and 13.1 ps at tt, ss_cold, ss_hot and ff_hot, because the cancellation capacitors load the preamp outputs):

| Corner | Gain, 0.100 to 0.612 V | Delay spread | Delay |
|---|---|---|---|
| tt | 3.12 to 3.01 | 8.7 ps | 155 to 164 ps |
| ss_cold | 3.70 to 3.49 | 14.5 ps | 164 to 178 ps |
| ss_hot | 3.00 to 2.97 (3.03 at mid-range) | 22.8 ps | 211 to 234 ps |
| ff_hot | 2.48 to 2.56 (2.59 at mid-range) | 9.4 ps | 154 to 164 ps |

Over levels and the four corners the gain spans 2.48 to 3.70, a ratio of 1.49. The mismatch of the two load resistors (0.0206 / sqrt(w l) each, 0.55% at 14.5 um2) adds about 0.8 mV rms of offset and moves the gain by well under 1%.

## Headroom

`python3 -m shaflash.headroom` (run by `make test` through tests/test_headroom.py) sweeps the preamp's common input level over 0.100 to 0.612 V with 0 and +-10 mV between the inputs, at the locked corners with their resistor corners, and prints the smallest V_DS - V_DSAT of every device. It fails below 50 mV, and below 100 mV for the tail at ss_cold, where a sagging tail would move the gain of the top comparators.

| Device | ss_cold | ss_hot | ff_hot |
|---|---|---|---|
| xtail | 143 mV (0.612 V) | 330 mV (0.612 V) | 793 mV (0.612 V) |
| xinp, xinn | 541 mV (0.100 V) | 208 mV (0.100 V) | 156 mV (0.100 V) |
| xloadp, xloadn | 228 mV (0.612 V) | 254 mV (0.612 V) | 197 mV (0.612 V) |

## Design failures

The first cut's failures come first, as they were met; the repairs of the second round follow them.

### Tail out of saturation at ss_cold

The first tail (W=6.5, L=0.5) needed about 0.3 V of V_DSAT at ss_cold, and with the input at 0.612 V the pair's source sits at 1.31 V, which left under 10 mV of margin and let the tail current fall to 57.7 uA. The tail is now W=56 (diode W=66), and its margin is 57 mV. The sweep in s_ss_cold.sp showed it.

### Input pair in triode at low input levels

With small diode loads (nfet_01v8 or nfet_01v8_lvt, W=1) the outputs sat at 0.57 to 0.74 V, while at ff_hot the pair saturates only if the outputs stay below about 0.40 V for an input of 0.100 V, since its source is then one |Vth| above 0.1 V. The pair had -110 to -130 mV of margin at ss_hot and ff_hot. The loads are now nfet_01v8_lvt W=8 L=0.15 near weak inversion, and the pair's L went from 0.35 to 0.6 um, which raises its |Vth| by about 0.1 V. The margin is now 69 mV at ff_hot (charp_ff_hot.sp, try8.py).

### Gain set by a small difference current (fixed by the resistor loads)

For a gain near 4.5 the diodes must carry only about 3 uA of the 32.7 uA branch, so the diode current is the small difference of the tail copy and the bleed copy, and any ratio error is multiplied by about ten. The tail's channel-length modulation alone moves it by 4% across the input range, and the PMOS and NMOS copies drift in opposite directions over the corners. The gain spans 3.07 to 4.72 over the range at tt and 2.08 to 24.5 over the corners, where the window is 4 to 5 with A_max/A_min at most 1.25. Bleed mismatch also spreads the gain from slice to slice. No sizing of this topology meets the window, because the outputs must stay near 0.40 V at ff_hot, which forces the diodes into weak inversion where their gm follows their current. A fix changes the architecture, for instance a load whose differential conductance is set by a device ratio, or a lower gain with a smaller latch step (slice_ac.py at each corner).

### Bandwidth below 1.2 GHz (first cut)

The gain-bandwidth product is gm of the pair over the output capacitance, about 400 uS over 25 fF, or 2.5 GHz, while gain 4.5 at 1.2 GHz needs 5.4 GHz. The bleeds, the diodes, the pair's drains and the latch's input pair each add 3 to 6 fF. The bandwidth is 0.38 to 0.79 GHz at tt (slice_ac.py, cap2.sp).

### Narrow linear range of the preamp (fixed by the resistor loads)

The diodes' low current also limits the preamp's linear input range to about I_diode / gm_pair, or 8 mV. As one diode starves the incremental gain rises, so the trim's steps referred to vin are 3.75 mV near t = 0 and 1 mV at the ends of the range, although the latch alone steps evenly by 8.6 mV. Only the mean step (1.68 mV) is near the 1.7 mV limit (allcodes.py, runs v5 and v6).

### Offset and noise above budget (first cut)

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

### Delay that followed the input level

The review of the first cut measured, with an .ac of the preamp and its latch load, a delay at 95.3 MHz that grew from tap 1 to tap 63 by 125 ps at tt and 956 ps at ss_cold, because each diode carried only the difference of the tail's and the bleed's currents. The bleed sinks are gone and res_high_po loads carry the branch current. The first try of the new preamp (32/0.5 pair, 10 kohm loads, the first cut's switch) spread its delay by 48 ps at ss_cold and 51 ps at ss_hot. Splitting the delay showed that the switch alone gave 36 ps of it (its nfet_01v8 NMOS half has little drive near 0.612 V, where the PMOS is off). An nfet_01v8_lvt of 8 um brought the whole to 23 ps at ss_hot (preamp bench). An lvt PMOS half did not help, because at 0.612 V it is still off.

### Gain floor at ff_hot

With a 46 um tail the gain at ff_hot was 2.39 to 2.46 with the first-cut latch as the load, under the 2.4 floor, and the tail drew 60.6 uA at ff_hot against the 60 uA limit. The tail is now 45 um and the loads 21 um long (about 10 kohm), which gives 2.48 at ff_hot. Longer loads (22.5 um) pushed the pair near triode at low input levels at the crossed corner ff_hot with high resistors (delay spread 35.6 ps there), so the loads stayed at 21 um.
