#!/usr/bin/env bash
# Power of the routed logic at tt from gate-level simulations of the conversion
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow=${FLOW_WORK:-$root/build/flow}
work=${ACTIVITY_WORK:-$root/build/activity}
results=$flow/results/sky130hd/shaflash_logic/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
export LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export RESULTS_DIR=$results
export SHAFLASH_SDC=$root/flow/shaflash_logic.sdc

mkdir -p "$work"
for file in "$results/6_final.v" "$results/6_final.odb" "$results/6_final.spef" "$LIBERTY"; do
  [[ -f $file ]] || { echo "missing $file" >&2; exit 1; }
done

simulate() {
  local name=$1 netlist=$2
  shift 2
  iverilog -g2005 '-DUNIT_DELAY=#0.05' "-DACTIVITY_VCD=\"$work/$name.vcd\"" "$@" \
    -o "$work/$name.vvp" -s activity_tb \
    "$root/flow/activity_tb.v" "$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    2> "$work/${name}_compile.log"
  vvp -n "$work/$name.vvp" > "$work/${name}_simulation.log" 2> "$work/${name}_errors.log"
  grep -a "calibration ran\|mismatch at\|^record" "$work/${name}_simulation.log"
  if ! grep -aq "calibration ran 1, .* codes checked [1-9][0-9]*, mismatches 0" "$work/${name}_simulation.log"; then
    echo "the $name simulation did not calibrate and convert cleanly" >&2
    exit 1
  fi
}

# design at tt
cat > "$work/design.tcl" <<'EOF'
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SHAFLASH_SDC)
EOF

# zero-delay simulation
# The cells' functional models have no delay, except that every flop and latch takes
# UNIT_DELAY from clock to output. 50 ps keeps the registers behind the strip's clock
# tree from racing, because the tree itself has no delay here.
simulate zero_delay "$results/6_final.v" -DFUNCTIONAL

# timed simulation at tt
# The SDF carries no derate, and its max delays are annotated as the typical ones.
# Icarus cannot resolve SDF names with escaped dots (the registers named after the RTL),
# so those instances are renamed in a copy of the netlist and the SDF, and their VCD
# scopes get their names back before the VCD is read.
cat > "$work/write_sdf.tcl" <<'EOF'
source [file join [file dirname [info script]] design.tcl]
set_timing_derate -early 1.0
set_timing_derate -late 1.0
puts "tt slack without derate: setup [sta::worst_slack -max] ns, hold [sta::worst_slack -min] ns"
write_sdf -no_timestamp -no_version -digits 4 $::env(SDF_FILE)
EOF
SDF_FILE=$work/tt.sdf openroad -exit -no_init -threads 1 "$work/write_sdf.tcl" > "$work/write_sdf.log" 2>&1
grep "tt slack" "$work/write_sdf.log"

cat > "$work/rename.py" <<'EOF'
import re
import sys

netlist_in, sdf_in, netlist_out, sdf_out, names_out = sys.argv[1:6]
names = {}


def rename(match):
    original = match.group(2)
    names.setdefault(original, "escaped_instance_%d" % len(names))
    return match.group(1) + names[original] + " ("


netlist = re.sub(r"^(\s*sky130_fd_sc_hd__\w+\s+)\\(\S+)\s+\(", rename,
                 open(netlist_in).read(), flags=re.M)
open(netlist_out, "w").write(netlist)

sdf = open(sdf_in).read()
for original, plain in names.items():
    sdf = sdf.replace(re.sub(r"([^A-Za-z0-9_])", r"\\\1", original), plain)
sdf = re.sub(r"\(([-0-9.]+)::([-0-9.]+)\)", r"(\2:\2:\2)", sdf)
open(sdf_out, "w").write(sdf)

with open(names_out, "w") as table:
    for original, plain in names.items():
        table.write("%s %s\n" % (plain, original))
EOF
python3 "$work/rename.py" "$results/6_final.v" "$work/tt.sdf" \
  "$work/timed_netlist.v" "$work/timed.sdf" "$work/timed_names.txt"

simulate timed "$work/timed_netlist.v" -gspecify -ginterconnect "-DACTIVITY_SDF=\"$work/timed.sdf\""

# The antenna diodes are not in the Verilog netlist, so their entries are the only SDF
# lines that may fail (the header's empty typical voltage and temperature aside).
sdf_log=$work/timed_simulation.log
diodes=$(grep -c "SDF ERROR: .*Submodule ANTENNA_[0-9]* in port path not found" "$sdf_log" || true)
unmatched=$(grep -c "SDF ERROR: .*Could not find handles" "$sdf_log" || true)
others=$(grep "SDF ERROR" "$sdf_log" | grep -cv "ANTENNA_\|Could not find handles\|Chosen value not defined" || true)
echo "SDF: $diodes antenna diode entries not annotated, $others other errors"
if [[ $others -ne 0 || $unmatched -ne $diodes ]]; then
  echo "SDF annotation failed beyond the antenna diodes" >&2
  exit 1
fi

cat > "$work/restore.py" <<'EOF'
import sys

vcd_in, names_in, vcd_out = sys.argv[1:4]
names = dict(line.split() for line in open(names_in))
with open(vcd_out, "w") as out:
    for line in open(vcd_in):
        fields = line.split()
        if len(fields) == 4 and fields[0] == "$scope" and fields[2] in names:
            line = "$scope module %s $end\n" % names[fields[2]]
        out.write(line)
EOF
python3 "$work/restore.py" "$work/timed.vcd" "$work/timed_names.txt" "$work/timed_restored.vcd"

# power from the simulated activity
cat > "$work/activity_power.tcl" <<'EOF'
source [file join [file dirname [info script]] design.tcl]
read_vcd -scope activity_tb/dut $::env(ACTIVITY_VCD)
report_activity_annotation
report_power

# nets with an activity from the VCD on any of their instance pins
set nets [get_nets *]
set annotated 0
foreach net $nets {
  foreach pin [get_pins -quiet -of_objects $net] {
    if {[lindex [get_property $pin activity] 2] eq "vcd"} {
      incr annotated
      break
    }
  }
}
puts "nets annotated from the VCD: $annotated of [llength $nets]"

# highest instances, power by role and by cell type
# report_power -highest_power_instances calls a procedure this build lacks, so the
# instances are ranked here from sta::instance_power (internal, switching, leakage, total).
set scene [sta::cmd_scene]
set ranked {}
set cell_power [dict create]
set cell_count [dict create]
set role_power [dict create]
set role_count [dict create]
foreach instance [get_cells *] {
  set name [get_full_name $instance]
  set cell [get_property $instance ref_name]
  set power [lindex [sta::instance_power $instance $scene] 3]
  if {[regexp {__(fill|tapvpwrvgnd|diode)_} $cell]} {
    continue
  }
  lappend ranked [list $name $cell $power]

  if {[regexp {__(dfrtp|dfrtn|dlclkp)_} $cell]} {
    set role registers
  } elseif {[regexp {^(clkbuf_|clkload|delaybuf_)} $name]} {
    set role "clock tree"
  } elseif {[regexp {^hold} $name]} {
    set role "hold buffers"
  } elseif {[regexp {^(input|output)[0-9]} $name]} {
    set role "port buffers"
  } elseif {[regexp {^(place|rebuffer|clone)[0-9]} $name]} {
    set role "repair buffers"
  } elseif {[regexp {__(fa|ha)_} $cell]} {
    set role adders
  } else {
    set role "other logic"
  }
  foreach {totals counts key} [list cell_power cell_count $cell role_power role_count $role] {
    if {![dict exists [set $totals] $key]} {
      dict set $totals $key 0.0
    }
    dict set $totals $key [expr {[dict get [set $totals] $key] + $power}]
    dict incr $counts $key
  }
}

puts "power by role"
foreach {role power} [lsort -stride 2 -index 1 -real -decreasing $role_power] {
  puts [format "%-30s %5d %8.4f mW" $role [dict get $role_count $role] [expr {$power * 1e3}]]
}
puts "highest instances"
foreach entry [lrange [lsort -index 2 -real -decreasing $ranked] 0 19] {
  lassign $entry name cell power
  puts [format "%-40s %-30s %8.4f mW" $name $cell [expr {$power * 1e3}]]
}
puts "power by cell type"
foreach {cell power} [lsort -stride 2 -index 1 -real -decreasing $cell_power] {
  puts [format "%-30s %5d %8.4f mW" $cell [dict get $cell_count $cell] [expr {$power * 1e3}]]
}
EOF

for name in zero_delay timed; do
  vcd=$work/$name.vcd
  [[ $name == timed ]] && vcd=$work/timed_restored.vcd
  ACTIVITY_VCD=$vcd openroad -exit -no_init -threads 1 "$work/activity_power.tcl" 2>&1 \
    | grep -v STA-0101 > "$work/${name}_power.rpt"
  grep -q "^Total" "$work/${name}_power.rpt" || { echo "no power report for $name" >&2; exit 1; }
  echo "$name:"
  grep "^Total\|nets annotated\|^vcd\|^unannotated" "$work/${name}_power.rpt"
done
