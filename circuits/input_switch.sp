* input_switch: vin or tap onto inp, tap onto inn through a matching gate

.subckt input_switch vin tap sel selb inp inn vdd vss

* Conversion, on while sel = 0. The NMOS half carries the signal: near 0.612 V the
* PMOS is off, and an nfet_01v8 there leaves 20 ps more delay at the top of the
* range than at the bottom at ss_hot. The lvt device at W=8 keeps that near 10 ps.
xvin_n inp selb vin vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvin_p inp sel vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* calibration, on while sel = 1
xtap_n inp sel tap vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtap_p inp selb tap vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* always on, so that inn sees the same resistance and junction load as inp
xref_n inn vdd tap vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_p inn vss tap vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends input_switch
