* Reference string: 64 res_high_po segments with an nfet switch at each end
.subckt ladder vrefp vrefn en vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26
+ tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41
+ tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56
+ tap57 tap58 tap59 tap60 tap61 tap62 tap63

* end switches
* lvt, because the top switch passes 0.612 V with only about 1 V of gate drive at
* ss_cold. The widths split about as the square root of each switch's resistance
* per um, the least gate for 1.6 ohm together at ss_cold (under 1% of the 180 ohm
* string there). Off, the string floats and vrefp draws about 80 nA at ff_hot.
xswtop vrefp en top vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 m=91
+ as=5.8 ad=5.8 ps=40.6 pd=40.6
xswbot bot en vrefn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 m=56
+ as=5.8 ad=5.8 ps=40.6 pd=40.6

* segments
* 47 strips of 5.73 x 0.8 um in parallel, 2.52 ohm at tt with head and body about
* equal, so the string is about 162 ohm. The string's resistance sets how far vin's
* feedthrough through the slices' input pairs moves the taps (0.9 mV rms at tap 32
* for the -1 dBFS tone at tt, about 1.5 mV at ss_hot, 2.3 mV at 423 ohm), at 1.6 mW.
* One instance per segment with mult = m, so the kit scales the segment's single
* mismatch draw by 1/sqrt(47), the spread of 47 separate strips. Tap 32 then errs
* by under 0.01 LSB rms.
xseg1 bot tap1 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg2 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg3 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg4 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg5 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg6 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg7 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg8 tap7 tap8 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg9 tap8 tap9 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg10 tap9 tap10 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg11 tap10 tap11 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg12 tap11 tap12 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg13 tap12 tap13 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg14 tap13 tap14 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg15 tap14 tap15 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg16 tap15 tap16 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg17 tap16 tap17 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg18 tap17 tap18 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg19 tap18 tap19 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg20 tap19 tap20 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg21 tap20 tap21 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg22 tap21 tap22 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg23 tap22 tap23 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg24 tap23 tap24 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg25 tap24 tap25 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg26 tap25 tap26 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg27 tap26 tap27 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg28 tap27 tap28 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg29 tap28 tap29 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg30 tap29 tap30 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg31 tap30 tap31 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg32 tap31 tap32 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg33 tap32 tap33 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg34 tap33 tap34 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg35 tap34 tap35 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg36 tap35 tap36 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg37 tap36 tap37 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg38 tap37 tap38 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg39 tap38 tap39 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg40 tap39 tap40 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg41 tap40 tap41 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg42 tap41 tap42 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg43 tap42 tap43 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg44 tap43 tap44 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg45 tap44 tap45 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg46 tap45 tap46 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg47 tap46 tap47 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg48 tap47 tap48 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg49 tap48 tap49 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg50 tap49 tap50 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg51 tap50 tap51 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg52 tap51 tap52 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg53 tap52 tap53 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg54 tap53 tap54 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg55 tap54 tap55 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg56 tap55 tap56 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg57 tap56 tap57 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg58 tap57 tap58 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg59 tap58 tap59 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg60 tap59 tap60 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg61 tap60 tap61 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg62 tap61 tap62 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg63 tap62 tap63 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
xseg64 tap63 top vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=47 m=47
.ends ladder
