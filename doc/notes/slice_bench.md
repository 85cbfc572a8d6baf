# Slice bench

The slice bench (`python3 -m shaflash.slice`, bench slice of the comparator's configuration) measures the
offset of the extracted comparator slice on one tap as the converter runs it. One transient runs from a
single operating point with the 200 MHz clock running throughout, so the latch and the preamp carry each
cycle into the next as they do in the converter. The logic's wake-up comes first: six cycles with both
inputs on the tap (cal rises after the first falling edge), then the five-step search with one trial a
cycle. As in the logic, dout is read at the middle of each falling edge and the lines move 300 ps after
it. The bench then bisects to 0.05 mV for the input level at which the decision changes, with the final
code in, with every trim at zero, and with the code next to the final one.

The slice remembers its last decision, so every threshold trial takes two cycles. In the first, the
prime, the input sits 10 mV beyond the nearest level that has already given the wanted decision, which
fixes the previous decision. The input moves to the trial's level 1 ns after the prime's strobe and
stays there until the falling edge that reads the trial, because a decision near threshold is still
open a nanosecond after its strobe. Each threshold is found after a 0 and after a 1. The second search
starts within 3 mV of the first and widens to the full 60 mV window when the threshold is not there.
A prime that decides otherwise fails the run, as does a threshold whose decisions 0.2 mV either side
are not 0 and 1.

| Figure | Meaning |
|---|---|
| offset_after_mv | the larger magnitude of the two thresholds with the final code, taken from the tap (row slice_offset_after_cal) |
| offset_before_mv | the same with every trim at zero (row slice_offset_before_cal) |
| offset_after_signed_mv, offset_before_signed_mv | midpoint of the two thresholds, signed |
| memory_mv | half the threshold after a 0 minus the threshold after a 1, the larger of the two codes |
| trim_code | code left by the search |
| step_mv | threshold at the neighbouring code minus the threshold at the final code, both after a 0 |

## Figures

Extracted slice at tt:

| Run | Tap | offset_before_mv | offset_after_mv | memory_mv | step_mv |
|---|---|---|---|---|---|
| no mismatch | 0.108 V | 0.29 (midpoint 0.25) | 0.29 (midpoint 0.25), code 0 | -0.04 | 1.00 |
| no mismatch | 0.604 V | 0.32 (midpoint 0.28) | 0.32 (midpoint 0.28), code 0 | -0.04 | 1.04 |
| 8 samples | 0.108 V | 0.67 to 8.51 | 0.09 to 0.72, codes -6 to 9 | -0.04 to -0.01 | 0.92 to 1.32 |
| 8 samples | 0.604 V | 0.58 to 8.54 | 0.10 to 0.84, codes -6 to 9 | -0.04 | 0.96 to 1.35 |
| schematic, no mismatch | 0.108 V | 0.48 | 0.48, code 0 | -0.01 | 1.82 |
| schematic, no mismatch | 0.604 V | 0.52 | 0.52, code 0 | -0.04 | 1.89 |

The rows come from these commands, in that order:

    signoff sim signoff/comparator.toml slice --corner tt --samples 0 --at vtap=0.108,0.604 -j 2
    signoff run signoff/comparator.toml -j 2
    signoff sim signoff/comparator.toml slice --corner tt --samples 0 --schematic --at vtap=0.108,0.604 -j 2

The schematic rows were not run again, since the schematic has not changed. Without mismatch the
extracted slice now sits within 0.25 mV of the schematic and needs no trim. Its step is still about
55% of the schematic's at the same code, so the trim covers about 16 mV each way. A tap level takes 46 trials in 93 cycles when the search ends on code 0, 150 to
165 s of CPU at tt on this shared machine. The first run read one undecided dout at 0.108 V and
none at 0.604 V, and the sampled runs 0 to 3 a run. The sign-off run ended SIGNOFF PASS, with the
row slice_offset_after_cal at 0.57 mV worst (tt, 0.108 V, sample 4) against its limit. After the
vss track was put between the two sides of the input (`doc/notes/layout.md`), the rows without
mismatch came out the same to two decimals, and `signoff run signoff/comparator.toml -j 2` ended
SIGNOFF PASS with slice_offset_after_cal from 0.085 to 0.835 mV over the 16 runs (worst at tt,
0.604 V, sample 2). The 8-sample rows of the table are from that run; before the change they read
0.07 to 0.57 mV after calibration and 0.22 to 6.22 mV before it.

## Other corners

At ss_cold and ss_hot the extracted slice fails its bench. Its dout rises after the logic's falling-edge
read, so the read takes the previous decision, and the search and the bisection both go astray. With
this slice in place the converter's calibration fails at both corners for the same reason.

| Corner | Tap | Result |
|---|---|---|
| ss_cold | 0.108 V | fails: the decision read does not go from 0 to 1 between 48 and 168 mV, dout 0.52 V at the last falling edge |
| ss_hot | 0.108 V | fails: a prime cycle on 20 mV was read as 1 where 0 was expected, dout 1.60 V at the last falling edge |

These come from

    signoff sim signoff/comparator.toml slice --corner ss_cold,ss_hot --samples 0 --at vtap=0.108 -j 2

The schematic slice passed the same bench at both corners (0.16 and 0.44 mV, no undecided read)
with `signoff sim signoff/comparator.toml slice --corner ss_cold,ss_hot --samples 0 --schematic
--at vtap=0.108 -j 2`, which was not run again.

A plain transient of the same extracted slice shows where the time goes. It is the bench's deck with
sel at 0 and the input 20 mV above and below the tap in turn (scratch runs, not kept). The table
gives the times after the strobe at 17.5 ns, the first 1 after a 0, at which each node crosses vdd/2.
The logic reads dout 2.53 ns after the strobe.

| Node | ss_cold | ss_cold, no capacitor on dout and qb | ss_hot |
|---|---|---|---|
| clkb falls | 0.22 ns | 0.22 ns | 0.29 ns |
| dp rises | 0.74 ns | 0.72 ns | 0.78 ns |
| lp rises | 1.55 ns | 1.52 ns | 1.40 ns |
| qb falls | 2.04 ns | 1.78 ns | 1.90 ns |
| dout rises | 3.03 ns | 2.17 ns | 2.65 ns |
| dout 2.48 ns after the strobe | 0.27 V | 1.35 V | 0.60 V |

The NOR latch takes 1.5 ns from lp to dout at ss_cold. Its pull-up is two series pfet_01v8 W=0.84,
and dout carries 19.8 fF of wiring and qb 19.7 fF (down from 31 and 22 fF) on top of the bench's
10 fF wire and the logic's input. Without that wiring dout would be read in time with about 0.35 ns
to spare. Both nets still reach across the core, because the NOR latch is split into mirrored halves
at the ends of rows 5 and 7, and every cross-coupled NOR device joins dout to qb, so each net has
devices on both halves. A NOR latch gathered at one end of rows 5 and 7 would keep both nets to a few
fF. It puts the gate loads of ln and lp side by side, which the mirrored ln and lp tracks can absorb
at the cost of longer tracks on both.

The ff_hot figures below were taken on the earlier wiring and have not been repeated:

| Corner | Tap | offset_before_mv | offset_after_mv | memory_mv | step_mv |
|---|---|---|---|---|---|
| ff_hot | 0.108 V | 16.19 (midpoint 16.03) | 0.40, code -8 | 0.15 | 1.97 |
| ff_hot | 0.604 V | 12.03 (midpoint 11.73) | 0.31, code -7 | 0.29 | 1.66 |

They came from `signoff sim signoff/comparator.toml slice --corner ss_cold,ff_hot --samples 0 --at
vtap=0.108,0.604 -j 2`.

## Problems met

### The bench's first version

The first version started every trial from an operating point with the latch in reset, put the first
rising edge at 0.2 ns and read the second decision. With every trim at zero it read +3 to +15 mV,
while the converter's offset bench reads +0.7 mV at tt without mismatch. At tt, sample 5 on 0.604 V
gave no value because the decisions 0.2 mV either side of the threshold did not repeat.

In that version the decision that counted followed one taken straight from the operating point,
where the latch's head node starts at 0.39 V instead of the 0.68 V it has in running. At 0.604 V that
first decision's threshold lay above +7.5 mV, and the counted decision inherited its memory, so the
bench read some point within the 1 mV between the two thresholds. In sample 5 on 0.604 V the first
decision itself was not monotonic (1 at 0.94 mV below the tap and 0 at 0.81 mV below it), the second
followed it, and the check failed. Most of the remaining offset belonged to the drawn slice, as
below.

The bench now runs as described at the top: one transient, the logic's settle cycles and search, the
lines at the logic's times, and every threshold trial after a prime cycle that fixes the previous
decision. The rows take the worse of the two thresholds, so the memory counts against the limit.

### The drawn slice

With the first wiring of `layout/comparator.tcl` the same command
(`signoff sim signoff/comparator.toml slice --corner tt --samples 0 --at vtap=0.108,0.604 -j 2`)
gave these figures. The converter's benches ran the schematic slice, which is why the offset bench
did not see them.

| Tap | offset_before_mv | offset_after_mv | memory_mv | step_mv |
|---|---|---|---|---|
| 0.108 V | 5.52 (midpoint 5.00) | 0.57 (midpoint 0.04), code -5 | 0.53 | 0.96 |
| 0.604 V | 5.61 (midpoint 5.04) | 1.51 (midpoint 0.93), code -4 | 0.57 | 1.00 |

With 8 samples (`--samples 8`) offset_before_mv ran from 3.44 to 15.13 mV, and two samples ended at
codes -13 and -15. Each failure, its cause and its fix:

| Seen | Cause | Fix |
|---|---|---|
| threshold +5.0 mV off the tap (schematic +0.5 mV) | unbalanced couplings of the clocks: outn 2.9 fF to clkb against outp 0.15 fF, outp 0.95 fF to clk, lp 4.0 fF to clkb against ln 1.4 fF, dp 1.7 fF to clkb against dn 0.12 fF. The clock tracks ran beside one twin and the clock trunks stood on one side, where the tracks of that side's twins crossed them. | mirror-pair tracks with vss shields, clock trunks on both sides of the axis over the core |
| memory 0.4 to 0.8 mV | ln 5.0 fF to outp and lp 4.5 fF to outn, largely from their trunks standing side by side, and dout 2.2 and 1.2 fF to outn and outp. When the latch resets, the node that had risen kicks one preamp output by tens of mV, and a few mV of that remain at the next strobe. | a vss trunk between the latch and preamp trunks, shields between latch and preamp tracks, dout over the core |
| step 0.96 to 1.15 mV against 1.8 to 1.9 mV | 56 and 58 fF of wiring on dn and dp, 13.3 fF of it from dn to dp. The units alternated between dn and dp along every trim row, so the dn and dp gate tracks of each row ran side by side across the whole bank. | dn units on the left half of each row and dp units mirrored on the right, sharing one track height, an empty pitch around dn and dp, and an empty trunk position beside them |
| no value at ss_cold and ss_hot | dout carried 31 fF, 8.1 fF of it to clkb and 4.8 fF to qb, which falls while dout rises, from a dout trunk between the clkb and qb trunks | dout and qb joined over the core, shielded from the clocks. Not yet enough, see above. |

Copies of the bench on edited extracted netlists (0.108 V, tt, no mismatch, trims at zero, scratch
runs not kept) showed where the threshold came from:

| Extracted netlist | Midpoint | Memory |
|---|---|---|
| as extracted | +5.00 mV | 0.53 mV |
| every capacitor removed | +0.44 mV | -0.01 mV |
| every coupling to clk and clkb removed (43 capacitors) | -6.60 mV | 0.08 mV |
| the couplings of clk and clkb to outp and outn removed (3) | +20.4 mV | 0.46 mV |
| the couplings of ln, lp, dn, dp, qb and dout to outp and outn removed (10) | +9.37 mV | -0.04 mV |

The offset was the small difference of large unbalanced wiring capacitances. The clock's three
couplings to the preamp outputs were worth about -15 mV and its couplings inside the latch about
+27 mV, which left the +5 mV. Two more such copies, made on an intermediate revision of the mirrored
wiring (44 fF on dn and dp, step 1.08 and 1.11 mV), located the step:

| Extracted netlist | step_mv | Final code | Midpoint |
|---|---|---|---|
| every capacitor on outp and outn removed (43) | 1.11 | -1 | +1.57 mV |
| every capacitor on dn and dp removed (40) | 1.66 | 0 | +0.74 mV |

The step follows the wiring on dn and dp, not the preamp outputs or the units' own size, which
extracts as drawn (W=0.84 L=0.15). The mirrored wiring cut dn and dp to 38.5 and 38.0 fF and the
coupling between them to 0.16 fF. What is left is mostly to vss (25 fF each), from the long dn and
dp trunks that reach the four trim rows and from the shields around their tracks. Scaled between the
runs above, a step near the schematic's would need well under 10 fF on each node, which takes a
bank drawn next to the latch's input pair rather than four rows away. Note that the step also
differs by about 0.1 mV between codes and samples (0.96 to 1.19 mV in the sampled runs).

With the mirrored wiring, the clock couplings on the two halves match within 0.02 fF (outp and outn
0.11 fF to clk, 0.19 and 0.21 fF to clkb), ln and lp lie 0.11 to 0.20 fF from the preamp outputs,
and dn and dp carry 0.14 fF each to clkb. These figures are from `make -f layout/layout.mk layout
extracted` (`build/layout/comparator.spice`).

### Floorplan experiments on the remaining faults

Copies of the layout script with the floorplan changed (extraction with `make -f layout/layout.mk
layout extracted`, wiring summed per net from `build/layout/comparator.spice`, scratch copies not
kept) show that moving rows does not remove either fault:

| Variant | Size (um) | dn / dp (fF) | dout / qb (fF) |
|---|---|---|---|
| as committed, four trim rows above row 8 | 54.94 x 150.75 | 38.5 / 38.0 | 19.8 / 19.7 |
| trim rows directly above row 7 | 54.94 x 152.25 | 38.0 / 37.5 | |
| row 6 below row 5 as well, trim bank beside the latch rows | 54.94 x 155.25 | 36.6 / 38.2 | |
| dn and dp trunks over the core | 52.14 x 154.25 | 37.6 / 39.7, and clk couples 2.8 / 4.6 fF into them | |
| two trim rows | 80.22 x 139.61 | 41.2 / 40.8 | |
| six trim rows | 52.04 x 161.89 | 41.4 / 40.9 | |
| NOR latch gathered at the right end of rows 5 and 7 | | 39.4 / 40.6 | 16.0 / 16.3 |
| NOR latch NMOS in row 6, under its PMOS | | 38.9 / 38.9 | 15.2 / 15.2 |

A single trim unit extracted alone carries 0.25 fF from its gate, so the 33 units on a node bring
about 8 fF before any wire. Even with no wiring at all the step was 1.66 mV (the copy above with
every capacitor on dn and dp removed), not the schematic's 1.82 mV. The rest of the wiring comes
from the drawing pattern itself: drains drop below a row and gates rise above it, every net runs
out to side trunks, and dn and dp keep an empty pitch and shields. A step near the schematic's
needs the latch and its trim bank drawn as one locally strapped block, with dn and dp on metal1
straps to compact trim groups, and probably fewer, larger units in the schematic.

The gathered NOR latch still gave no value at ss_cold and ss_hot (`signoff sim
signoff/comparator.toml slice --corner ss_cold,ss_hot --samples 0 --at vtap=0.108 -j 2` on that
copy): at ss_cold the decision did not change between 48 and 168 mV (dout 0.47 V at the last falling
edge), and at ss_hot the 20 mV prime decided 1. dout's metal3 trunk still runs about 41 um, because
the NMOS drains sit below their row and the PMOS gates above row 7. Interpolated between 2.17 ns with
no wiring and 3.03 ns with 19.8 fF, dout and qb would need about 8 fF each to be read at 2.53 ns.
The schematic leaves little margin for any wiring: the NOR latch's pull-up is two series pfet_01v8
W=0.84, which reads with about 0.35 ns to spare at ss_cold even with no wiring. A stronger pull-up
in circuits/latch.sp, or a later read in the logic, is the fix, ahead of local wiring of the NOR
latch on metal1.
