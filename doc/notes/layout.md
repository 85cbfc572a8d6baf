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
channel holds one track for every net that the rows on either side need, so no two nets share a
track. Metal3 trunks at both sides of the core join the tracks of one net, and vdd and vss have a
trunk on each side. The ports are labelled on the top end of their trunks, in the order of
`.subckt comparator`.

The rows, from the bottom:

| Row | Devices |
|---|---|
| 1 | switch NMOS, three nfet_01v8_lvt W=8 |
| 2 | switch PMOS, three pfet_01v8 W=2 |
| 3 | preamp pair between the two halves of its tail (pfet_01v8 W=4.5 L=0.5, five fingers each) |
| 4 | preamp loads: res_high_po w=0.69 l=21 twice, with the diode NMOS outside them |
| 5 | latch NMOS: cross pair, resets, clock inverter and the NOR latch |
| 6 | iso switches, the trim line inverters' NMOS (W=3) and the cal inverter's NMOS |
| 7 | latch PMOS: head switch on the axis, input pair, cross pair, NOR latch, kickback capacitors, base loads at the ends |
| 8 | trim line inverters' PMOS, the clock inverter's PMOS and the cal inverter's PMOS |
| 9 to 12 | trim units, 17 a row |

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

Every trim unit is the same generated cell (nfet_01v8 W=0.84 L=0.15, body on vss). The units
alternate between dn and dp along the rows, 33 on each node. The table `trim_bank` at the top of the
script lists node, line and unit count for each group as in `circuits/latch.sp`, including the cal
unit on calb, the fixed unit on vss and the two dummies on vdd, and `trim_unit` gives the unit's
device and size. A change in the schematic's trim bank is made in those lines only, since the rows,
tracks and trunks follow from them. At 17 units a row the bank is about as wide as the preamp row,
and the four rows take less area than three rows of 22.

Magic flattens the slice before it writes the GDS. The overlapping rings of neighbouring devices
are separate subcells before that, and Magic then draws two contact arrays that do not line up.

## Spacing

The metal2 tracks are at a 0.5 um pitch, which leaves 0.18 um between the 0.32 um via landings of
neighbouring tracks. The metal3 trunks are 0.4 um wide at a 0.7 um pitch, which leaves the metal3
minimum spacing of 0.3 um. A channel starts 0.4 um from the ring of the row beside it, and the first
trunk stands 0.8 um outside the outermost strip of the core. All four values sit in the script next
to `axis`.

## Size and extraction

The slice measures 51.4 x 144.3 um (7,413 um2 as signoff reports it). Most of the height is in
the channels, which give every net its own track, and most of the width outside the widest row is in
the 35 trunks.

`signoff extract signoff/comparator.toml comparator` gives a flat netlist of 146 devices: 144
MOSFETs and two res_high_po_0p69, with 316 parasitic capacitors. The trim units are not merged, so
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

`signoff run signoff/comparator.toml --only drc,lvs` on this revision of the script:

| Check | Result |
|---|---|
| drc | pass, no violation in the kit's KLayout deck or in Magic's full rules |
| lvs | pass, 68 devices and 16 ports match |

Adding pex to `--only` passes as well. The slice bench behind the row slice_offset_after_cal is not
part of this check.

The figure `doc/plots/comparator_layout.png` shows `build/layout/comparator.gds` from
`make -f layout/layout.mk layout` at this revision.

## Problems met while drawing

| Seen | Cause | Fix |
|---|---|---|
| 820 Magic errors, licon.2 and "can't abut or partially overlap between subcells" | overlapping guard rings of neighbouring generated cells, each with its own contact array | flatten into `comparator` before the GDS is written |
| nwell.2a in row 8 | cal inverter PMOS (W=0.84) between two W=2 PMOS | placed at the end of the row |
| LVS: five pfet_01v8_lvt in the layout against four | the pair's dummies had their gates on vdd, so they were not shorted | dummies have every terminal on tail |
| met3.6 on the trunk of a net with one track | a trunk of one via is 0.4 um long | trunks are at least 0.8 um long |
| Magic crashed after the flatten | `cellname delete` of the unflattened cell | the unflattened cell is left in memory |
