#!/usr/bin/env bash
# Power of the routed logic at tt from the activity of a gate-level simulation of the conversion
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow=${FLOW_WORK:-$root/build/flow}
work=${ACTIVITY_WORK:-$root/build/activity}
results=$flow/results/sky130hd/shaflash_logic/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

mkdir -p "$work"
for file in "$results/6_final.v" "$results/6_final.odb" "$results/6_final.spef" "$liberty"; do
  [[ -f $file ]] || { echo "missing $file" >&2; exit 1; }
done

# gate-level simulation
# The cells' functional models are zero-delay, except that every flop and latch takes
# UNIT_DELAY from clock to output. 50 ps keeps the registers behind the strip's clock
# tree from racing, because the tree itself has no delay here.
iverilog -g2005 -DFUNCTIONAL '-DUNIT_DELAY=#0.05' "-DACTIVITY_VCD=\"$work/conversion.vcd\"" \
  -o "$work/activity_tb.vvp" -s activity_tb \
  "$root/flow/activity_tb.v" "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -n "$work/activity_tb.vvp" | tee "$work/simulation.log"
if ! grep -q "calibration ran 1, .* codes checked [1-9][0-9]*, mismatches 0" "$work/simulation.log"; then
  echo "the gate-level simulation did not calibrate and convert cleanly" >&2
  exit 1
fi

# power from the simulated activity
cat > "$work/activity_power.tcl" <<EOF
read_liberty $liberty
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $root/flow/shaflash_logic.sdc

read_vcd -scope activity_tb/dut $work/conversion.vcd
report_activity_annotation
report_power

# nets with an activity from the VCD on any of their instance pins
set nets [get_nets *]
set annotated 0
foreach net \$nets {
  foreach pin [get_pins -quiet -of_objects \$net] {
    if {[lindex [get_property \$pin activity] 2] eq "vcd"} {
      incr annotated
      break
    }
  }
}
puts "nets annotated from the VCD: \$annotated of [llength \$nets]"

# highest instances, power by cell type and by role
# report_power -highest_power_instances calls a procedure this build lacks, so the
# instances are ranked here from sta::instance_power (internal, switching, leakage, total).
set scene [sta::cmd_scene]
set ranked {}
set totals [dict create]
set counts [dict create]
set roles [dict create]
set role_counts [dict create]
foreach instance [get_cells *] {
  set power [lindex [sta::instance_power \$instance \$scene] 3]
  set cell [get_property \$instance ref_name]
  lappend ranked [list [get_full_name \$instance] \$cell \$power]
  dict incr counts \$cell
  if {![dict exists \$totals \$cell]} {
    dict set totals \$cell 0.0
  }
  dict set totals \$cell [expr {[dict get \$totals \$cell] + \$power}]

  set name [get_full_name \$instance]
  if {[regexp {__(dfrtp|dfrtn|dlclkp)_} \$cell]} {
    set role registers
  } elseif {[regexp {^(clkbuf_|clkload|delaybuf_)} \$name]} {
    set role "clock tree"
  } elseif {[regexp {^hold} \$name]} {
    set role "hold buffers"
  } elseif {[regexp {^(input|output)[0-9]} \$name]} {
    set role "port buffers"
  } elseif {[regexp {^(place|rebuffer|clone)[0-9]} \$name]} {
    set role "repair buffers"
  } elseif {[regexp {__(fa|ha)_} \$cell]} {
    set role adders
  } elseif {[regexp {__(fill|tapvpwrvgnd|diode)_} \$cell]} {
    continue
  } else {
    set role "other logic"
  }
  if {![dict exists \$roles \$role]} {
    dict set roles \$role 0.0
  }
  dict set roles \$role [expr {[dict get \$roles \$role] + \$power}]
  dict incr role_counts \$role
}
puts "power by role"
foreach {role power} [lsort -stride 2 -index 1 -real -decreasing \$roles] {
  puts [format "%-30s %5d %8.4f mW" \$role [dict get \$role_counts \$role] [expr {\$power * 1e3}]]
}
puts "highest instances"
foreach entry [lrange [lsort -index 2 -real -decreasing \$ranked] 0 19] {
  lassign \$entry name cell power
  puts [format "%-40s %-30s %8.4f mW" \$name \$cell [expr {\$power * 1e3}]]
}
puts "power by cell type"
foreach {cell power} [lsort -stride 2 -index 1 -real -decreasing \$totals] {
  puts [format "%-30s %5d %8.4f mW" \$cell [dict get \$counts \$cell] [expr {\$power * 1e3}]]
}
EOF
openroad -exit -no_init -threads 1 "$work/activity_power.tcl" | tee "$work/activity_power.rpt"
