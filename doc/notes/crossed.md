# Crossed corners

The locked corners pair slow devices with high resistors and capacitors and fast devices with low ones.
The specification's ranges also allow the crossings below, which `make crossed` runs on each block's
shortest bench (benches/crossed.toml, outside CI). ss at -40 C and 1.62 V is the locked ss_cold.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low_vdd | ff | 1.62 V | 125 C | low |
| tt_rc_high | tt | 1.80 V | 27 C | high |
| tt_rc_low | tt | 1.80 V | 27 C | low |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_rc_high | ff | 1.98 V | 125 C | high |

Figures from `make crossed` on this revision (`signoff sim benches/crossed.toml preamp bias reset tap_lag`):

| Corner | Preamp gain, smallest to largest | Preamp delay spread | Tail current | Bias settling, 40 to 100 ns | Logic rail at reset release | Tap 32 swing |
|---|---|---|---|---|---|---|
| ff_hot_low_vdd | **2.27** to 2.41 | 21.4 ps | 55.2 uA | 0.12% | 99.92% | 1.30 mV |
| tt_rc_high | 3.34 to 3.45 | 13.1 ps | 53.2 uA | 0.02% | 99.97% | 1.02 mV |
| tt_rc_low | 2.61 to 2.73 | 8.9 ps | 53.2 uA | 0.05% | 99.97% | 0.73 mV |
| ss_cold_rc_low | 2.71 to 2.90 | 13.2 ps | 47.5 uA | 0.05% | 99.42% | 0.41 mV |
| ff_hot_rc_high | 2.64 to 3.25 | **38.7 ps** | 59.2 uA | 0.01% | 99.98% | 1.83 mV |

The bias and the clock driver hold everywhere. The preamp misses two of its project rows:

- At ff_hot_low_vdd the gain falls to 2.27, under the 2.4 floor. Hot devices lower the pair's gm and low
  resistors lower the load, as at ff_hot, and the lower supply leaves the tail a little less current.
- At ff_hot_rc_high the delay spread is 38.7 ps against 30 ps, and the gain moves from 2.64 at 0.100 V to
  3.25 higher up. The high resistors lift the outputs to about 0.33 V while the hot lvt pair's source
  sits only about 0.35 V above a 0.100 V input, so the pair nears triode at the bottom of the range.
  Loads 7% longer made this worse (35.6 ps with the first-cut latch), so the mend is the pair's headroom
  at low input levels (a longer or less lvt pair) rather than the load, and it trades against the gain
  floor above.

The tap swing's budget holds at tt only; at ff_hot_rc_high the higher string resistance and the hot
slices' coupling give 1.83 mV, which matters for the model's SNDR at the corners.

`make crossed` ends with an error while these rows are missed. Neither is mended yet; both stand in `signoff/pending` as crossed_preamp_gain and crossed_preamp_delay.
