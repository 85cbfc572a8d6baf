# Comparator slice layout

The slice (input switch, preamp, latch and its trim bank) is drawn by `layout/comparator.tcl`, a
Magic script that places the kit's device generators and wires them. `make -f layout/layout.mk
layout` runs it in batch and writes `build/layout/comparator.gds`. Every device comes from `magic::gencell_makecell` with the
parameters of its `sky130::..._defaults`, and is placed at its origin with `getcell`.

## How it is drawn

The devices stand in horizontal rows, each row centred on the slice's axis, and every device keeps
the generator's guard ring. Neighbours in a row overlap by one ring side, so a row has one
continuous ring structure. Each device carries gate contacts on top only and an extra metal1 strip
on the left side of its ring.

Wiring follows one pattern everywhere. Source, drain and bulk strips drop on metal1 to metal2
tracks in the channel below their row, and gate contacts rise to tracks in the channel above. A
channel holds the gate tracks of the row below it under the drain tracks of the row above, and no
two nets share a track, with one exception described below. Metal3 trunks at both sides of the
core join the tracks of one net, and vdd and vss have trunks on each side. The clocks, dout and qb
join theirs over the core instead. The ports are labelled
on the top end of their trunks, in the order of `.subckt comparator`.

The rows, from the bottom:

| Row | Devices |
|---|---|
| 1 | switch NMOS, three nfet_01v8_lvt W=8 |
| 2 | switch PMOS, three pfet_01v8 W=2 |
| 3 | preamp pair between the two halves of its tail (pfet_01v8 W=4.5 L=0.5, five fingers each) |
| 4 | preamp loads: res_high_po w=0.69 l=21 twice, with the diode NMOS outside them (outp side on the left) |
| 5 | latch NMOS: cross pair, resets, clock inverter and the NOR latch |
| 6 | iso switches, the trim line inverters' NMOS (W=3) and the cal inverter's NMOS |
| 7 | latch PMOS: head switch on the axis, input pair, cross pair, NOR latch, kickback capacitors, base loads at the ends |
| 8 | trim line inverters' PMOS, the clock inverter's PMOS and the cal inverter's PMOS |
| 9 to 12 | trim units, 9, 8, 8 and 8 on each node |

The preamp pair is one 18-finger pfet_01v8_lvt of W=4 L=0.5. The two fingers of one side share a
drain, and the eight finger pairs run ABBA ABBA (A is the device on inp), so both sides have the same
centroid. The outer finger at each end is a dummy with gate, source and drain on the tail node, which
LVS drops as shorted.

The latch rows are mirror-symmetric, with the head switch and the clock inverter's NMOS on the axis
and every device of the dn side mirrored by its dp twin. In row 7 this takes in the kickback
capacitors xneu_n and xneu_p (pfet_01v8_lvt W=2 L=0.35, gate on the preamp output, channel on clkb)
next to the NOR latch, and the base loads xpc_n and xpc_p (pfet_01v8_hvt W=2 L=1, gate on dn or dp,
channel on vdd) at the two ends. The cal inverter's PMOS (W=0.84) stands at the right end of row 8,
because between two W=2 devices its lower n-well leaves a notch narrower than the n-well spacing.

Every trim unit is the same generated cell (nfet_01v8 W=0.84 L=0.15, body on vss). The dn units
fill the left half of each trim row and their dp twins the right half, in mirror order, 33 on each
node. The table `trim_bank` at the top of the script lists node, line and unit count for each group
as in `circuits/latch.sp`, including the cal unit on calb, the fixed unit on vss and the two dummies
on vdd, and `trim_unit` gives the unit's device and size. A change in the schematic's trim bank is
made in those lines only, since the rows, tracks and trunks follow from them.

Magic flattens the slice before it writes the GDS. The overlapping rings of neighbouring devices
are separate subcells before that, and Magic then draws two contact arrays that do not line up.

## Differential wiring

A few femtofarads of unbalanced coupling from a clock, or from a node that carries the last
decision, move the slice's threshold by millivolts (see `doc/notes/slice_bench.md`). The
differential nets are therefore drawn as mirror pairs: outp/outn, inp/inn, dn/dp and ln/lp, with
the first net of each pair on the left. The script orders the tracks of every channel by these
rules:

- When the stubs of the two nets of a pair lie on opposite halves of the core, the pair takes one
  track height, the left net from its trunk to the axis and the right net from the axis to its
  trunk. Both halves then have the same neighbours along the same length.
- A pair whose stubs overlap (the preamp drains, the cross-coupled gates) takes two neighbouring
  tracks with a vss track on the outer side of each. Each net's track is drawn out to the mirror
  image of its twin's far end, so both carry the same length of wire.
- A differential track lies next to a supply track, its own twin or another symmetric pair of the
  same block (preamp or latch) only. Anywhere else the script puts a vss shield track in between.
  dout never lies next to clk, clkb or qb either.
- The two sides of the input are the exception to the twin rule. Any capacitance between them
  carries vin straight into the tap, so vin and inp never lie next to tap or inn, and inp and inn
  get a vss track between them although they are twins. The list `input_sides` in the script
  names the two sides. The same holds for the trunks, which keep inp and vin on the left and inn
  and tap on the right.
- dn and dp keep an empty track pitch to every neighbour, because their capacitance sets the trim
  step.
- The differential pairs take the outer edges of a channel, next to their own row, and the nets that
  switch every cycle meet in the middle.

The trunks are mirrored as well. dn and dp are innermost on their sides with an empty position next
to them, then ln and lp, a vss trunk, outp and outn, inp and inn and another vss trunk. Both sides
start at the same distance from the axis. clk and clkb have no trunk at the side, where the tracks of
one twin only would cross it. Each clock has two metal3 trunks over the core, at 0.35 um (clkb) and
1.05 um (clk) either side of the axis, so that a track crossing a clock crosses it on both halves.
dout and qb also join their tracks over the core, midway between their outermost drains, which
keeps them short. The ports clk and dout are therefore labelled over the core, on the top end of
one of their trunks there.

## Spacing

The metal2 tracks are at a 0.5 um pitch, which leaves 0.18 um between the 0.32 um via landings of
neighbouring tracks. The metal3 trunks are 0.4 um wide at a 0.7 um pitch, which leaves the metal3
minimum spacing of 0.3 um. A channel starts 0.4 um from the ring of the row beside it, and the first
trunk stands 0.8 um outside the outermost strip of the core on its wider side, at the same distance
on the other. All four values sit in the script next to `axis`. A net that ends the gate tracks of
a channel and also starts its drain tracks keeps one track, since two via2 landings of one net at
one pitch leave a metal2 notch narrower than 0.14 um.

## Size and extraction

The slice measures 54.9 x 153.3 um (8,420 um2 as signoff reports it). Most of the height is in
the channels, which give every net its own track and add the vss shields and the empty pitches
around dn and dp, and most of the width outside the widest row is in the 35 trunks at the sides.

`signoff extract signoff/comparator.toml comparator` gives a flat netlist of 146 devices: 144
MOSFETs and two res_high_po_0p69, with 318 parasitic capacitors. The trim units are not merged, so
the bank alone is 66 MOSFETs, and the preamp pair counts as its 18 fingers.

| Device | Count |
|---|---|
| nfet_01v8 | 90 |
| nfet_01v8_lvt | 3 |
| pfet_01v8 | 26 |
| pfet_01v8_hvt | 3 |
| pfet_01v8_lvt | 22 |
| res_high_po_0p69 | 2 |

## Status

`signoff run signoff/comparator.toml -j 2` on this revision of the script ends SIGNOFF PASS:

| Check | Result |
|---|---|
| drc | pass, no violation in the kit's KLayout deck or in Magic's full rules |
| lvs | pass, 68 devices and 16 ports match |
| pex | pass |
| spec | pass, slice_offset_after_cal 0.84 mV worst over 8 samples at each tap (tt) |
| faults | pass, `tests/faults/trim_unit_on_wrong_line.patch` still fails LVS |

lock, lef, rebuilt and goals do not apply to the slice. The slice's figures at the other corners are
in `doc/notes/slice_bench.md`.

The figure `doc/plots/comparator_layout.png` shows `build/layout/comparator.gds` from
`make -f layout/layout.mk layout`, drawn with the kit's KLayout colours by `make layout-plot`
(`tools/plot_layout.py`).

## Problems met while drawing

| Seen | Cause | Fix |
|---|---|---|
| 820 Magic errors, licon.2 and "can't abut or partially overlap between subcells" | overlapping guard rings of neighbouring generated cells, each with its own contact array | flatten into `comparator` before the GDS is written |
| nwell.2a in row 8 | cal inverter PMOS (W=0.84) between two W=2 PMOS | placed at the end of the row |
| LVS: five pfet_01v8_lvt in the layout against four | the pair's dummies had their gates on vdd, so they were not shorted | dummies have every terminal on tail |
| met3.6 on the trunk of a net with one track | a trunk of one via is 0.4 um long | trunks are at least 0.8 um long |
| Magic crashed after the flatten | `cellname delete` of the unflattened cell | the unflattened cell is left in memory |
| slice bench: threshold +5.0 mV at tt without mismatch, memory up to 0.57 mV, half the schematic's trim step, no value at ss_cold and ss_hot | clock couplings on one twin only, latch trunks beside the preamp trunks, dn and dp tracks side by side across the trim bank, a long dout trunk between clkb and qb (`doc/notes/slice_bench.md`) | the differential wiring above; the step and the ss corners are not yet where the schematic is |
| met2.2 at the clkb trunk after the tracks were reordered | clkb ended the gate tracks of channel 7 and began its drain tracks, and two via2 landings of one net one pitch apart left a notch | such a net keeps one track |
| 2.3 fF from inp to inn and 2.0 fF from inp to tap in the extracted slice, which carry vin into the tap | the twin rule put inp and inn on neighbouring tracks, 0.18 um apart, in channels 0, 1 and 3 | the input rule above. See the table below for the capacitances |

The capacitances between the two sides of the input were summed over every extracted capacitor
between the two nets in `build/layout/comparator.merged.spice`, made by `make -f layout/layout.mk
layout extracted` before and after the input rule:

| Nets | Twins side by side | vss track between the sides |
|---|---|---|
| inp, inn | 2.32 fF | 1.01 fF |
| inp, tap | 1.98 fF | 1.98 fF |
| vin, tap | 0.02 fF | 0.02 fF |
| vin, inn | 0.00 fF | 0.00 fF |

What is left does not depend on which tracks lie side by side. The switch between inp and tap has
source and drain strips of li and metal1 next to each other along its full width. Extracted on its
own by Magic (`extract all` and `ext2spice cthresh 0` on the generated cell), the W=8 NMOS has
1.32 fF between them and the W=2 PMOS 0.33 fF. The generated preamp pair, extracted the same way,
has 0.06 fF between neighbouring gates, or 0.25 fF over its four boundaries between an inp and an
inn finger. Most of the rest of inp to inn is where the eight gate stubs of inn cross the inp track
in channel 3. Magic's overlap and fringe values for metal1 under metal2 give about 0.07 fF for
each such crossing.

## Extracted netlist

The converter needs the slice 63 times, so its benches get a netlist of the drawn slice in which
parallel devices are merged. `make extracted` writes it in two steps:

1. `signoff extract` matches the layout to the schematic and writes the flat extraction with
   capacitance only, as `build/layout/comparator.spice`. It has the schematic's port order and net
   names, with the level of the child flattened into the name (`x_latch_dn` for `x_latch/dn`).
2. `tools/merge_extracted.py` writes `build/layout/comparator.merged.spice`, in which every group of
   exactly parallel MOSFETs is one instance.

Two MOSFETs are parallel when model, gate, bulk, W, L and every other value agree and their drain and
source nets are the same pair in either order. The merged instance takes the first device's name and
orientation, with `m=N` and `mult=N`. Magic puts the whole area and perimeter of a shared diffusion
on one device and zero on its neighbours, so the merged instance gets the group's mean junction
values, and `m` multiplies them back to the group's total. Capacitors, the two resistors and any
device that already carries `m` or `mult` are copied unchanged. Shorted dummies are kept. The two
end fingers of the preamp pair (gate, source and drain on tail) become one instance with `m=2`, which
loads tail with its junctions as drawn, and LVS drops it.

| Netlist | MOSFETs | Resistors | Capacitors |
|---|---|---|---|
| flat extraction | 144 | 2 | 318 |
| merged | 67 | 2 | 318 |
| schematic | 66 instances | 2 | 0 |

The merged netlist has one instance more than the schematic, the pair's dummies. It holds all of
Magic's 854.5 fF. With the merged netlist named as the slice's `extracted`, the slice's configuration
passes lvs (68 devices and 16 ports) and pex (the netlist matches the schematic and holds at least
half of Magic's capacitance). The pex check does fail when one trim group is moved to the other
node, or when the capacitors are cut to 40%.

### Mismatch

Copies made with `m` share one mismatch draw (Notes on signoff, ngspice and the kit, section
ngspice), and the kit scales the threshold mismatch of a 1.8 V MOSFET by 1/sqrt(l w mult). With
`mult=N` as well, a merged group draws as one device of N times the area, which is what N parallel
copies add up to to first order. So the merged netlist keeps the mismatch of the flat extraction
for the trim groups, the preamp pair (eight fingers a side) and its tail. Without `mult` the pair's
offset would come out sqrt(8) times too large. A check at tt with 40 groups of 16 trim units at
Vgs = 0.9 V and Vds = 0.1 V gives a spread of the group current of 4.6% for separate units, 4.0% for
`m=16 mult=16` and 18.1% for `m=16` alone.

The schematic writes its trim groups with `m` and no `mult`, so each of its groups draws as a single
unit, sqrt(N) times more than the drawn bank. The trim unit (nfet_01v8 0.84/0.15) has a threshold
sigma of about 24 mV. In a transient at tt, one sigma moves the charge that an in unit takes up to a
node voltage of 0.8, 1.0, 1.2 and 1.6 V by 9.2, 11.6, 12.4 and 13.0 aF. One code step moves one unit
from in to out on one node and from out to in on the other, which is 226, 437, 676 and 1185 aF at
those voltages. One unit's mismatch is therefore 1.1 to 4.1% of a step, depending on how far the
nodes have risen when the decision forms.

| Error in steps, one sigma | Drawn or merged | Schematic |
|---|---|---|
| bit 4 group (16 units) | 0.04 to 0.16 | 0.18 to 0.66 |
| bit 4 carry (all 62 switched units change nodes) | 0.09 to 0.32 | 0.29 to 1.07 |

### Simulation time

The figures in this section were taken on the earlier wiring (316 capacitors, 774.2 fF) and have
not been repeated on the mirrored one. The wake bench was cut short and run at tt with no mismatch,
on one thread with signoff's start-up file. The machine carried other work, so times can be off by about 10%.

| Slice | Stop | Transient analysis time | Transient iterations | Accepted timepoints | Memory |
|---|---|---|---|---|---|
| schematic | 60 ns | 154.0 s | 3741 | 905 | 3.3 GB |
| merged extraction | 60 ns | 162.8 s | 3479 | 891 | 3.3 GB |
| flat extraction | 60 ns | 310.1 s | 3480 | 891 | 6.7 GB |
| schematic | 120 ns | 413.0 s | 10737 | 2090 | 3.3 GB |
| merged extraction | 120 ns | 366.6 s | 9008 | 2032 | 3.3 GB |

An iteration costs 6 to 14% more with the merged netlist than with the schematic, and the transient
took fewer iterations, so a converter run costs about as much as before. The flat extraction doubles
both time and memory, while the merged and the flat netlist give the same waveforms (vin within
30 uV over the 60 ns). The .ac bench tap_lag took 83.4 s of analysis with the merged netlist against
42.1 s with the schematic, because each of its nine operating points needed gmin stepping.

The extracted slice couples vin into the taps more strongly than the schematic. In tap_lag at tt the
coupling per slice rises from 5.5 to 10.1 fF, and the estimated swing of tap 32 from 0.88 to
1.44 mV rms, against the 1.5 mV of the row tap_swing. With the mirrored wiring the coupling is 11.5 fF and the estimated
swing 1.67 mV rms, over the row (`signoff sim signoff/shaflash.toml tap_lag --corner tt` in a copy of
the configuration with the slice's cell, its layout and the merged netlist as its extracted key, and
the decks' include of the schematic slice taken out). Most of the rise is wiring between the two
sides of the input pair. The extracted netlist holds 2.3 fF from inp to inn and 2.0 fF from inp to
tap, with almost nothing from vin to inn, because a differential track could run beside its own
twin. With the vss track between the two sides of the input (above) the same run gives 10.2 fF and
1.50 mV rms, right at the row. Most of what is left of inp to tap lies inside the input switch's own
source and drain strips, so the next step is in the switch devices, not in the wiring.
