* comparator: one slice of the flash, input switch, preamp and latch

.subckt comparator vin tap sel selb clk trim4 trim3 trim2 trim1 trim0 cal iso vbp dout vdd vss

x_switch vin tap sel selb inp inn vdd vss input_switch
x_preamp inp inn outp outn vbp vdd vss preamp
x_latch outp outn clk trim4 trim3 trim2 trim1 trim0 cal iso dout vdd vss latch

.ends comparator
