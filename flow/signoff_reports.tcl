# Slack, violations and power of the routed strip, from the results of the stock flow
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set liberty $::env(LIBERTY_DIR)

define_corners slow fast typical
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_100C_1v95.lib
read_liberty -corner typical $liberty/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
foreach corner {slow fast typical} {
  read_spef -corner $corner $results/6_final.spef
}
set ::clock_tree_built 1
read_sdc $::env(SHAFLASH_SDC)

set figures [open $reports/shaflash_figures.rpt w]

# slack at each corner
foreach corner {slow fast} {
  foreach check {max min} {
    puts $figures "slack $corner $check [sta::worst_slack -corner $corner -$check]"
  }
  report_checks -path_delay min_max -scenes $corner -group_path_count 5 -format full_clock_expanded \
    > $reports/shaflash_paths_$corner.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/shaflash_drv.rpt

# antenna violations of the routed nets
puts $figures "antenna_nets [check_antennas -report_file $reports/shaflash_antenna.rpt]"

# Power while converting
# dout changes on about half the strobes. cal_en and resetn sit high. The clock gate's
# enable stays low after calibration, so its gated clock and every register behind it
# are idle: those pins are set to no activity, because the tool's estimate from the
# inputs would keep them toggling.
set_power_activity -input -activity 0 -duty 1
set_power_activity -input_ports [get_ports {dout[*]}] -activity 0.5 -duty 0.5

set idle_pins {}
set gates [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*"]
set frontier [get_pins -of_objects $gates -filter "direction == output"]
while {[llength $frontier] > 0} {
  set next {}
  foreach pin $frontier {
    lappend idle_pins $pin
    foreach load [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == input"] {
      lappend idle_pins $load
      set cell [get_cells -of_objects $load]
      set outputs [get_pins -of_objects $cell -filter "direction == output"]
      # clock buffers and inverters pass the idle clock on, registers hold their outputs
      if {[get_property $load lib_pin_name] eq "A"} {
        foreach output $outputs { lappend next $output }
      } else {
        foreach output $outputs { lappend idle_pins $output }
      }
    }
  }
  set frontier $next
}
if {[llength $idle_pins] > 0} {
  set_power_activity -pins $idle_pins -activity 0 -duty 0
}
puts $figures "clock_gates [llength $gates]"
puts $figures "idle_pins [llength $idle_pins]"

report_power -scene typical > $reports/shaflash_power_typical.rpt
report_power -scene fast > $reports/shaflash_power_fast.rpt
close $figures
