# Constraints of the logic strip (ns, pF)
current_design shaflash_logic

set period 5.0
create_clock -name clk_logic -period $period [get_ports clk_logic]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
# The strip's clock trunk is about 0.37 pF. The clock driver must drive it as strongly as
# clkbuf_16 does; its present last stage, an inverter of 1 and 2 um, took 2.6 ns at ss_cold.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_16 [get_ports clk_logic]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# dout from the NOR latches
# Times at the pin after the clk_logic edge of the strobe, earliest and latest over tt,
# ss_cold, ss_hot and ff_hot (dout_timing bench, doc/notes/flow.md). A decision stays on
# the pin through reset, so the rising edge after the strobe takes it with no exception.
set dout_earliest 0.35
set dout_latest 1.70
set dout_edge 1.30
set_input_delay -clock clk_logic -min $dout_earliest [get_ports {dout[*]}]
set_input_delay -clock clk_logic -max $dout_latest [get_ports {dout[*]}]
set_input_transition $dout_edge [get_ports {dout[*]}]

# resetn from the synchroniser in the clock driver, released after a rising edge
set_input_delay -clock clk_logic -min 0.38 [get_ports resetn]
set_input_delay -clock clk_logic -max 0.82 [get_ports resetn]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports resetn]

# cal_en is a pin of the converter that stays put from power-down to power-down
set_false_path -from [get_ports cal_en]

# Trims, cal and sel leave on a falling edge and must settle on the latches, and sel
# and cal through the clock driver's buffers, before the next strobe.
set settle 1.0
set_output_delay -clock clk_logic -max $settle [get_ports {trim[*] cal sel}]
set_output_delay -clock clk_logic -min 0 [get_ports {trim[*] cal sel}]

# code and valid through the output clamps to the converter's pins
set_output_delay -clock clk_logic -max 1.0 [get_ports {code[*] valid}]
set_output_delay -clock clk_logic -min 0 [get_ports {code[*] valid}]

set_load 0.02 [all_outputs]
