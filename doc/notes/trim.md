# Trim step over the corners

Each comparator's offset is cancelled by a signed 5-bit MOS-capacitor trim on the latch's pair drains (dn,
dp). One code step moves one unit from one node to the other. The search rounds to within half a step,
so the residual after calibration is at most s / 2, where s is the step referred to vin. The plan's budget
asks for two things at every corner:

| Condition | Why |
|---|---|
| s at most 2.2 mV | a residual of at most 1.1 mV, which the INL budget of 0.5 LSB at the 99th percentile needs |
| 15.5 s at least 4 sigma of the slice's offset (about 4.5 mV rms) | every comparator of a converter in range, bar about one in a hundred converters |

Together they allow s to move by at most 2.2 / 1.2 = 1.83 over the corners. The step is the latch's own
step divided by the preamp gain, and the two move against each other.

## What sets the step

During the evaluation the latch's input pair charges dn and dp from vss, and the side that reaches the
cross-coupled pair's threshold first wins. An imbalance of capacitance dC between the nodes moves the
latch's threshold by about (dC / C) (I / gm) of the latch pair, and I / gm follows the pair's overdrive,
vdd - 0.3 V - |Vth_p|. That is about 0.6 V at ss_cold (1.62 V, -40 C) and 1.3 V at ff_hot (1.98 V,
125 C). The preamp's gain, set by gm of its pair times a resistor, moves the other way: 3.5 to 3.7 at
ss_cold and 2.48 to 2.59 at ff_hot (preamp bench), a ratio of 1.49. With ideal linear capacitors on dn and
dp the latch's step still spans 1.9 (lvt pair) to 3.1 (pfet_01v8 pair) from ss_cold to ff_hot, so the step
at vin spans at least 1.9 x 1.49 = 2.8 where 1.83 is allowed.

## Attempts

Each line is a scratch run of the slice alone (switch, preamp, latch), with the threshold found by a
15-step bisection of vin at each of the 32 codes, at taps 0.108 and 0.604 V, trim lines driven from
ideal sources. Mean step at vin, smallest and largest of the 31 steps in brackets.

| # | Latch | tt | ss_cold | ss_hot | ff_hot | Spread |
|---|---|---|---|---|---|---|
| 1 | first cut's latch (pfet_01v8 pair 6/0.15, pfet_01v8 units), smallest units (0.42/0.15), whole-unit calibration cell | 3.3 | 0.96 | | above 3.9 (scan range clipped) | above 4 |
| 2 | lvt pair 6/0.35, 3 x 3 um MIM capacitor on dn and dp | 2.91 to 2.97 (2.08 to 3.19) | 0.92 to 1.00 (0.91 to 1.10) | 2.43 to 2.68 (1.82 to 3.11) | 6.4 (2.4 to 25) | about 7 |
| 3 | as 2, with kickback cancellation on the inputs, NMOS units 0.84/0.15, an hvt PMOS base load 2/1 in place of the MIM, wider line inverters | 2.16 to 2.25 (2.00 to 2.36) | 1.15 to 1.24 (1.12 to 1.26) | 1.85 (1.61 to 1.97) | 3.34 to 3.69 (2.89 to 4.41) | 3.2 |

Attempt 1 showed that the unit's size hardly matters: from W = 0.42 to 1.2 um the step grew by only 13%,
because the 16 units that are always in on each node are most of its capacitance.

Attempt 2 brought out a fault that was not the trim's. As clk rises, the latch's head node jumps to vdd,
and through the input pair's Cgs it lifted both preamp outputs from 0.26 to about 0.57 V at ff_hot. There
the preamp's diodes turned on and, at tap 0.108, its pair went into triode, so during the evaluation the
difference at the latch's inputs fell to a third. That gave a -10 mV offset at t = 0 and the uneven steps
of up to 25 mV. Attempt 3 adds a small lvt PMOS capacitor from each latch input to clkb, which pulls the
inputs down by a similar charge as clkb falls. A PMOS unit drops out once its node passes vdd - |Vth_p|,
about 0.8 V at ss_cold, where the nodes rise to 1.6 V before the decision, while at ff_hot it stays in
over the whole rise. NMOS units are in over a similar share of the rise at every corner. The PMOS base
load does the opposite of a PMOS unit on purpose: it loads the whole rise at ff_hot and only its lower
part at ss_cold, so it cuts the step most where it is largest. NMOS base loads were tried too and do not
help, since they are inverted over most of the rise at both corners.

## Where it stands

Attempt 3 is in circuits/latch.sp. ss_hot lies inside the window, tt is at 2.16 to 2.25 mV with its
largest step at 2.36 mV, ss_cold sits at 1.12 to 1.26 mV (the range is then about 17 mV, 3.8 sigma), and
ff_hot steps 2.9 to 4.4 mV, so its residual after calibration can reach about 2.2 mV. The analysis above
shows that no sizing of this latch and trim closes the window, because the preamp's gain spread alone uses
most of it. Closing it needs a change of plan: a preamp gain that tracks the latch's overdrive, or a
latch whose integration current is set by the bias rather than by vdd and |Vth_p|. The row that the trim
serves, offset_after_cal, is judged on the offset bench at every corner; the block budget trim_step stays
in signoff/pending with these figures.
