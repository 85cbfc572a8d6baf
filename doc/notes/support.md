# Ladder, bias and clock driver

These three blocks carry no signal path of their own but set the references, the bias and the timing of every comparator. This note says how they work, what the scratch testbenches measured, and what went wrong on the way. The testbenches live in `build/work/support/` (not in the tree) and load the models with `.lib` at the corner named.

## Ladder

The string is described in ladder.md. The first cut's string (18 strips a segment, 420 ohm) appears in the
first cut's table below.

## Bias

iref flows into two nfet diode units, and an x4 mirror of eight units drives the pfet diode on vbp (80 uA at the density of the tail). Each diode and mirror unit has its own nfet switch in its source, so the pin is open at power-down and the ratio holds. Since the preamp lost its bleed sinks, vbp is the only line the comparators use, and the vbn branch is gone. The sizes are `.param` lines at the top of `circuits/bias.sp`:

| Parameter | Value | Sets |
|---|---|---|
| bias_wn | 1.0 um | iref diode (2 units) and mirror (8 units), L = 0.5 um |
| bias_wp | 66 um | vbp diode at 80 uA; the 45 um preamp tail copies 54.5 uA |

At wake-up a boost pulse (en and not en delayed by an RC, 12.5 ns at tt) switches onto vbp a second diode eight times the first together with a sink eight times the mirror. Because the boost runs at the final current density, vbp slews from the rail and settles toward its final value with a ninth of the time constant, and nothing has to be undone when the boost ends. The release is ordered. The drain switch opens first, while the two boost devices carry equal currents, and the boost gates are cut from vbp and iref four gate delays later. At power-down vbp is pulled to vdd and iref floats up to the compliance of its source.

The bias bench (`benches/bias.sp`, rows bias_settle and bias_off) loads vbp with the 63 real preamps on their own taps and the 0.2 pF column wire, and reads the tail device current of preamps 1 and 63. The first three lines below are from the bias bench in the CI run of c351264; the boost pulse was read by a probe copy of the same bench at each corner, made while the tail was still 46 um (the pulse does not depend on it).

The bench evaluates every device at each step (`.option bypass=0` in its deck), while the converter's benches run with device bypass. With bypass the tail's slow last drift goes unsolved. In the CI run of ceacda0 the settled tail at ss_hot read 52.06 uA instead of 52.21 uA and the error 0.55% against the row's 0.5%, which failed the run. The same bench without bypass gives 0.21% again (`signoff sim signoff/shaflash.toml bias --corner ss_hot`, before and after the option). In the converter's benches, which keep bypass, the simulated tail current carries the same error of about 0.3%, small against its spread over the corners.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Tail current, settled (uA) | 53.2 | 47.5 | 52.2 | 59.3 |
| Largest error from 40 to 100 ns after en (%) | 0.03 | 0.04 | 0.21 | 0.09 |
| Tail 10 ns after en falls (% of settled) | 0.00 | 0.00 | 0.00 | 0.00 |
| Boost pulse (ns) | 12.5 | 14.9 | 16.8 | 13.5 |

## Clock driver

An input NAND passes clk only while the gate is busy (en = 1 or the gate latch holding 1), so nothing on vdd toggles at power-down. The gate latch is transparent while the clock is low, and an AND of the clock and the latch output starts the tree. Because the input NAND opens as soon as en rises, it may pass a partial high phase. The latch therefore sees en through a six-inverter delay, longer than the path through the input NAND, and that partial phase closes the latch on the old 0. The tree is three inverters to clkl, with hvt pfets four times the nfets (an hvt pfet gives a fifth of the nfet's current at ss_cold). Every logic pfet is pfet_01v8_hvt, because a plain pfet_01v8 at L = 0.15 um leaks about 0.2 uA per um at ff_hot.

The logic header is a 240 um pfet_01v8_hvt. A ratioed inverter on vddl (a strong lvt pfet against a long nfet, gated by en) detects vddl above 78% of vdd at tt (66% at ss_cold, 90% at ff_hot). Two flip-flops on the gated clock then release resetn, and en = 0 clears them at once. iso is the complement of resetn, and the output clamps are NAND or NOR gates with buffers sized for the column wires.

## Results of the first cut

The table below is the first cut's, from scratch testbenches with stand-in loads, before the preamp
changed; the bias figures of this revision are in the table above. Testbench loads: 63 tail devices (pfet_01v8, 8 um by 0.5 um, drains at 1.0 V) and 0.2 pF on vbp, 63 bleeds (nfet_01v8, 2 um by 0.5 um, drains at 0.8 V) and 0.2 pF on vbn, 0.515 pF on clkl, 20 fF on clk_logic and resetn, 0.36 pF on iso, 0.45 pF on sel and selb, 0.33 pF on cal, 50 fF on valid and code, 1.5 pF on en_analog, 1.8 kohm, 130 kohm and 100 pF on vddl. The 63 tails present about 1.44 pF (gate capacitance at tt), so the bias is also run with 4 pF more on vbp to cover a heavier tail. "+4 pF" marks those runs.

| Figure | tt | ss_cold | ss_hot | ff_hot | Testbench |
|---|---|---|---|---|---|
| String resistance (ohm) | 419.8 | 467.4 | 488.9 | | ladder/{tt,ss_cold,ss_hot}.sp |
| Switch resistance, both (ohm) | 3.49 | 4.16 (0.89%) | 6.89 | | same |
| Tap error, tt_mm seeds 1 and 2, 16 ladders (LSB) | 0.011 rms, 0.032 max | | | | ladder/mm_ladder_{1,2}.sp |
| Ladder current at power-down, vrefp (nA) | | | | 31 | ladder/ff_hot_pd.sp |
| Tap 32 within 0.1 LSB after en (ns) | 1.5 | | | | ladder/gate.sp |
| Tail within 0.5% after en rises (ns) | 14.7 | | | | bias/tt_c0.sp |
| same, +4 pF (ns) | 17.5 | 21.3 | 22.5 | 16.9 | bias/*_c4.sp |
| same, tt_mm seeds 1 to 4 (ns) | 26.4, 32.0, 27.8, 14.7 | | | | bias/tt_mm*_c0.sp |
| same, tt_mm seeds 1 to 4, +4 pF (ns) | 40.4, 49.6, 38.7, 17.5 | | | | bias/tt_mm*.sp |
| Bleed within 0.5% after en rises (ns), +4 pF | 23.8 | 26.9 | 34.7 | 26.4 | bias/*_c4.sp |
| Tails below 1% after en falls (ns) | 2.0 (3.8 with +4 pF) | 5.7 | 6.3 | 5.1 | bias/*.sp |
| Tail current, final (uA) | 59.9 | 54.1 | 58.0 | 64.5 | bias/*_c4.sp |
| Bias power, vdd and iref pin (uW) | 190 | 161 | 169 | 218 | bias/*_c4.sp |
| iref pin current at power-down (nA) | | | | 1.5 | bias/ff_hot_c4.sp |
| Bias vdd current at power-down (nA) | | | | 6.4 | bias/ff_hot_c4.sp |
| clkl edges, 10 to 90% rise / fall (ps) | 54 / 47 | 72 / 57 | 73 / 65 | 54 / 51 | clock/*_wake.sp, clock/*_tree.sp |
| clk to clkl, rise / fall (ps) | 383 / 448 | 562 / 678 | 537 / 616 | 340 / 426 | same |
| en rising to resetn rising (cycles of 5 ns) | 3.1 | 3.2 | 3.2 | 3.1 | clock/*_wake.sp |
| en falling to resetn falling (ns) | 0.61 | 0.90 | 0.85 | 0.53 | same |
| Header drop (mV at mA) | 16.1 at 1.00 | 18.9 at 0.90 | 18.3 at 0.90 | 16.0 at 1.11 | same |
| Header off-current, vddl at 0 V (nA) | | | | 24 | clock/ff_hot_pd.sp |
| Clock driver vdd current at power-down, clk running (nA) | 7 | | | 97 | clock/tt_wake.sp, clock/ff_hot_pd.sp |
| Clock driver vdd current converting, without the logic (mA) | 0.59 | | | | clock/tt_wake.sp |

The skew across the latches is zero in the schematic, since clkl is one net. clkl stayed low through every power-down with clk running, and every high pulse had full width, with en edges placed in the high phase and 30 ps before a rising clock edge (clock/tt_wake.sp, clock/tt_wake_edge.sp).

## Loads presented

| Block | Input | Load at tt |
|---|---|---|
| ladder | en | 1.23 pF (gate charge over 1.8 V) |
| bias | en | 0.21 pF |
| bias | enb | 4 fF |
| bias | iref | 20 uA at 0.84 V |
| clock_driver | clk | 2.5 fF |
| clock_driver | en | 3.6 fF |
| clock_driver | sel_l | 5.6 fF |
| clock_driver | cal_l | 2.6 fF |
| clock_driver | valid_l, code_l5 to code_l0 | 2.3 fF each |

## Open items

With 4 pF more on vbp, the mismatch between the boost branch and the main branch (about 2% rms, mostly the two pfet diodes) leaves 0.5 to 1% on the tail when the boost lets go, and the diode alone (12 ns time constant with that load) cannot remove it by 40 ns in three of four seeds. With the 63 tails alone every seed settles by 32 ns. A heavier tail needs larger boost and diode devices or more diode current.

At ss_cold vbp sits at 0.23 V with the 8 um tail, close to the mirror's saturation limit (about 0.14 V). A wider tail would lower its Vsg and give the mirror more room.

The clock driver draws 1.06 mW at tt without the logic, mostly in the clock tree, against 0.8 mW in the power plan. The clkl load sets most of it.

## Design failures

### iref switch at the pin

The first bias had its nfet switch in series between the iref pin and the diode. At ss_cold the diode sits near 0.9 V, and with 1.62 V on the gate the switch barely conducted, so the pin rose to 1.56 V and the source delivered 5.2 uA (bias/ss_cold_c4.sp, first version). We moved the switches into the sources of the diode and mirror units, one per unit, so the ratio holds and the pin still opens at power-down.

### Boost release left charge on vbp

The first boost pulled vbp with a sink and a second diode and then switched them off all at once. Whether the drain or the gates were switched, the two devices turned off at different rates, and for a few hundred ps one of them moved vbp alone. That left 12 to 15 mV (7 to 9% of tail current), which the diode then took 40 ns to remove (bias/tt_c4.sp, settling at 60 to 69 ns). We now open the drain switch first, while the boost devices carry equal currents, and cut their gates four gate delays later.

### Charge sharing on iref at wake-up

With the boost sink's gate at 0 V during power-down, connecting it at wake-up pulled iref from the rail to 0.46 V. With 2 um units, iref then took about 20 ns to recover, and vbp could not start until it had (bias/tt_c4.sp, settling at 43 ns). We keep the sink's gate tied to iref through power-down and use 1 um units, which halves the load on iref.

### Switches at 0.9 V at ss_cold

The transmission gates on iref and vbn used plain devices. At ss_cold neither the nfet nor the pfet conducts well at 0.9 V with 1.62 V of drive, so the sink's gate lagged iref by 15 mV and the boost overshot (bias/ss_cold_c4.sp, settling at 64 ns). We now use lvt devices for these switches, with an 8 um pfet on iref.

### Charge injection on release

The wider iref switch then injected charge on iref as it opened, and at ff_hot the tail stepped by 1.1% (bias/ff_hot_c4.sp, settling at 43 ns). The 20 um drain switch on vbp did the same with the light vbp load (6% at tt, bias/tt_c0.sp). We added half-size dummies on iref and vbp and reduced the drain switch to 2 um, because it carries no current once the boost has settled.

### vbn boost release

The vbn boost diode was switched at its drain. When its drain fell after the release, its gate charge moved 3 mV on vbn and the bleed current stepped by 1.8% (bias/ss_hot_c4.sp). Its gate was then switched from vbn in the same order as on vbp. The vbn branch has since gone with the bleed sinks.

### Leakage of plain pfets

The bias drew 1.15 uA at ff_hot at power-down, all in three logic pfets of 2 um (bias/pd_op.sp). A plain pfet_01v8 at L = 0.15 um leaks about 0.2 uA per um at ff_hot against about 1 nA for the hvt device. Every logic and clamp pfet in the bias and the clock driver is now pfet_01v8_hvt, and the bias draws 6 nA.

### Mismatch of copies made with m

The boost sink was one instance with m = 64 and no mult, so the kit applied a single unit's mismatch to the whole sink, which made the boost look worse than it is. Boost devices now carry mult = m, as the ladder's segments do.

### Clock input toggling at power-down

The first gate had the latch and the AND on buffered copies of clk, which toggled through every power-down and drew 4.9 uA at tt (clock/tt_wake.sp, first version). The input NAND now blocks clk while the gate is idle, with the delayed en described above, and the driver draws 7 nA at tt and 97 nA at ff_hot.

### clkl edges

The first tree, with pfets twice the nfets, gave a 153 ps rise at tt. After scaling up, a 2.5:1 ratio still gave 110 ps at ss_cold (clock/ss_cold_wake.sp), because the hvt pfet gives only a fifth of the nfet's current there. A 4:1 final stage (80 um and 340 um) gives 72 ps at ss_cold and 73 ps at ss_hot.

### Power-good threshold

The first detector (an lvt pfet sensing vddl against a weak constant sink) tripped at 52% of vdd at tt, and an inverter skewed the other way tripped at 39% (clock/pg_tt.sp). The trip point needs the pfet to be nearly off, so the pull-down must be the weak device. A 4 um lvt pfet against a 0.42 um by 4 um nfet trips at 78% at tt.

### Boost behind a narrow switch

With the 63 new tails on vbp (about 12 pF) the first bias bench at tt read the tail 7.7% off 40 ns after en, and 1.4% off once the boost's release was fixed. The boost reached vbp through a 2 um drain switch of about 1.5 kohm, which with 12 pF is an 18 ns time constant, and its diode's gate followed vbp through a 1 um gate onto about 2 pF. The drain switch is now 16 um (dummy 8 um) and the gate's transmission gate 4 um, and with the boost shortened to 12.5 ns the tail is within 0.03% from 40 ns on at tt.

### done pulsed at wake-up

At ss_cold the same bench read 5.6% off at 40 ns, because iref fell to 0.45 V just after en rose and vbp did not move until 28 ns. done was the NAND of en and the delayed boost, so for the gate delays between en and boost it went high, cut the boost mirror's gates from iref and grounded them, and reconnecting them shared their charge with iref. done now takes the RC-delayed en in place of en, so it can only rise after the boost has ended, and the tail is within 0.04% from 40 ns on at ss_cold.

## Sizes after integration

The bias figures above were taken with an 8 um tail and 2 um bleeds (L = 0.5 um) as loads, and with
bias_wp = 9.85 um and bias_wbn = 0.75 um. The preamp's tail is 56 um and its bleeds 5.9 um by 1 um, so
the bias now uses bias_wp = 66 um and a vbn diode of 2 units of 2 um at L = 1 um (doc/notes/integration.md).
The 63 tails put about 15 pF on vbp, and the start-up figures have not been run again with that load.
Since then the preamp has a 45 um tail and no bleed sinks, and the bias bench above runs with the 63 real
preamps as its load.
