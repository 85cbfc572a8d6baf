* Clock gate and tree, logic supply header, reset synchroniser and output clamps on vdd

* Gates
* Logic pfets are pfet_01v8_hvt, as in the kit's standard cells: a plain
* pfet_01v8 at L = 0.15 um leaks about 0.2 uA per um at ff_hot, and these gates
* sit static on the unswitched supply through every power-down.
.subckt clock_inv a y vdd vss wn=0.5 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends clock_inv

.subckt clock_nand2 a b y vdd vss wn=0.84 wp=1
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends clock_nand2

.subckt clock_nor2 a b y vdd vss wn=0.5 wp=2
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends clock_nor2

* transmission gate, on while gn = 1 and gp = 0
.subckt clock_tgate a y gn gp vdd vss
xn a gn y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp a gp y vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
.ends clock_tgate

* Rising-edge flip-flop with asynchronous clear (rn = 0 forces q = 0)
.subckt clock_dffr d ck rn q vdd vss
xckb ck ckb vdd vss clock_inv
xckd ckb ckd vdd vss clock_inv
xr rn r vdd vss clock_inv

* master, open while ck = 0
xtm1 d m1 ckb ckd vdd vss clock_tgate
xm2 m1 rn m2 vdd vss clock_nand2
xm3 m2 m3 vdd vss clock_inv wn=0.42 wp=0.42
xtm2 m3 m1 ckd ckb vdd vss clock_tgate

* slave, open while ck = 1
xts1 m2 s1 ckd ckb vdd vss clock_tgate
xq s1 r q vdd vss clock_nor2
xs3 q s3 vdd vss clock_inv wn=0.42 wp=0.42
xts2 s3 s1 ckb ckd vdd vss clock_tgate
.ends clock_dffr

.subckt clock_driver clk en vddl sel_l cal_l valid_l code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ clkl clk_logic resetn iso en_analog enb_analog sel selb cal valid code5 code4 code3 code2 code1 code0 vdd vss

* en buffers
* en_analog drives the two ladder switches (about 4 pF of gate) and the bias (0.2 pF).
xen1 en enb1 vdd vss clock_inv wn=1 wp=2
xen2 enb1 en2 vdd vss clock_inv wn=3 wp=6
xen3 en2 enb3 vdd vss clock_inv wn=8 wp=16
xen4 enb3 en_analog vdd vss clock_inv wn=20 wp=40
xenb3 en2 enb_analog vdd vss clock_inv wn=3 wp=6

* Clock gate
* The latch follows en while the clock is low and holds it while the clock is
* high, so the AND below can only start or stop on a low clock and never cuts a
* pulse short.
* An input NAND blocks clk while the gate is idle (en = 0 and the latch holding
* 0), so nothing on vdd toggles at power-down. It opens as soon as en rises and
* may pass a partial high phase then, so the latch sees en only after a delay
* longer than the path through the input NAND: that partial phase closes the
* latch on the old 0.
xopen en2 latq openb vdd vss clock_nor2
xopen2 openb open vdd vss clock_inv
xclkin open clk iclkb vdd vss clock_nand2 wn=1 wp=1
xclkin2 iclkb iclk vdd vss clock_inv wn=1 wp=2

xend1 en2 end1 vdd vss clock_inv wn=0.42 wp=0.42
xend2 end1 end2 vdd vss clock_inv wn=0.42 wp=0.42
xend3 end2 end3 vdd vss clock_inv wn=0.42 wp=0.42
xend4 end3 end4 vdd vss clock_inv wn=0.42 wp=0.42
xend5 end4 end5 vdd vss clock_inv wn=0.42 wp=0.42
xend6 end5 end6 vdd vss clock_inv wn=0.42 wp=0.42
xcend2 vss end2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcend4 vss end4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

xtl1 end6 lat iclkb iclk vdd vss clock_tgate
xl2 lat latb vdd vss clock_inv
xl3 latb latr vdd vss clock_inv wn=0.42 wp=0.42
xtl2 latr lat iclk iclkb vdd vss clock_tgate
xl4 latb latq vdd vss clock_inv wn=0.5 wp=1
xand iclk latq gclkb vdd vss clock_nand2 wn=4 wp=4

* Clock tree
* clkl carries 63 latch clocks and the column wire (about 0.5 pF). The pfets
* are about four times the nfets because hvt pfets give a fifth of the nfet's
* current at ss_cold.
xg1 gclkb gclk vdd vss clock_inv wn=5 wp=16
xg2 gclk gclkt vdd vss clock_inv wn=20 wp=90
xg3 gclkt clkl vdd vss clock_inv wn=80 wp=340
xgl1 gclk clk_logicb vdd vss clock_inv wn=0.5 wp=1
xgl2 clk_logicb clk_logic vdd vss clock_inv wn=1 wp=2

* Logic supply header
* Off at ff_hot it leaks about 25 nA; on it drops 16 mV at 1 mA at tt.
xhdrg en2 hdrgate vdd vss clock_inv wn=3 wp=6
xheader vddl hdrgate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 m=12
+ as=5.8 ad=5.8 ps=40.6 pd=40.6

* Power-good detector
* A ratioed inverter on vddl. The strong lvt pfet holds pgb high until vddl
* comes within about its threshold of vdd, and the long nfet then pulls pgb
* low: pg rises at 78% of vdd at tt (66% at ss_cold, 90% at ff_hot). en2 cuts
* the crossover current while vddl decays through a power-down.
xpgsense pgb vddl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpgpull pgb vddl pgx vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpgen pgx en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpg pgb pg vdd vss clock_inv

* Reset synchroniser, cleared while en = 0
xsync1 pg gclk en2 sync1 vdd vss clock_dffr
xsync2 sync1 gclk en2 rstq vdd vss clock_dffr
xrst1 rstq rstb vdd vss clock_inv wn=0.5 wp=1
xrst2 rstb resetn vdd vss clock_inv wn=1 wp=2
xiso2 rstq isoa vdd vss clock_inv wn=1 wp=2
xiso3 isoa isob vdd vss clock_inv wn=3 wp=6
xiso4 isob iso vdd vss clock_inv wn=10 wp=20

* Output clamps
* While iso = 1: sel = 1, cal = valid = code = 0. rstq is not iso, rstb is iso.
xselnor sel_l rstb selbn vdd vss clock_nor2 wn=1 wp=4
xsel1 selbn sel1 vdd vss clock_inv wn=2 wp=4
xsel2 sel1 sel2 vdd vss clock_inv wn=6 wp=12
xsel3 sel2 sel vdd vss clock_inv wn=20 wp=40
xselb1 selbn selb1 vdd vss clock_inv wn=4 wp=8
xselb2 selb1 selb vdd vss clock_inv wn=20 wp=40

xcalnand cal_l rstq caln vdd vss clock_nand2 wn=1 wp=1
xcal1 caln cal1 vdd vss clock_inv wn=2 wp=4
xcal2 cal1 cal2 vdd vss clock_inv wn=5 wp=10
xcal3 cal2 cal vdd vss clock_inv wn=15 wp=30

xvalidnand valid_l rstq validn vdd vss clock_nand2
xvalid validn valid vdd vss clock_inv wn=2 wp=4
xcode5nand code_l5 rstq code5n vdd vss clock_nand2
xcode5 code5n code5 vdd vss clock_inv wn=2 wp=4
xcode4nand code_l4 rstq code4n vdd vss clock_nand2
xcode4 code4n code4 vdd vss clock_inv wn=2 wp=4
xcode3nand code_l3 rstq code3n vdd vss clock_nand2
xcode3 code3n code3 vdd vss clock_inv wn=2 wp=4
xcode2nand code_l2 rstq code2n vdd vss clock_nand2
xcode2 code2n code2 vdd vss clock_inv wn=2 wp=4
xcode1nand code_l1 rstq code1n vdd vss clock_nand2
xcode1 code1n code1 vdd vss clock_inv wn=2 wp=4
xcode0nand code_l0 rstq code0n vdd vss clock_nand2
xcode0 code0n code0 vdd vss clock_inv wn=2 wp=4

.ends clock_driver
