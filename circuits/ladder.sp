* Reference string: 64 res_high_po segments with an nfet switch at each end
.subckt ladder vrefp vrefn en vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25
+ tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39
+ tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53
+ tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63

* end switches
* lvt halves the width that nfet_01v8 needs: the top switch passes 0.612 V with
* only about 1 V of gate drive at ss_cold. Both together stay near 4 ohm there
* (string 467 ohm). Off, the string floats and draws about 30 nA at ff_hot.
xswtop vrefp en top vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 m=36
+ as=5.8 ad=5.8 ps=40.6 pd=40.6
xswbot bot en vrefn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 m=22
+ as=5.8 ad=5.8 ps=40.6 pd=40.6

* segments
* Each segment is 18 strips of 5.73 x 0.8 um in parallel (6.6 ohm at tt, head
* dominated). One instance per segment with mult = m, so the kit scales the
* segment's single mismatch draw by 1/sqrt(18), which gives the same spread as
* 18 separate strips at a 64th of the nodes.
xseg1 bot tap1 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg2 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg3 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg4 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg5 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg6 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg7 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg8 tap7 tap8 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg9 tap8 tap9 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg10 tap9 tap10 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg11 tap10 tap11 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg12 tap11 tap12 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg13 tap12 tap13 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg14 tap13 tap14 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg15 tap14 tap15 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg16 tap15 tap16 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg17 tap16 tap17 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg18 tap17 tap18 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg19 tap18 tap19 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg20 tap19 tap20 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg21 tap20 tap21 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg22 tap21 tap22 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg23 tap22 tap23 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg24 tap23 tap24 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg25 tap24 tap25 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg26 tap25 tap26 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg27 tap26 tap27 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg28 tap27 tap28 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg29 tap28 tap29 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg30 tap29 tap30 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg31 tap30 tap31 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg32 tap31 tap32 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg33 tap32 tap33 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg34 tap33 tap34 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg35 tap34 tap35 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg36 tap35 tap36 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg37 tap36 tap37 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg38 tap37 tap38 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg39 tap38 tap39 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg40 tap39 tap40 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg41 tap40 tap41 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg42 tap41 tap42 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg43 tap42 tap43 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg44 tap43 tap44 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg45 tap44 tap45 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg46 tap45 tap46 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg47 tap46 tap47 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg48 tap47 tap48 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg49 tap48 tap49 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg50 tap49 tap50 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg51 tap50 tap51 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg52 tap51 tap52 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg53 tap52 tap53 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg54 tap53 tap54 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg55 tap54 tap55 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg56 tap55 tap56 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg57 tap56 tap57 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg58 tap57 tap58 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg59 tap58 tap59 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg60 tap59 tap60 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg61 tap60 tap61 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg62 tap61 tap62 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg63 tap62 tap63 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
xseg64 tap63 top vss sky130_fd_pr__res_high_po w=5.73 l=0.8 mult=18 m=18
.ends ladder
