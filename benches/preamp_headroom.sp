* preamp headroom over the input range
* Filled in and run by shaflash/headroom.py, one deck per corner.

.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{{models}}
.include {{preamp}}
.temp {{temp}}

vdd vdd 0 {{vdd}}

* bias diode fed from a bench current, as in the bias block
xbiasp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=0.5 ad=19.14 as=19.14 pd=132.58 ps=132.58
ibiasp vbp 0 80u

* common level and differential input
vcm cm 0 0.356
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

x_preamp inp inn outp outn vbp vdd 0 preamp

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
