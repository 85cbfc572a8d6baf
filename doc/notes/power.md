# Active power

The specification allows 16 mW at tt while converting at 200 MS/s, counted at the supply, reference
and iref pins. The logic's switching power is part of it, but d_cosim draws nothing from the logic
rail, so the benches carry a transistor stand-in on vddl (benches/harness.sp): four inverters
clocked by clk_logic, the last one (40 um NMOS, 80 um PMOS) charging `logic_load` every cycle. Its
size comes from the flow's power at tt. The flow's vectorless report gives 15.6 mW, but it treats
the 63 dout bits as independent and so overstates the ones-counter, while a timed gate-level
simulation of the routed strip converting the -1 dBFS tone gives 7.4 mW and a zero-delay one 6.5 mW
(`bash flow/activity_power.sh`, doc/notes/flow.md). The stand-in takes the timed figure: 11.8 pF draws
7.4 mW at tt with the chain alone on a 1.8 V rail with 100 pF (ngspice at tt, an ideal 200 MHz
clock), 11 pF 6.96 mW and 8 pF 5.27 mW.

A first stand-in of three inverters ending in 6.7 um and 13.4 um could not charge 24 pF within a half
period and drew only 2.0 mW of the 15.6 it was sized for (wake at tt); the last stage is now six times
wider. A local 300 pF decoupling capacitor behind 10 ohm, tried to keep the stand-in's edges off vddl,
slowed the rail's rise at wake-up so that wake_ns reached 112.3 ns at ss_cold (92.3 without it), and
held vddl at 1.5 V through the short power-down after a failed operating point. It was taken out, so
the stand-in draws from the rail's 100 pF as the cells do.

## Power by block

The figures by block were measured with a zero-volt ammeter on the supply of the bias, the clock
driver and the 63 slices in the top netlist (revisions b8c6779 to c8969c7), the string's power at vrefp
and vrefn, and the preamps' share as 63 times the mean tail current of slices 1, 32 and 63. The clock
driver's meter also carried the logic rail, since the header sits inside it. Each figure is the
average over the last 16 clock cycles of the wake bench at tt. The ammeters are gone again, because
with them the offset bench stopped on "timestep too small" 3.3 ns into its transient at ss_cold in both
samples, and at 53 ps in sample 2 at ff_hot, while the same samples with the same circuit less the
ammeters ran to the end (`signoff sim` of the offset bench at ss_cold with 2 samples, in copies of the
deck with and without them). A netlist of the converter that powers down with floating nodes is
fragile to such changes (doc/notes/integration.md).

| Block | Before, mW | Now, mW |
|---|---|---|
| 63 preamps (tails) | 5.94 | 5.03 |
| 63 input switches and latches, with NOR stages and trim banks | 6.34 | 6.34 |
| clock driver (tree, header, synchroniser, clamps) | 1.10 | 1.09 |
| bias | 0.14 | 0.14 |
| string, 162 ohm (vrefp and vrefn) | 1.62 | 1.62 |
| iref pin | 0.02 | 0.02 |
| analog at the pins | 15.14 | 14.23 |
| logic stand-in on vddl | not drawn | 1.17 |
| total at the pins (wake.active_mw) | 15.14 | 15.40 |

"Before" is the design of commit ecad830 with the ammeters added, "now" is commit b8c6779 with a
stand-in of 1.8 pF, which draws 1.17 mW, about the logic's 1.2 mW budget. With the stand-in at the
flow's 7.4 mW the total is 21.5 mW, 7.2 mW of it in the stand-in, and the analog's blocks read as in
the table (wake at tt, sim of c8969c7, with 92.0 ns and no code error; 92.3 ns at ss_cold). That is
over the 16 mW limit by the logic's excess over its budget.

## Attempts

1. Preamp tail from 54.5 to 46 uA (tail W from 45 to 38 um) with the load resistors from 21 to 25 um
   long (10.3 to 12.2 kohm), so the outputs stay near 0.28 V. The pair runs at a higher gm/I, so the
   gain rose a little and the longer output time constant lengthened the delay. The preamp bench
   gave, at tt, ss_cold, ss_hot and ff_hot: smallest gain 3.09, 3.56, 3.05 and 2.56 (was 3.00, 3.48,
   2.96 and 2.48) and delay spread 12.5, 18.9, 28.6 and 15.6 ps (was 10.8, 16.9, 26.1 and 13.1). The
   headroom check still passes with 151 mV on the tail at ss_cold, and bias_settle fell to 0.03% at
   ss_hot because the 63 tails load vbp less. It saves 0.91 mW at tt. A smaller tail, 40 um with
   23.5 um loads, would save only 0.69 mW. The delay spread at ss_hot then reaches 28.6 ps against
   30, which is why the cut stops at 38 um.

The drawn slice follows: the tail's two rows are now 4 fingers of 4.75 um, and the load resistors
are 25 um long, which makes the slice 54.9 x 157.5 um. The layout script sizes the resistor's ring
and contacts from its length, where it used fixed offsets for 21 um before, which shorted clkb to vss
at the first try with 25 um resistors (LVS caught it).
