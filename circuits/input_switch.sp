* input_switch: vin or tap onto inp, tap onto inn through a matching gate

.subckt input_switch vin tap sel selb inp inn vdd vss

* conversion, on while sel = 0; the NMOS sets the on-resistance near 0.612 V
xvin_n inp selb vin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvin_p inp sel vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* calibration, on while sel = 1
xtap_n inp sel tap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtap_p inp selb tap vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* always on, so that inn sees the same resistance and junction load as inp
xref_n inn vdd tap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_p inn vss tap vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends input_switch
