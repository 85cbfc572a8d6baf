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

## What was wrong

The first version started every trial from an operating point with the latch in reset, put the first
rising edge at 0.2 ns and read the second decision. With every trim at zero it read +3 to +15 mV,
while the converter's offset bench reads +0.7 mV at tt without mismatch. At tt, sample 5 on 0.604 V
gave no value because the decisions 0.2 mV either side of the threshold did not repeat.

## Cause

Most of the offset belongs to the drawn slice, not to the bench. At tt without mismatch the extracted
slice's threshold lies 5.0 mV above the tap in running as well, and the schematic's 0.5 mV above it.
The converter's benches still run the schematic slice, which is why the offset bench does not see it.
Copies of the bench on edited extracted netlists (0.108 V, tt, no mismatch, trims at zero, scratch
runs not kept) show where it comes from:

| Extracted netlist | Midpoint | Memory |
|---|---|---|
| as extracted | +5.00 mV | 0.53 mV |
| every capacitor removed | +0.44 mV | -0.01 mV |
| every coupling to clk and clkb removed (43 capacitors) | -6.60 mV | 0.08 mV |
| the couplings of clk and clkb to outp and outn removed (3) | +20.4 mV | 0.46 mV |
| the couplings of ln, lp, dn, dp, qb and dout to outp and outn removed (10) | +9.37 mV | -0.04 mV |

The offset is the small difference of large unbalanced wiring capacitances. outn has 2.9 fF to clkb
and outp 0.15 fF, outp has 0.95 fF to clk and outn none, lp has 4.0 fF to clkb and ln 1.4 fF, and dp
has 1.7 fF to clkb and dn 0.12 fF. The clock's three couplings to the preamp outputs are worth about
-15 mV and its couplings inside the latch about +27 mV, which leaves the +5 mV.

The memory comes from the same wiring. ln couples 5.0 fF to outp and lp 4.5 fF to outn, and dout 2.2 fF
to outn and 1.2 fF to outp. When the latch resets at the falling edge, the node that had risen kicks
one preamp output by tens of mV, and a few mV of that are left at the next strobe 2.5 ns later. After a
1 the threshold lies 1.0 to 1.2 mV below the threshold after a 0, where the schematic shows no
difference. dout also rises slowly on the extracted slice: after a 0, a decision 60 mV above threshold
has brought it only to 1.42 V at the falling edge, so decisions within a few mV of threshold are still
near vdd/2 there (9 to 23 such reads a run, none on the schematic).

In the first version the decision that counted followed one taken straight from the operating point,
where the latch's head node starts at 0.39 V instead of the 0.68 V it has in running. At 0.604 V that
first decision's threshold lay above +7.5 mV, and the counted decision inherited its memory, so the
bench read some point within the 1 mV between the two thresholds (+5.02 and +5.61 mV at the two taps).
In sample 5 on 0.604 V the first decision itself was not monotonic (1 at 0.94 mV below the tap and 0 at
0.81 mV below it), the second followed it, and the check failed.

## Fix

The bench now runs as described at the top: one transient, the logic's settle cycles and search, the
lines at the logic's times, and every threshold trial after a prime cycle that fixes the previous
decision. The rows take the worse of the two thresholds, so the memory counts against the limit.

## Figures

Extracted slice at tt:

| Run | Tap | offset_before_mv | offset_after_mv | memory_mv | step_mv |
|---|---|---|---|---|---|
| no mismatch | 0.108 V | 5.52 (midpoint 5.00) | 0.57 (midpoint 0.04), code -5 | 0.53 | 0.96 |
| no mismatch | 0.604 V | 5.61 (midpoint 5.04) | 1.51 (midpoint 0.93), code -4 | 0.57 | 1.00 |
| 8 samples | 0.108 V | 3.56 to 14.58 | 0.46 to 1.33 | 0.41 to 0.74 | 0.96 to 1.11 |
| 8 samples | 0.604 V | 3.44 to 15.13 | 0.62 to 1.54 | 0.50 to 0.79 | 0.96 to 1.15 |
| schematic, no mismatch | 0.108 V | 0.48 | 0.48, code 0 | -0.01 | 1.82 |
| schematic, no mismatch | 0.604 V | 0.52 | 0.52, code 0 | -0.04 | 1.89 |

The rows come from these commands, in that order:

    signoff sim signoff/comparator.toml slice --corner tt --samples 0 --at vtap=0.108,0.604 -j 2
    signoff sim signoff/comparator.toml slice --corner tt --samples 8 -j 2
    signoff sim signoff/comparator.toml slice --corner tt --samples 0 --schematic --at vtap=0.108,0.604 -j 2

A tap level takes 73 trials in 147 cycles, 150 to 195 s of CPU at tt on this shared machine, against
about 105 s for the first version. The memory acts on the search as well. At 0.604 V without mismatch
the search ended on code -4, whose midpoint lies 0.93 mV above the tap, where code -3 would have left
about 0.07 mV. Its last trial, on code -3, followed a 0 and read 0.

The extracted step at tt, 0.96 to 1.15 mV, is about half the schematic's, so the code covers only
about 15.5 mV each way. With the slice's own +5 mV, two of the eight samples ended at codes -13 and -15.

## Other corners

Without mismatch the extracted slice gives these figures at the other corners:

| Corner | Tap | offset_before_mv | offset_after_mv | memory_mv | step_mv |
|---|---|---|---|---|---|
| ff_hot | 0.108 V | 16.19 (midpoint 16.03) | 0.40, code -8 | 0.15 | 1.97 |
| ff_hot | 0.604 V | 12.03 (midpoint 11.73) | 0.31, code -7 | 0.29 | 1.66 |
| ss_cold | both | no value | no value | | |
| ss_hot | both | no value | no value | | |

At ss_cold and ss_hot a decision 60 mV above threshold that follows a 0 has brought dout only to
0.20 to 0.22 V (ss_cold) and 0.47 to 0.50 V (ss_hot) at the falling edge, so the logic would read it as 0 and
the bench fails. At ss_cold lp settles about 1.8 ns after the strobe, qb falls by 2.2 ns and dout
starts to rise only then. dout carries 31 fF in the extraction, 8.1 fF of it to clkb and 4.8 fF to
qb, which falls while dout rises. The schematic slice runs the same bench at both corners with 0.16
and 0.44 mV and no undecided read. The figures come from:

    signoff sim signoff/comparator.toml slice --corner ss_cold,ff_hot --samples 0 --at vtap=0.108,0.604 -j 2
    signoff sim signoff/comparator.toml slice --corner ss_hot --samples 0 --at vtap=0.108,0.604 -j 2
    signoff sim signoff/comparator.toml slice --corner ss_cold,ss_hot --samples 0 --schematic --at vtap=0.108 -j 2
