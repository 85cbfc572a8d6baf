# Whole-converter integration

The blocks were first put together in circuits/shaflash.sp and run in the wake, offset, sine and ramp
benches at tt. This note keeps what failed on the way, with its cause and fix.

## Tails at seven times their current

The first wake run at tt (`signoff sim signoff/shaflash.toml wake --corner tt`) drew 48 mW while
converting. The bias block's PMOS diode had been sized for an 8 um tail, while the preamp's tail had grown
to 56 um (L = 0.5 um) for headroom at ss_cold, so each tail carried about 455 uA instead of 68 uA. The
vbn diode also had L = 0.5 um against the bleed sinks' L = 1 um. The diode is now 66 um at 80 uA, the tail
density of the preamp, and the vbn diode is 4 um by 1 um at 20 uA, a scaled copy of the bleed. The next
run at tt drew 13.2 mW.

## Power-down current from clock feedthrough

With clk running at power-down, every clock edge pushes about 25 fC into and out of vdd through the
clock driver's input gate, which shows as spikes of +-0.5 mA. The first post-processing averaged the
magnitude of each pin's current and read 5.6 uA at tt, almost all of it these spikes. The power-down
current is a DC figure, so the post-processing takes the average current of each pin and adds the
magnitudes (0.1 uA at tt in the wake bench of that revision). It now averages over whole clock cycles
of the standby bench (below). tests/test_post.py holds a record with such spikes over 2 uA of leakage.

## Offset ramps with flat parts

The offset bench's record holds flat stretches before each ramp, where the slice's input does not
rise, and the first post-processing refused it. The deck now writes a window marker that is high only
while the inputs ramp, and the threshold is read inside it.

## Timestep with XSPICE devices

ngspice lowers the transient truncation tolerance trtol from 7 to 1 whenever a circuit holds XSPICE
devices, here the d_cosim bridges. That tightens the timestep of the whole analog circuit, not only of the
bridges: a 65 ns wake-up took 2,210 timepoints and 3.1 minutes. `set xtrtol=7` restores the usual value
(1,293 timepoints, 2.0 minutes). The bridges' own edges are fixed by their rise and fall times and the
events are breakpoints, so the looser control touches only the analog error estimate.

## Latch leakage in reset at ff_hot

A slice at power-down drew 0.91 uA at ff_hot (a DC run of one comparator with the bias lines at their
power-down levels), 57 uA for the 63 slices against the 20 uA limit for the whole converter. Almost all of
it was the latch's head switch, an 8 um pfet_01v8 at L = 0.15 um that is off in reset with the full supply
across it. The head switch is now a 10 um pfet_01v8_hvt, and the slice draws under 10 nA in the same run.
The latch still resolves 1 mV at the comparator input at ss_hot, its nodes splitting 0.67 ns after the
clock edge.

## SNDR of the first cut at tt

The sine bench at tt gave 24.9 dB against 33 dB (sine at tt). doc/plots/sine_tt.png shows its 128
codes and their spectrum; `make sim` writes the same plot with shaflash/plot.py. We have looked at it three ways so far.

1. The pin voltage itself is clean. A sine fitted to v(vin) over the conversion part of the record
   leaves 0.25 mV rms, so neither the 50 ohm source nor the slices' input capacitance distorts the
   input. The large kicks on vin (up to 110 mV) all fall in the calibration phase.
2. Against a fixed delay, the codes look late by 0.3 to 0.6 ns and early by up to 0.1 ns depending
   on level and direction. A development bench with three and then eight slices on ideal taps
   (build/work, not kept) shows the same pattern, and each slice is described well by a first-order
   filter of its input whose time constant grows from 0.34 ns at the bottom of the range to 0.48 ns
   at the top, which is the preamp's bandwidth falling as its common level rises. A spread of
   amplitude and phase between comparators is distortion for the converter.
3. Two changes to the preamp were tried on that bench and dropped. Smaller bleed sinks (5.3 to
   5.6 um instead of 5.9 um) lower the gain to 1.7 to 2.9 but leave the level-dependent response
   unchanged, and a pair of switches that shorts the preamp outputs once the latch has decided made
   no difference either. In the eight-slice offset bench the decisions near threshold also flip back
   and forth over a few mV, which points to kickback through the shared taps and bias lines.

The spectrum of the 128 codes shows what dominates. The largest spur is the second harmonic, folded
to bin 6, at -34 dB. A delay that grows linearly with the input level gives exactly that: with the
time constant spread of 0.14 ns found above, the error is about 2 pi f A times 0.07 ns, or 4.8 mV
against the 228 mV tone, -33.5 dB. The bandwidth falls with level because the diodes carry only the
small difference between half the tail current and the bleed current: the tail loses 5% of its current
as the common source rises at the top of the range, and the diode current then drops by 40%.

A fourth change was tried on the eight-slice bench: a res_high_po resistor between the preamp outputs,
which sets a floor on the differential conductance without moving the common level or the headroom. With
40 kohm (gain 2.1 to 2.7 at tt) the fitted time constants lie between 0.10 and 0.16 ns at every tap; with
20 kohm (gain 1.6 to 1.9) they are all within 0.06 ns. The whole converter with the 40 kohm resistor in every preamp gave
27.9 dB in the sine bench at tt (a copy of the configuration that swaps in that preamp, run like the
sine at tt), against 24.9 dB without it. Its spectrum puts the third harmonic (folded to bin 55) at
-34.8 dB and the second at -37.7 dB, with a cluster of spurs at -41 dB next to the tone, so the second
harmonic is no longer the main loss and the tap feedthrough below is the next suspect. The resistor is
not in the committed preamp yet, because the offset and trim budgets have to be set again around the
lower gain and every corner has to be run again.

The taps move as well. A shorter copy of the sine run at tt that also saves five taps (45 converting
cycles, build/work, not kept) shows tap 32 swinging 10.8 mV peak to peak (2.9 mV rms) during conversion,
taps 20 and 45 about 9 mV, and taps 5 and 60 under 3.2 mV. That is the feedthrough of the review's
finding 8: the crossing slices couple vin into their taps through the input pair's gate capacitance
(16 um by 0.6 um lvt devices), and a mid tap of the 420 ohm string sits behind about 105 ohm. At 2.9 mV
rms it costs about as much as the quantisation noise.

The next step is a preamp whose bandwidth does not fall with the common level (smaller drain and latch
loads on its outputs, or a load whose conductance does not vanish with the diode current) and less feedthrough onto
the taps (a smaller input pair, or a lower string impedance).

## ngspice crash at start-up

Whole-converter runs stopped now and then with a general protection fault before or at the start
of the transient, always at the same instruction of ngspice 45, in the lookup of its
command-completion trees. In the CI runs of fbb427c, 942e517, ceacda0 and b31f9db one to eight runs
each were lost this way, and a deck that faulted once could pass by hand.

The cause is a buffer overflow in ngspice's parser of XSPICE instance lines, set off by the logic's
d_cosim instance. The parser records every token it allocates on an `a` line in a static table of
512 entries with no bound check, and reads the line twice, so a line of T tokens records about 2T + 4
entries. The single logic instance had 395 tokens (66 inputs, 324 outputs, brackets and model) and
recorded 794, so entries 512 to 793 overwrote the statics that follow the table with pointers to
token strings: the XSPICE circuit pointer, the flag that turns command completion off, and the
roots of the completion trees. The flag is one byte and took the low byte of a string address, which
is one of 16 values for 16-byte aligned strings. In 15 layouts of 16 the byte was not zero,
completion was switched off by accident and the run went on; when it was zero, the next keyword
added (the breakpoint of `stop when`, or the first saved vector as the transient opened its plot)
walked a "root" that was a token string ("xdut.xlo...") and faulted. A `let` before the first
analysis faulted every time in another way, through the overwritten circuit pointer. The layout
depends on every allocation before the line is parsed: the deck's text and path, HOME and the
ngspice history file in it, which ngspice reads at start-up and which the slice bench's ngspice
sessions write beside the converter's runs in CI. That is why the faults followed the deck text and
folder and came and went between CI runs.

This was found with core dumps and a hardware watchpoint on the overwritten circuit pointer, whose
writer is the token recorder of the instance-line parser. In copies of the CI folders of b31f9db
(`ngspice -b` as the sign-off command runs it, with its start-up file and one thread), the wake at
ss_cold faulted in 4 of 4 start-ups with one HOME history and the ramp at ff_hot in 4 of 4 with an
empty 19-character HOME, and the offset deck of fbb427c in 6 of 6 with another history; with a test
split of the logic line into two lines of the same lengths as below, the wake and the ramp started
cleanly in 17 start-ups each, over 16 history layouts that included the faulting ones, and the
offset deck in 35. Under gdb the table then peaks at 474 entries and the completion flag and roots
keep their own values. Lines in the start-up file can't avoid it, because the
overflow happens while the deck is parsed.

The logic now runs as two d_cosim instances of 235 and 231 tokens, each with all 66 inputs and part
of the outputs, built as two libraries (doc/notes/logic.md). A split glue run alone against the
single instance for 250 ns with random dout patterns gave every output the same.

## Decisions that flipped near threshold

In the first cut's offset bench the decisions flipped back and forth over several mV while the input
ramped, and at tt with mismatch off the phase after calibration and the phase with cal_en low read
thresholds up to 1.4 mV apart. The same happened with the new preamp: three to seven 0-to-1 changes per
slice on a ramp of 0.5 mV a cycle, and the two phases 2.7 mV apart on tap 9 (offset bench at tt,
`--samples 0`). The cause is numerical. `set xtrtol=7` lets ngspice take steps seven times as coarse
in its truncation control, and a latch that starts from a few mV of imbalance amplifies the integration
error of its first few hundred ps into a decision. Copies of that run (build/work, not kept) gave:

| ngspice setting | 0-to-1 changes per slice, after calibration | CPU |
|---|---|---|
| `xtrtol=7` | 3 to 7 (1 to 2 with cal_en low) | 1.0 |
| `xtrtol=3.5` | 3 on every slice | 1.15 |
| `xtrtol=2` | 1 to 2 | 1.3 |
| `xtrtol=7` with a breakpoint every 30 ps over the first ns after each clock edge | exactly 1 | 1.5 |
| no `xtrtol` (ngspice's trtol = 1 for XSPICE) | exactly 1 | 1.7 |

With the full truncation control every slice changes its decision once, and the two phases agree within
the ramp's resolution. The wrongly flipped decisions in the first runs also fell on the same clock cycle
in every slice, which no circuit fault of one slice would do. The offset bench now unsets xtrtol, and its
search re-checks each threshold 0.15 mV either side, so that a slice whose decisions do not repeat fails
the row instead of giving a number. The conversion benches keep `xtrtol=7` for their CPU time (doc/cpu.rst),
which left their calibration's last decisions open to the same error: the ramp at tt missed code 41 in
the CI run of c351264 and code 44 with device bypass (`signoff sim signoff/shaflash.toml ramp --corner
tt`, bypass in a copy of the configuration), a different code each time, although every slice is the
same without mismatch and the sine deck's calibration leaves every trim at zero. A ramp with the full
control throughout did not finish within the bench's 75 minutes. ngspice takes xtrtol up again whenever
a stopped transient resumes, so the wake, ramp and sine decks now run the wake-up and calibration with
the full control and stop when valid rises, then set `xtrtol=7` and resume for the conversion. That
costs the time of about 14 cycles in the ramp and the sine (their calibration's 20 cycles at 1.7
times), and about 20 in the wake bench. It did not remove the missing code: the CI run on a clean clone
of 942e517 still misses code 44 at tt, so the calibration's decisions are not its cause, and the
conversion's own decisions near threshold at xtrtol=7 are the next suspect.

## Missing code at tt

The conversion's decisions near threshold at xtrtol=7 are the cause. A copy of the ramp deck that
runs the same ramp from 38 to 48 LSB above vrefn, with the same phase against the clock, the same
wake-up and the calibration at full control, was run with four settings for the conversion
(`signoff sim signoff/shaflash.toml ramp --corner tt` in copies of the project, one setting each):

| Conversion | Codes 39 to 47, samples each | Timepoints in 27 cycles of conversion |
|---|---|---|
| xtrtol=7, as the bench ran | 2 2 1 2 3 2 0 2 2 (code 44 missing, as in CI) | 2,542 |
| xtrtol=4 | 2 in every code | 3,098 |
| xtrtol=2 | 2 in every code | 3,818 |
| full truncation control | 2 in every code | 4,786 |

At xtrtol=7 the thresholds of codes 40 to 45 move by a quarter LSB or more, which with the ramp's
half-LSB step drops code 44 and doubles up code 42. From xtrtol=4 on every code gets its two samples,
as it should without mismatch. xtrtol=4 throughout costs 22% more timepoints in conversion, about 45 CPU-minutes over the five
ramp runs of CI, which stood at 106 minutes against its hard limit of 120.

Lowering xtrtol evenly does not help on the way there. The same segment, in copies of the deck:

| Conversion | Codes 39 to 47, samples each | Timepoints in 27 cycles |
|---|---|---|
| xtrtol=7 with `option xmu=0.49` (damped trapezoidal rule) | 2 2 3 2 0 3 1 3 1 (43 missing) | 2,584 |
| xtrtol=6 | 1 1 3 1 3 2 2 2 3 | 2,716 |
| xtrtol=5 | 1 3 2 2 2 3 2 0 2 (46 missing) | 2,900 |
| xtrtol=7, at 4 from 0.25 ns before to 1.25 ns after each rising edge | 2 in every code | 2,920 |
| xtrtol=7 with `option method=gear` | 2 in every code | 3,471 |

The timepoints at xtrtol=7 gather in two spans of each cycle, the latches' evaluation after the
rising edge and their reset after the falling edge, and only the evaluation needs the tighter
control. The ramp deck now stops the transient around every rising edge and runs that window at
xtrtol=4 and the rest of the cycle at 7, for 15% more timepoints in conversion. The window also
removes the missing code 50 at 250 MS/s (a segment of codes 47 to 55 gives 2 3 1 2 2 2 2 2 2 with
the window, 2 3 2 0 2 2 2 2 2 at xtrtol=7 as in CI, and two samples in every code with full
control), and the whole ramp at tt gives no missing code, with DNL and INL peaks of 0.50 and 0.53
LSB against 1 and 1.01 in the CI run of b31f9db (`signoff sim signoff/shaflash.toml ramp --corner tt`
with this deck, 2,708 s of CPU). The segment run again with the split logic of cc3368e gave the
same samples and timepoints. The CI run of 07f8bbd, with the window, gave no missing code at tt, ss_cold, ss_hot and
at 250 MS/s, and one at ff_hot (code 20). A segment of the same ramp at ff_hot (16 to 26 LSB above
vrefn, same phase) reproduces it with the window (codes 16 to 26 at 2 2 3 2 0 2 2 2 2 2 2) and gives
two samples in every code with full truncation control in conversion (`signoff sim
signoff/shaflash.toml ramp --corner ff_hot` in copies of 07f8bbd), so the ff_hot miss is numerical
as well, and the window at xtrtol=4 is not tight enough there. Full control costs about 88% more
timepoints in conversion at tt, which CI's 113 minutes cannot take; the next step is a tighter or wider
window, tried on the ff_hot segment first. The row stays on the pending list. The wake and sine
decks still convert at
xtrtol=7; their rows read codes against a fitted aperture and a tone, not single thresholds.

## Where the offset bench reads a decision

In the CI run of c351264 two of the eight offset runs at ss_cold gave no value, because the search in
the deck's control block had read one decision otherwise than the post-processing. The search reads
dout when the transient stops, 1 ns after the bench clock's falling edge, and the post-processing read
it 0.45 of a period after the strobe. At ss_cold the latch clock (clkl_1) lags the bench clock by
0.59 ns, and a decision near threshold reaches dout up to 1.8 ns after the strobe. A first repair read
both 0.1 ns before the bench clock's falling edge, which at ss_cold is only 1.8 ns after the strobe:
four of six runs then failed, with dout caught half-way. Both now read at the search's instant, when the
latch is in reset and its NOR stage holds what the logic registered at the falling edge of its own
clock. With that, all eight runs at ss_cold give a value, 0.53 to 0.83 mV after calibration and 4.6 to
10.2 mV before (`signoff sim signoff/shaflash.toml offset --corner ss_cold` of this revision), and the
post-processing, run again on the record of the offset bench at tt with mismatch off, gives the same
thresholds as before the change.

## First sample after the inputs return to vin

The first strobe after the search comes 2.5 ns after the switches put vin back on the preamps, and
the switch kicks the pin by up to about 110 mV. In the wake bench at ff_hot with device bypass the
first converted code was 2 LSB off the input read at the fitted aperture delay, while every later
code was within 1 LSB (`signoff sim signoff/shaflash.toml wake --corner ff_hot`), which fails the
row convert. The logic now drops that sample: the conversion flag (now converting) follows the return to vin by one more
falling edge, so the first code counted is taken 7.5 ns after the switch, and valid rises one clock
cycle later than before.

## Device bypass in the offset bench

In the CI run of 942e517, the first with device bypass, sample 1 of the offset bench at ss_hot gave no
value: slice 9 decided 0 at +0.119 mV and 1 at -0.231 mV after calibration, 0.35 mV apart against the
0.3 mV allowed for memory. The same two samples at ss_hot without bypass (`signoff sim` with the
option taken out in a copy of the configuration) give 0.64 and 0.93 mV. An `option bypass=0` in the
offset deck's control block before its transient made ngspice stop with a segmentation fault, like a
vector made there, through the parser overflow described above. The CI run of ceacda0 lost sample 3 at tt in the same way (slice 1 decided 0 at
+0.032 mV and 1 at -0.318 mV), and the bias bench read 0.55% at ss_hot against its 0.5%, because
bypass left the tail's last drift unsolved.

The option now stands as a `.option bypass=0` card in the offset and bias decks, which ngspice reads
after the configuration's options. With it the offset bench gives 1.04 to 1.08 mV in samples 1 to 3 at
tt and 0.64 and 0.93 mV in samples 1 and 2 at ss_hot (`signoff sim signoff/shaflash.toml offset
--corner tt --samples 3`, and `--corner ss_hot --samples 2`), and the bias bench 0.21% at ss_hot.


## Power-down current from its own bench

pd_current is read from the standby bench, which holds the whole converter powered down with the
clock running and averages each pin's current over whole clock cycles of the transient. Two things
went wrong in its first runs at ff_hot (`signoff sim signoff/shaflash.toml standby --corner ff_hot`).

The operating point needed dynamic gmin stepping and came out with every NOR output latch half-way,
dout and qb both at 0.93 V on a 1.98 V supply, which no operation can leave behind. The transient
resolves them within 0.7 ns, to 0 in every slice, while the same deck with the planted fault's patch
started from a different point with 42 of the 63 douts high. The deck therefore records every dout,
and the measurement refuses a record in which one of them lies between 10% and 90% of vdd inside its
window, as it refuses a current that still drifts between the window's two halves.

With the trapezoidal rule the supply current rang from one timepoint to the next by about
+-100 uA, and the averages of single clock cycles scattered from 8.2 to 11.4 uA, so two 10 ns halves
read 10.5 and 10.1 uA. The full truncation control alone did not help (10.9 and 10.2 uA). With Gear
integration and the full truncation control every cycle reads 9.64 to 9.69 uA from the first one on,
so the deck sets both (the power-down transient is cheap) and stops at 30 ns, with a window of four
cycles from 8.75 ns. Each bound of the window lies a quarter period after a rising clock edge, because
a bound on an edge cuts that edge's charge in half.

| Run at ff_hot | Integration | Window | pd_ua |
|---|---|---|---|
| standby as committed | Gear, full control | 8.75 to 28.75 ns | 9.75 uA (supply pin 9.65 uA) |
| standby with the planted fault (plain pfet_01v8 head switch) | Gear, full control | 8.75 to 28.75 ns | 78.3 uA |
| standby, first deck | trapezoidal, xtrtol=7 | 13.75 to 38.75 ns | 10.5 uA |
| standby with the planted fault, first deck | trapezoidal, xtrtol=7 | 13.75 to 38.75 ns | 79.2 uA |
| standby | trapezoidal, full control | 8.75 to 28.75 ns | 10.5 uA |
| wake, CI run of 07f8bbd | trapezoidal, xtrtol=7 | 19 ns before en | 10.48 uA |

The trapezoidal figures lie about 0.8 uA above the Gear figures in both the design and the fault, so
the wake bench's old reading carried the same integration error. The vrefp pin carries 0.085 uA,
vrefn -0.015 uA and iref 1.5 nA at 1.98 V.

## Shorter wake and offset benches

The wake bench kept 41 ns of power-down only to read the leakage, and ran 32 cycles after valid rose.
It now raises en 1.3 ns after the falling clock edge at 5 ns, the same phase as before, and its control
block stops 20 cycles after valid rises, so a change of the logic's latency moves the stop with it.

| Corner | wake_ns | Code errors (codes checked) | active_mw | Cycles | CPU |
|---|---|---|---|---|---|
| tt | 92.0 ns | 0 (20) | 15.18 mW | 39.7 | 505 s |
| ss_cold | 92.3 ns | 0 (20) | 11.85 mW | 39.7 | 531 s |
| ss_hot | 92.2 ns | 0 (20) | 12.84 mW | 39.7 | 503 s |
| ff_hot | 92.0 ns | 0 (20) | 19.53 mW | 39.7 | 536 s |

Those are `signoff sim signoff/shaflash.toml wake --corner CORNER` of this revision, against 58 cycles
and about 17 minutes a run before, with the same wake_ns as the CI run of 07f8bbd.

The offset bench took 69 cycles: two wakes of 13 and 7 cycles before sel falls, 16 decisions in each
search, and idle cycles around both. The control block now raises and drops en itself, starts each
search on the first strobe at least 0.5 ns after sel falls, and keeps en low for one cycle between
the two wakes. The search after calibration starts on the tap and halves a move of 3.2 mV six times,
which reaches 6.3 mV and brackets the threshold within 0.1 mV. The search with every trim at zero
starts at the first threshold less the trim times 2.5 mV and takes 6 decisions whose moves are scaled
for each slice, so that they cover 0.6 to 4.4 mV a trim step and 1 mV more (a bracket of 0.1 mV for a
trim of 0 or 1, 0.6 mV for a trim of 9). Each search ends with two checks 0.35 mV outside its
bracket instead of four. A threshold beyond either search, or a check on the wrong side, fails the run as before. At
ss_cold the first wake takes one cycle more than at tt, because the logic's rail rises more slowly, so
the bench takes 38.2 cycles at tt and ff_hot and 39.2 at ss_cold and ss_hot.

At tt without mismatch (`signoff sim signoff/shaflash.toml offset --corner tt --samples 0`) the new
bench gives thresholds within 0.08 mV of the old one's, in 121 s of CPU against 170 s:

| Figure | Old bench | New bench |
|---|---|---|
| after_mv | 0.763 mV | 0.802 mV |
| before_mv | 0.763 mV | 0.753 mV |
| largest difference of a slice's threshold, after / before | | 0.075 / 0.075 mV |
| preamp_gain_min, max | 3.019, 3.127 | 3.018, 3.129 |
| trims | all 0 | all 0 |

With mismatch the two benches agree less closely, because a decision near threshold depends on the
one before it. Samples 1 and 2 at ff_hot and ss_cold were run with each bench in its own copy
(`signoff sim signoff/shaflash.toml offset --corner CORNER --samples 2`):

| Corner, sample | after_mv, old / new | before_mv, old / new | Largest difference of a slice, after / before | trim_step_mv, old / new | CPU, old / new |
|---|---|---|---|---|---|
| ff_hot, 1 | 1.31 / 1.54 | 14.17 / 14.14 | 0.23 / 0.18 mV | 2.90 / 2.87 | 150 / 141 s |
| ff_hot, 2 | 1.64 / 1.92 | 13.76 / 13.59 | 0.28 / 0.23 mV | 2.84 / 2.84 | 183 / 141 s |
| ss_cold, 1 | 0.45 / 0.37 | 9.86 / 9.98 | 0.08 / 0.13 mV | 1.14 / 1.15 | 251 / 140 s |
| ss_cold, 2 | 0.63 / 0.64 | 10.17 / 10.20 | 0.08 / 0.22 mV | 1.18 / 1.20 | 186 / 161 s |

The trims are the same in both, with trims up to 9, and the preamp gains agree within 0.01. At the
same input of -1.67 mV slice 63 of sample 2 at ff_hot decided 0 after a 1 in the old search and 1
after a 0 in the new one, so its threshold moves by about 0.25 mV with the last decision, within the
0.3 mV that the budget allows, and each search reports the side of that band where its path ends.
With every trim at zero a slice with a large trim is bracketed within a few tenths of a mV only. Over
these four runs a slice's threshold with every trim at zero lay at most 66% of the scaled reach from
where its trim put it (ss_cold), and a trim moved the threshold by 0.85 to 3.95 mV a step. At ss_hot
the new bench gives 0.62 and 0.91 mV after calibration and 11.07 and 9.92 mV with every trim at zero
in 118 and 140 s (the old bench was not run there). The CPU figures come from a machine shared with
other runs.

The preamp's gain is now fitted to levels that spread over at least 2 mV, because the searches no
longer swing 23 mV from the tap. The first trial with cal_en low is left out of the fit, as it comes
one strobe after the switch back to vin and may lie mV from the tap, while the first trial after
calibration sits on the tap, where the output hardly moves.

## A failed operating point that let calibration run at xtrtol=7

With the preamps' new loads and the top's ammeters, the operating point of the powered-down
converter at tt failed its dynamic gmin stepping in some netlists and came out of true gmin stepping
with vddl at 1.8 V, valid and every code pin at 0.74 V, and vin at 0.73 V against its source's 0.356 V.
The transient recovered within about 14 points, but `stop when v(valid) gt 0.7` fired at the first
point, so the sine, ramp and wake decks set xtrtol=7 for a calibration that needs the full truncation
control. On the sine deck cut to 40 cycles at tt this gave every trim +2 instead of 0 and 19 of 21
codes one LSB low (`signoff sim` of a scratch copy of the cut deck). The operating point is
ill-posed at power-down because the string and the latch nodes float, and a small change of the
netlist tips it one way or the other: the same operating-point deck converged with the new preamp and
the ammeters, and failed with the old preamp and the ammeters. The three decks now stop on valid only
after the first nanosecond (`stop when v(valid) gt 0.7 when time gt 1n`), and the wake bench's
measurement refuses a record whose logic rail is not down before en rises.

The first guard stopped on valid low, deleted that stop and resumed. The stop came at the first time
point, before ngspice had made the output vectors, so the delete also emptied the save list and every
node was kept: each whole-converter run held 4.0 GB at once instead of 3.3 and grew by about 20 MB a
minute, and in the CI run of b6eba40 the kernel's out-of-memory killer ended the ramp at ss_hot with
six such runs at once. That run was stopped. The sine deck with the old control block stayed at
3.28 GB over the same minutes, and the wake deck with the conjunction above stays at 3.28 GB.
