# Reference string

The ladder is 64 equal res_high_po segments between vrefp and vrefn, with an nfet_01v8_lvt switch at
each end that en turns on. Each segment is 47 strips of 5.73 by 0.8 um in parallel, 2.52 ohm at tt, so
the string with its switches is 162 ohm at tt and draws 1.62 mW (tap_lag at tt). Tap k sits at
vrefn + k x 8 mV and feeds comparator k, which sees it on the negative input of its preamp.

## Why 162 ohm

The string's resistance is set by how far the taps move while the converter runs, not by its accuracy
or its settling. Every slice couples vin into its own tap through its input pair. The tap-side device's
gate-source capacitance sees the pair's common source, which follows vin, so each slice drives a
current proportional to dv/dt into the string. A mid tap sees the 63 currents through about R/8 of the
string, so its swing scales with R times the coupling of a slice.

The tap then moves in quadrature with vin. For comparator k the input is vin - tap k, and a quadrature
term of relative size |H| looks like a delay of |H| / (2 pi f). That delay is largest for mid taps and
for levels near mid-scale, and nearly zero at the ends, so it is distortion and counts against the
1.5 mV rms tap budget in the SNDR budget. A decoupling capacitor would have to beat about 55 ohm (R/4
of the chosen string) at 95 MHz, about 30 pF on every tap, so it is no help.

| String | String at tt (ohm) | Coupling per slice, mean over levels (fF) | Slice 32 at its own tap (fF) | Tap 32 swing, -1 dBFS at tt (mV rms) | String power (mW) | Run |
|---|---|---|---|---|---|---|
| 18 strips a segment, first cut's slice (pair 16 x 0.6 um, switch nfet_01v8 W=4) | 423 | 7.2 | 12.0 | 2.88 | 0.62 | tap_lag at tt on the first cut's cells |
| 18 strips a segment, present slice (pair 32 x 0.5 um, switch nfet_01v8_lvt W=8) | 423 | 5.5 | 9.8 | 2.27 | 0.62 | tap_lag at tt |
| 35 strips a segment, present slice | 218 | 5.5 | 9.8 | 1.18 | 1.20 | tap_lag at tt |
| 47 strips a segment, present slice (chosen) | 162 | 5.5 | 9.8 | 0.88 | 1.62 | tap_lag at tt |
| about 32 strips a segment | 240 | 5.5 | 9.8 | 1.30 | 1.09 | scaled from tap_lag at tt |
| about 73 strips a segment, switches twice as wide | 105 | 5.5 | 9.8 | 0.57 | 2.50 | scaled from tap_lag at tt |

The swing is proportional to R within 1%: the 423 ohm run scaled to 218 ohm gives 1.17 mV against 1.18
estimated. The last two rows are scaled that way. The first cut's estimate (2.88 mV) matches the
2.88 mV at the tone's frequency that the rerun of the first cut's sine bench found
(integration.md), which is the check on the estimate.

The present slice couples less than the first cut's despite its larger pair. Its pair runs at about a
third of the first cut's current density, so near balance the tap-side device's gate-source
capacitance is smaller (21.5 fF against 27.3 fF), and the pair switches over a narrower range of vin
around its tap (one-slice .ac below).

A string of 218 ohm keeps tap 32 at 1.18 mV rms at tt, but the slices couple about 1.6 times as much at
the hot corners, and there it swings 2.00 mV (ss_hot) and 1.71 mV (ff_hot). The SNDR row runs on the
model at every corner, so we took 47 strips (162 ohm), which holds tap 32 near 1.5 mV at ss_hot and
under 0.9 mV at tt for 1.62 mW. A string of 105 ohm would bring the swing at tt to about 0.57 mV for
2.5 mW, which buys little SNDR because the swing adds in quadrature with the 2.31 mV of quantization
noise.

| Corner | String (ohm) | Tap 32 swing (mV rms) | Largest tap 32 lag (ps) | Run |
|---|---|---|---|---|
| tt | 162 | 0.88 | 10.5 | tap_lag at tt |
| ss_cold | 181 | 0.58 | 7.2 | tap_lag at ss_cold |
| ss_hot | 190 | 1.49 | 17.2 | tap_lag at ss_hot |
| ff_hot | 145 | 1.27 | 15.0 | tap_lag at ff_hot |

The 218 ohm string gave, with the same bench: 1.18 mV at tt, 0.78 mV at ss_cold, 2.00 mV at ss_hot and
1.71 mV at ff_hot.

## Where the coupling comes from

A one-slice .ac at tt with the tap on an ideal source (scratch deck, not kept) splits the coupling by
level. With vin at the slice's own tap the slice pushes 10.1 fF worth of current into the tap. Of that,
8.9 fF is the tap-side input device's gate-source capacitance (21.5 fF) times the motion of the common
source (0.41 of vin). With vin 256 mV below the tap the common source follows vin (0.75) but the
tap-side device is nearly off (3.3 fF), and the slice couples 3.0 fF. With vin 256 mV above the tap the
device is fully on (35.9 fF) but the common source no longer follows vin (0.05), which leaves 2.0 fF.
So the slices within about 100 mV of vin carry most of the feedthrough. If a later pair needs a lower
swing than the string can buy, this path is the one to work on, for example with a capacitor from the
opposite preamp output onto the tap-side input, sized against the common source's motion.

## Switches

The top switch passes 0.612 V with only about 1 V of gate drive at ss_cold, which the lvt device
handles at half the width that nfet_01v8 would need. The two switches are 91 and 56 fingers of 20 um at
L = 0.15 um, split about as the square root of each one's resistance per um, which gives the least
total gate for a given sum. For the 218 ohm string they were 68 and 42 fingers and measured 1.34 and
0.85 ohm at ss_cold, 0.91% of the 240 ohm string there (DC run of the ladder alone at ss_cold), and they
were widened in proportion with the string. Their gate is 2,940 um against the first cut's 1,160 um,
so en_analog, which drives them, carries about 4 pF. Off, the string floats, and vrefp drew 58 nA at
ff_hot with the narrower switches (DC run of the ladder alone).

## Tap error

The kit's res_high_po mismatch has a body term (2.06e-2 / sqrt(w l mult)) and a head term (6.3e-2 /
sqrt(w mult)), and in these short strips head and body are about equal. Each segment is one instance
with mult = m, so its single draw is scaled as for that many separate strips. With 35 strips a segment
varied by 0.24% rms, a mid tap collected 0.0094 LSB rms, and 40 mismatch samples of a DC run of the
ladder alone at tt gave 0.0096 LSB rms at tap 32 and 0.0085 at tap 16, against the 0.05 LSB allowed.
With 47 strips the spread is smaller by sqrt(35/47).

## The tap_lag bench

benches/tap_lag.sp holds the ladder, the bias block fed from a PMOS mirror as in the other benches, and
63 slices converting with their latches in reset and trims at zero. vin comes from 50 ohm through the
column's four RC sections, and every tap carries its 5 fF strap. A 0 V source between each tap and its
slice reads the slice's current. The deck runs .ac at 95.3125 MHz at nine levels from 0.100 to 0.612 V
and prints, at each level, the swing of taps 16, 32 and 48 per volt of vin, their lag (the phase of
1 - H as a delay), the mean coupling per slice and the coupling of slice 32 alone. It then estimates the
rms swing of each tap for the -1 dBFS tone (0.356 +- 0.228 V) as the rms over one period of |H(level)|
times the tone's slope, with |H| interpolated between the nine levels. It takes about 1.2 CPU-minutes
at tt (2.3 on a loaded machine).

`signoff sim signoff/shaflash.toml tap_lag --corner tt` gives, for the chosen string:

| Level (V) | 0.100 | 0.164 | 0.228 | 0.292 | 0.356 | 0.420 | 0.484 | 0.548 | 0.612 |
|---|---|---|---|---|---|---|---|---|---|
| tap 16 lag (ps) | 4.6 | 6.2 | 7.4 | 7.9 | 7.6 | 6.4 | 4.8 | 3.2 | 1.9 |
| tap 32 lag (ps) | 4.7 | 6.7 | 8.6 | 10.0 | 10.5 | 9.8 | 8.1 | 5.8 | 3.6 |
| tap 48 lag (ps) | 2.8 | 4.0 | 5.4 | 6.7 | 7.5 | 7.7 | 7.1 | 5.8 | 4.0 |
| tap 32 swing per volt of vin (mV/V) | 2.9 | 4.0 | 5.2 | 6.1 | 6.4 | 6.0 | 4.9 | 3.6 | 2.2 |

The estimate leaves out these effects:

- The latches' kickback while converting. A transient of the same circuit with the latches clocked at
  200 MHz (scratch copy of the bench, not kept) gave 2.35 mV rms at tap 32 on the 423 ohm string, of
  which 2.28 mV is at the tone's frequency, against 2.30 mV with the latches in reset and 2.32 mV
  estimated for the same cells. The kickback thus adds about 0.57 mV in quadrature, away from the
  tone's frequency. On the 218 ohm string the clocked transient gave 1.24 mV rms, 1.18 mV of it at the
  tone's frequency. These transients ran on the slice as it was before the preamp's tail went from 46
  to 45 um and the latch's pair became lvt.
- Memory and phase. The estimate takes the feedthrough as quasi-static, |H| at each level times the
  slope, and drops the phase of H and the string's response at the harmonics it makes.
- Mismatch between the slices.
- Everything outside the slices and the string: the references are ideal sources with no package or
  bond wire, sel and selb are ideal, and tap wiring is only the 5 fF strap of the top netlist.
