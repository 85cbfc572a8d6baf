* preamp headroom over the input range
* Filled in and run by shaflash/headroom.py, one deck per corner.

.lib {{pdk_root}}/sky130A/libs.tech/combined/sky130.lib.spice {{process}}
.include {{preamp}}
.temp {{temp}}

vdd vdd 0 {{vdd}}

* bias diodes fed from bench currents, as the bias block will build them
xbiasp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=0.5 ad=19.14 as=19.14 pd=132.58 ps=132.58
ibiasp vbp 0 80u
xbiasn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibiasn vdd vbn 20u

* common level and differential input
vcm cm 0 0.356
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

x_preamp inp inn outp outn vbp vbn vdd 0 preamp

{{saves}}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

alter vdiff dc = 0
dc vcm 0.1 0.612 0.004
{{margins}}
wrdata headroom_0.txt {{vectors}}

alter vdiff dc = 0.01
dc vcm 0.1 0.612 0.004
{{margins}}
wrdata headroom_p10.txt {{vectors}}

alter vdiff dc = -0.01
dc vcm 0.1 0.612 0.004
{{margins}}
wrdata headroom_m10.txt {{vectors}}

echo headroom sweeps done
.endc

.end
